* Trim DAC bench
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* Code sequence 0 to 7, one code every 2 us
vd0 d0 0 pulse(0 {vddl} 2u 10n 10n 1.99u 4u)
vd1 d1 0 pulse(0 {vddl} 4u 10n 10n 3.99u 8u)
vd2 d2 0 pulse(0 {vddl} 8u 10n 10n 7.99u 16u)
i_ib vcc ib 20u
vta ta 0 0.8
vtb tb 0 0.8
xdac vcc 0 vddl ib d2 d1 d0 ta tb trimdac

* Two copies without VDDL, started at code 3 and at code 4
i_ibup vcc ibup 20u
vtaup taup 0 0.8
vtbup tbup 0 0.8
xup vcc 0 0 ibup 0 0 0 taup tbup trimdac
i_ibdown vcc ibdown 20u
vtadown tadown 0 0.8
vtbdown tbdown 0 0.8
xdown vcc 0 0 ibdown 0 0 0 tadown tbdown trimdac

* Clamp the start states in the operating point
* Without uic the .ic values hold only while the operating point is solved, so the transient starts from them.
.ic v(xup.gatea2)={vdd} v(xup.gateb2)=0 v(xup.gatea1)=0 v(xup.gateb1)={vdd} v(xup.gatea0)=0 v(xup.gateb0)={vdd}
.ic v(xdown.gatea2)=0 v(xdown.gateb2)={vdd} v(xdown.gatea1)={vdd} v(xdown.gateb1)=0 v(xdown.gatea0)={vdd} v(xdown.gateb0)=0

.option method=gear reltol=1e-4
.control
save ib vta#branch vtb#branch vtaup#branch vtbup#branch vtadown#branch vtbdown#branch xup.gatea1 xdown.gatea1
echo "trimdac_dc: codes 0 to 7, then VDDL at 0 V from both shifter states"
tran 10n 16u 0 10n
let unit = 2u
let currenta = vta#branch
let currentb = vtb#branch
meas tran ta_code0 find currenta at=1.9u
meas tran tb_code0 find currentb at=1.9u
meas tran ta_code1 find currenta at=3.9u
meas tran tb_code1 find currentb at=3.9u
meas tran ta_code2 find currenta at=5.9u
meas tran tb_code2 find currentb at=5.9u
meas tran ta_code3 find currenta at=7.9u
meas tran tb_code3 find currentb at=7.9u
meas tran ta_code4 find currenta at=9.9u
meas tran tb_code4 find currentb at=9.9u
meas tran ta_code5 find currenta at=11.9u
meas tran tb_code5 find currentb at=11.9u
meas tran ta_code6 find currenta at=13.9u
meas tran tb_code6 find currentb at=13.9u
meas tran ta_code7 find currenta at=15.9u
meas tran tb_code7 find currentb at=15.9u
let unit_measured = (ta_code7 + tb_code0) / 14
print unit_measured
let step_least = ta_code1 - ta_code0
let step_least = min(step_least, ta_code2 - ta_code1)
let step_least = min(step_least, ta_code3 - ta_code2)
let step_least = min(step_least, ta_code4 - ta_code3)
let step_least = min(step_least, ta_code5 - ta_code4)
let step_least = min(step_least, ta_code6 - ta_code5)
let step_least = min(step_least, ta_code7 - ta_code6)
let step_most = ta_code1 - ta_code0
let step_most = max(step_most, ta_code2 - ta_code1)
let step_most = max(step_most, ta_code3 - ta_code2)
let step_most = max(step_most, ta_code4 - ta_code3)
let step_most = max(step_most, ta_code5 - ta_code4)
let step_most = max(step_most, ta_code6 - ta_code5)
let step_most = max(step_most, ta_code7 - ta_code6)
let step_least_units = step_least / unit
let step_most_units = step_most / unit
print step_least_units step_most_units
let iaup = vtaup#branch
let ibup = vtbup#branch
let iadown = vtadown#branch
let ibdown = vtbdown#branch
meas tran ta_vddl0_up find iaup at=15.9u
meas tran tb_vddl0_up find ibup at=15.9u
meas tran ta_vddl0_down find iadown at=15.9u
meas tran tb_vddl0_down find ibdown at=15.9u
let code_vddl0_up = ta_vddl0_up / unit_measured
let code_vddl0_down = ta_vddl0_down / unit_measured
print code_vddl0_up code_vddl0_down
meas tran gatea1_up_start find v(xup.gatea1) at=1n
meas tran gatea1_down_start find v(xdown.gatea1) at=1n
meas tran ib_pin find v(ib) at=15.9u
.endc
.end
