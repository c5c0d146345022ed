* LO phase network bench
vcc vcc 0 {vdd}
i_ib vcc ib 20u

* LO from a 100 ohm differential source, -3 dBm available for the transient
vlop sourcep 0 dc 0 ac 0.5 sin(0 0.3162 1.22g)
vlon sourcen 0 dc 0 ac 0.5 180 sin(0 -0.3162 1.22g)
rsourcep sourcep lop 50
rsourcen sourcen lon 50

xlo vcc 0 ib lop lon p1p p1n p2p p2n p3p p3n p4p p4n lophase

* Limiters as the bridge loads, on their own supply
vccl vccl 0 {vdd}
i_lim1 vccl iblim1 20u
i_lim2 vccl iblim2 20u
i_lim3 vccl iblim3 20u
i_lim4 vccl iblim4 20u
xlim1 vccl 0 iblim1 p1p p1n l1p l1n limiter
xlim2 vccl 0 iblim2 p2p p2n l2p l2n limiter
xlim3 vccl 0 iblim3 p3p p3n l3p l3n limiter
xlim4 vccl 0 iblim4 p4p p4n l4p l4n limiter

* Wire loads as in the top level
cw1p p1p 0 4f
cw1n p1n 0 4f
cw2p p2p 0 4f
cw2n p2n 0 4f
cw3p p3p 0 4f
cw3n p3n 0 4f
cw4p p4p 0 4f
cw4n p4n 0 4f
cq1p l1p 0 15f
cq1n l1n 0 15f
cq2p l2p 0 15f
cq2n l2n 0 15f
cq3p l3p 0 15f
cq3n l3n 0 15f
cq4p l4p 0 15f
cq4n l4n 0 15f

.option method=gear reltol=1e-4
.control
echo "lophase_ac: operating point"
op
let vcc_minus_base = v(vcc)-v(xlo.basep)
let vcc_minus_bridge = v(vcc)-v(p1p)
let vcc_minus_emitter = v(vcc)-v(xlo.emitp)
let ib_pin = v(ib)
let supply_ma = -i(vcc)*1e3
print vcc_minus_base vcc_minus_bridge vcc_minus_emitter ib_pin supply_ma

echo "lophase_ac: AC at 1.20, 1.22 and 1.24 GHz"
ac lin 3 1.2g 1.24g
let vpin = v(lop)-v(lon)
let h1 = (v(p1p)-v(p1n))/vpin
let h2 = (v(p2p)-v(p2n))/vpin
let h3 = (v(p3p)-v(p3n))/vpin
let h4 = (v(p4p)-v(p4n))/vpin
let iq = cph(h1*h3/(h2*h4))*180/pi
let step12 = cph(h1/h2)*180/pi
let step23 = cph(h2/h3)*180/pi
let step34 = cph(h3/h4)*180/pi
let gain1 = db(h1)
let ratio21 = db(h2/h1)
let ratio31 = db(h3/h1)
let ratio41 = db(h4/h1)
let iq_1200 = iq[0]
let iq_1220 = iq[1]
let iq_1240 = iq[2]
print iq_1200 iq_1220 iq_1240
let step12_1220 = step12[1]
let step23_1220 = step23[1]
let step34_1220 = step34[1]
print step12_1220 step23_1220 step34_1220
let gain1_1220 = gain1[1]
print gain1_1220
let k = 0
let spread = vector(3)
while k < 3
  let top = max(vecmax(ratio21[k]), max(vecmax(ratio31[k]), vecmax(ratio41[k])))
  let top = max(top, 0)
  let bottom = min(vecmin(ratio21[k]), min(vecmin(ratio31[k]), vecmin(ratio41[k])))
  let bottom = min(bottom, 0)
  let spread[k] = top - bottom
  let k = k + 1
end
let ratio21_1220 = ratio21[1]
let ratio31_1220 = ratio31[1]
let ratio41_1220 = ratio41[1]
print ratio21_1220 ratio31_1220 ratio41_1220
let spread_db_1200 = spread[0]
let spread_db_1220 = spread[1]
let spread_db_1240 = spread[2]
print spread_db_1200 spread_db_1220 spread_db_1240

echo "lophase_ac: transient at -3 dBm"
save @q.xlo.xqbufp.qnpn13g2[ie] @q.xlo.xqbufn.qnpn13g2[ie] lop lon vcc vccl xlo.emitp xlo.emitn xlo.bridgep xlo.bridgen
+ xlim1.fp xlim1.fn xlim2.fp xlim2.fn xlim3.fp xlim3.fn xlim4.fp xlim4.fn
tran 5p 12n 0 5p
let emitp = -@q.xlo.xqbufp.qnpn13g2[ie]
let emitn = -@q.xlo.xqbufn.qnpn13g2[ie]
meas tran emitter_bias_p avg emitp from=8n to=12n
meas tran emitter_bias_n avg emitn from=8n to=12n
meas tran emitter_least_p min emitp from=8n to=12n
meas tran emitter_least_n min emitn from=8n to=12n
let emitter_least_ratio = min(emitter_least_p/emitter_bias_p, emitter_least_n/emitter_bias_n)
print emitter_least_ratio
let vpin = v(lop)-v(lon)
meas tran pin_peak_diff max vpin from=8n to=12n
let vcep = v(vcc)-v(xlo.emitp)
let vcen = v(vcc)-v(xlo.emitn)
meas tran vce_buffer_p max vcep from=8n to=12n
meas tran vce_buffer_n max vcen from=8n to=12n
let emitter_low = min(min(min(v(xlim1.fp), v(xlim1.fn)), min(v(xlim2.fp), v(xlim2.fn))), min(min(v(xlim3.fp), v(xlim3.fn)), min(v(xlim4.fp), v(xlim4.fn))))
let vcelim = v(vccl) - emitter_low
meas tran vce_limiter_input max vcelim from=8n to=12n
.endc
.end
