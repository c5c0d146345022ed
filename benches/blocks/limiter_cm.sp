* Limiter output common mode against supply

* Supply, bias and a quiet LO input at VCC - 0.3 V
vvcc vcc 0 {vdd}
iib vcc ib 20u
vinp vcc inp 0.3
vinn vcc inn 0.3

* Limiter with its quartet load estimate
xlim vcc 0 ib inp inn outp outn limiter
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(outp) v(outn) v(xlim.vr) v(xlim.vb) v(xlim.ep) v(xlim.fp) v(ib) i(vvcc)

* Sweep the supply over its range
dc vvcc 2.3 2.7 0.05
let lo_cm = v(outp)
meas dc lo_cm_2v3 find lo_cm at=2.301
meas dc lo_cm_2v7 find lo_cm at=2.699
meas dc vr_2v3 find v(xlim.vr) at=2.301
meas dc vr_2v7 find v(xlim.vr) at=2.699
meas dc icc_2v3 find i(vvcc) at=2.301
meas dc icc_2v7 find i(vvcc) at=2.699
meas dc ib_2v3 find v(ib) at=2.301
let lo_cm_slope = (lo_cm_2v7 - lo_cm_2v3)/0.4
let limiter_ma_2v3 = -1e3*icc_2v3
let limiter_ma_2v7 = -1e3*icc_2v7
print lo_cm_2v3 lo_cm_2v7 lo_cm_slope vr_2v3 vr_2v7 limiter_ma_2v3 limiter_ma_2v7 ib_2v3
.endc

.end
