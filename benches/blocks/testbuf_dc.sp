* Test buffer bench
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* Baseband outputs near VCC - 0.5 V, 10 mV apart so that the selection shows
vbbip bbip 0 {vdd-0.5+0.015}
vbbin bbin 0 {vdd-0.5+0.005}
vbbqp bbqp 0 {vdd-0.5-0.005}
vbbqn bbqn 0 {vdd-0.5-0.015}

* Test mode in four selections of 10 us, then EN low
* EN stays low for 60 us so that the tester load (10 us) has discharged before the leakage is read.
ven en 0 pwl(0 {vddl} 40u {vddl} 40.01u 0)
vside side 0 pwl(0 0 10u 0 10.01u {vddl} 20u {vddl} 20.01u 0 30u 0 30.01u {vddl})
vselq selq 0 pwl(0 0 20u 0 20.01u {vddl})
vcccell vcccell 0 {vdd}
i_ib vcc ib 20u
xbuf vcccell 0 vddl ib bbip bbin bbqp bbqn en selq side atestpin testbuf
vatest atestpin atest 0
rload atest 0 1meg
cload atest 0 10p

* Two copies without VDDL, one started with every switch closed and one with every switch open
vccup vccup 0 {vdd}
i_ibup vcc ibup 20u
xup vccup 0 0 ibup bbip bbin bbqp bbqn 0 0 0 atestup testbuf
vatestup atestup atestloadup 0
rloadup atestloadup 0 1meg
cloadup atestloadup 0 10p
vccdown vccdown 0 {vdd}
i_ibdown vcc ibdown 20u
xdown vccdown 0 0 ibdown bbip bbin bbqp bbqn 0 0 0 atestdown testbuf
vatestdown atestdown atestloaddown 0
rloaddown atestloaddown 0 1meg
cloaddown atestloaddown 0 10p

* Clamp the start states in the operating point
* Without uic the .ic values hold only while the operating point is solved, so the transient starts from them.
.ic v(xup.gatei)=0 v(xup.gateq)=0 v(xup.gatep)=0 v(xup.gaten)=0 v(atestloadup)=1
.ic v(xdown.gatei)={vdd} v(xdown.gateq)={vdd} v(xdown.gatep)={vdd} v(xdown.gaten)={vdd} v(atestloaddown)=1

.option method=gear reltol=1e-4
.control
save ib atest bbip bbin bbqp bbqn vcccell#branch vatest#branch vccup#branch vccdown#branch vatestup#branch vatestdown#branch
+ vbbip#branch vbbin#branch vbbqp#branch vbbqn#branch xup.gatei xdown.gatei
echo "testbuf_dc: I P, I N, Q P, Q N in test mode, then EN low, then two copies with VDDL at 0 V"
tran 20n 100u 0 20n
let offset = v(bbip) - v(atest)
meas tran offset_ip find offset at=9.9u
let offset = v(bbin) - v(atest)
meas tran offset_in find offset at=19.9u
let offset = v(bbqp) - v(atest)
meas tran offset_qp find offset at=29.9u
let offset = v(bbqn) - v(atest)
meas tran offset_qn find offset at=39.9u
meas tran atest_ip find v(atest) at=9.9u
meas tran atest_in find v(atest) at=19.9u
meas tran atest_qp find v(atest) at=29.9u
meas tran atest_qn find v(atest) at=39.9u
let step_i_mv = (atest_ip - atest_in) * 1e3
let step_q_mv = (atest_qp - atest_qn) * 1e3
let step_iq_mv = (atest_in - atest_qp) * 1e3
print step_i_mv step_q_mv step_iq_mv
let gain_i = step_i_mv / 10
let gain_q = step_q_mv / 10
let gain_iq = step_iq_mv / 10
print gain_i gain_q gain_iq
let icell = -vcccell#branch
meas tran current_test_ma avg icell from=5u to=9.9u
let current_test_ma = current_test_ma * 1e3
print current_test_ma
let ibb = abs(vbbip#branch) + abs(vbbin#branch) + abs(vbbqp#branch) + abs(vbbqn#branch)
meas tran input_current_most max ibb from=30u to=100u
meas tran current_off avg icell from=95u to=100u
meas tran leakage_off avg vatest#branch from=95u to=100u
let iup = -vccup#branch
let idown = -vccdown#branch
meas tran current_vddl0_up avg iup from=95u to=100u
meas tran current_vddl0_down avg idown from=95u to=100u
meas tran leakage_vddl0_up avg vatestup#branch from=95u to=100u
meas tran leakage_vddl0_down avg vatestdown#branch from=95u to=100u
meas tran gate_up_start find v(xup.gatei) at=1n
meas tran gate_down_start find v(xdown.gatei) at=1n
meas tran ib_pin find v(ib) at=9.9u
.endc
.end
