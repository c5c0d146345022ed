* Mixer core with two limiters, headroom at strong LO and RF

* Supply and bias
vvcc vcc 0 {vdd}
iib1 vcc ib1 20u
iib2 vcc ib2 20u
iibc vcc ibc 20u
* Trim code 4
ita vcc ta 8u
itb vcc tb 6u

* LO phases through the bridge source impedance
.param alo=0.16
vl1p l1ps 0 sin({vdd-0.3} {alo} 1.22g 0 0 0)
vl1n l1ns 0 sin({vdd-0.3} {-alo} 1.22g 0 0 0)
rl1p l1ps l1p 1.5k
rl1n l1ns l1n 1.5k
vl2p l2ps 0 sin({vdd-0.3} {alo} 1.22g 0 0 -90)
vl2n l2ns 0 sin({vdd-0.3} {-alo} 1.22g 0 0 -90)
rl2p l2ps l2p 1.5k
rl2n l2ns l2n 1.5k

* Two limiters and one core
xlim1 vcc 0 ib1 l1p l1n lo0 lo180 limiter multiplier_length=29.8u
xlim2 vcc 0 ib2 l2p l2n lo90 lo270 limiter multiplier_length=24.4u
xcore vcc 0 ibc rfp rfn lo0 lo90 lo180 lo270 ta tb outp outn mixcore

* Limiter output wiring to both quartets
cwlo0 lo0 0 15f
cwlo90 lo90 0 15f
cwlo180 lo180 0 15f
cwlo270 lo270 0 15f

* RF from a 100 ohm differential source
vrfp0 rfs1p rfs0p sin(0 0.0447214 2.441e+09 0 0 0)
vrfn0 rfs1n rfs0n sin(0 -0.0447214 2.441e+09 0 0 0)
vrfp1 rfs2p rfs1p sin(0 0.0447214 2.442e+09 0 0 0)
vrfn1 rfs2n rfs1n sin(0 -0.0447214 2.442e+09 0 0 0)
vrfgp rfs0p 0 0
vrfgn rfs0n 0 0
rsp rfs2p rfp 50
rsn rfs2n rfn 50

* Baseband load, 10 kohm parallel 2 pF differential
rload outp outn 10k
cload outp outn 2p

.option method=gear reltol=1e-4

.control
save v(l1n) v(l1p) v(l2n) v(l2p) v(lo0) v(lo180) v(lo270) v(lo90) v(outn) v(outp) v(rfn) v(rfp) v(ta) v(tb) v(vcc) v(xcore.ca) v(xcore.cb) v(xcore.ea) v(xcore.eb) v(xcore.ga) v(xcore.gb) v(xcore.rt) v(xcore.sra1) v(xcore.srb1) v(xcore.sta1) v(xcore.sta2) v(xcore.sta3) v(xcore.sta4) v(xcore.sta5) v(xcore.stb1) v(xcore.stb2) v(xcore.stb3) v(xcore.stb4) v(xcore.stb5) v(xcore.vbias) v(xlim1.bn) v(xlim1.bp) v(xlim1.en) v(xlim1.ep) v(xlim1.fn) v(xlim1.fp) v(xlim1.vr) v(xlim1.vrb) v(xlim1.vrc) v(xlim2.bn) v(xlim2.bp) v(xlim2.en) v(xlim2.ep) v(xlim2.fn) v(xlim2.fp) v(xlim2.vr) v(xlim2.vrb) v(xlim2.vrc) i(vvcc)
tran 10p 1.3u 0.2u 10p

* Fold the outputs at 1 MHz and the pins at the RF
let vout = v(outp) - v(outn)
let vpin = v(rfp) - v(rfn)
let phif = 2*pi*1e6*time
let phrf = 2*pi*2.441e+09*time
let outs = vout*sin(phif)
let outc = vout*cos(phif)
let pins = vpin*sin(phrf)
let pinc = vpin*cos(phrf)
meas tran int_outs integ outs from=3e-07 to=1.3e-06
meas tran int_outc integ outc from=3e-07 to=1.3e-06
meas tran int_pins integ pins from=3e-07 to=1.3e-06
meas tran int_pinc integ pinc from=3e-07 to=1.3e-06
meas tran out_dc avg vout from=3e-07 to=1.3e-06
meas tran outp_avg avg v(outp) from=3e-07 to=1.3e-06
meas tran icc_avg avg i(vvcc) from=3e-07 to=1.3e-06
let if_amp_mv = 2e3*sqrt(int_outs^2 + int_outc^2)/1e-06
let if_phase_deg = 180/pi*atan(int_outc/int_outs)
let rf_amp_mv = 2e3*sqrt(int_pins^2 + int_pinc^2)/1e-06
let gain_db = 20*log10(if_amp_mv/rf_amp_mv)
let icc_ma = -1e3*icc_avg
let out_cm = outp_avg - out_dc/2

* LO levels at the quartet bases
let lo0_max = vecmax(v(lo0))
let lo0_min = vecmin(v(lo0))
let lo90_max = vecmax(v(lo90))
let lo90_min = vecmin(v(lo90))
meas tran lo_cm avg v(lo0) from=3e-07 to=1.3e-06
meas tran lo_cm90 avg v(lo90) from=3e-07 to=1.3e-06
let lo_swing = (lo0_max - lo0_min)/2

* Worst collector-emitter and collector-base voltage of each device group
let vce_max = 0
let vcb_fwd_max = -10
let fwd_gm_max = -10
let fwd_quartet_max = -10
let vce_gm_max = 0
let vce_quartet_max = 0
let vce_tail_min = 10
let vce_lim1_follower_p = vecmax(v(vcc) - v(xlim1.fp))
let fwd_lim1_follower_p = vecmax(v(l1p) - v(vcc))
if vce_lim1_follower_p > vce_max
  let vce_max = vce_lim1_follower_p
end
let vce_lim1_follower_n = vecmax(v(vcc) - v(xlim1.fn))
let fwd_lim1_follower_n = vecmax(v(l1n) - v(vcc))
if vce_lim1_follower_n > vce_max
  let vce_max = vce_lim1_follower_n
end
let vce_lim1_pair_p = vecmax(v(lo180) - v(xlim1.ep))
let fwd_lim1_pair_p = vecmax(v(xlim1.bp) - v(lo180))
if vce_lim1_pair_p > vce_max
  let vce_max = vce_lim1_pair_p
end
let vce_lim1_pair_n = vecmax(v(lo0) - v(xlim1.en))
let fwd_lim1_pair_n = vecmax(v(xlim1.bn) - v(lo0))
if vce_lim1_pair_n > vce_max
  let vce_max = vce_lim1_pair_n
end
let vce_lim1_cmdiode = vecmax(v(xlim1.vr) - v(xlim1.vrc))
let fwd_lim1_cmdiode = vecmax(v(xlim1.vr) - v(xlim1.vr))
if vce_lim1_cmdiode > vce_max
  let vce_max = vce_lim1_cmdiode
end
let vce_lim1_cmref = vecmax(v(xlim1.vrc) - 0)
let fwd_lim1_cmref = vecmax(v(xlim1.vrb) - v(xlim1.vrc))
if vce_lim1_cmref > vce_max
  let vce_max = vce_lim1_cmref
end
let vce_lim2_follower_p = vecmax(v(vcc) - v(xlim2.fp))
let fwd_lim2_follower_p = vecmax(v(l2p) - v(vcc))
if vce_lim2_follower_p > vce_max
  let vce_max = vce_lim2_follower_p
end
let vce_lim2_follower_n = vecmax(v(vcc) - v(xlim2.fn))
let fwd_lim2_follower_n = vecmax(v(l2n) - v(vcc))
if vce_lim2_follower_n > vce_max
  let vce_max = vce_lim2_follower_n
end
let vce_lim2_pair_p = vecmax(v(lo270) - v(xlim2.ep))
let fwd_lim2_pair_p = vecmax(v(xlim2.bp) - v(lo270))
if vce_lim2_pair_p > vce_max
  let vce_max = vce_lim2_pair_p
end
let vce_lim2_pair_n = vecmax(v(lo90) - v(xlim2.en))
let fwd_lim2_pair_n = vecmax(v(xlim2.bn) - v(lo90))
if vce_lim2_pair_n > vce_max
  let vce_max = vce_lim2_pair_n
end
let vce_lim2_cmdiode = vecmax(v(xlim2.vr) - v(xlim2.vrc))
let fwd_lim2_cmdiode = vecmax(v(xlim2.vr) - v(xlim2.vr))
if vce_lim2_cmdiode > vce_max
  let vce_max = vce_lim2_cmdiode
end
let vce_lim2_cmref = vecmax(v(xlim2.vrc) - 0)
let fwd_lim2_cmref = vecmax(v(xlim2.vrb) - v(xlim2.vrc))
if vce_lim2_cmref > vce_max
  let vce_max = vce_lim2_cmref
end
let vce_core_ref_a = vecmax(v(ta) - v(xcore.sra1))
let fwd_core_ref_a = vecmax(v(ta) - v(ta))
if vce_core_ref_a > vce_max
  let vce_max = vce_core_ref_a
end
let vce_core_ref_b = vecmax(v(tb) - v(xcore.srb1))
let fwd_core_ref_b = vecmax(v(tb) - v(tb))
if vce_core_ref_b > vce_max
  let vce_max = vce_core_ref_b
end
let vce_core_replica = vecmax(v(xcore.vbias) - v(xcore.rt))
let fwd_core_replica = vecmax(v(xcore.vbias) - v(xcore.vbias))
if vce_core_replica > vce_max
  let vce_max = vce_core_replica
end
let vce_core_tail_a1 = vecmax(v(xcore.ea) - v(xcore.sta1))
let fwd_core_tail_a1 = vecmax(v(ta) - v(xcore.ea))
if vce_core_tail_a1 > vce_max
  let vce_max = vce_core_tail_a1
end
let vcemin_core_tail_a1 = vecmin(v(xcore.ea) - v(xcore.sta1))
if vcemin_core_tail_a1 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_a1
end
let vce_core_tail_a2 = vecmax(v(xcore.ea) - v(xcore.sta2))
let fwd_core_tail_a2 = vecmax(v(ta) - v(xcore.ea))
if vce_core_tail_a2 > vce_max
  let vce_max = vce_core_tail_a2
end
let vcemin_core_tail_a2 = vecmin(v(xcore.ea) - v(xcore.sta2))
if vcemin_core_tail_a2 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_a2
end
let vce_core_tail_a3 = vecmax(v(xcore.ea) - v(xcore.sta3))
let fwd_core_tail_a3 = vecmax(v(ta) - v(xcore.ea))
if vce_core_tail_a3 > vce_max
  let vce_max = vce_core_tail_a3
end
let vcemin_core_tail_a3 = vecmin(v(xcore.ea) - v(xcore.sta3))
if vcemin_core_tail_a3 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_a3
end
let vce_core_tail_a4 = vecmax(v(xcore.ea) - v(xcore.sta4))
let fwd_core_tail_a4 = vecmax(v(ta) - v(xcore.ea))
if vce_core_tail_a4 > vce_max
  let vce_max = vce_core_tail_a4
end
let vcemin_core_tail_a4 = vecmin(v(xcore.ea) - v(xcore.sta4))
if vcemin_core_tail_a4 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_a4
end
let vce_core_tail_a5 = vecmax(v(xcore.ea) - v(xcore.sta5))
let fwd_core_tail_a5 = vecmax(v(ta) - v(xcore.ea))
if vce_core_tail_a5 > vce_max
  let vce_max = vce_core_tail_a5
end
let vcemin_core_tail_a5 = vecmin(v(xcore.ea) - v(xcore.sta5))
if vcemin_core_tail_a5 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_a5
end
let vce_core_tail_b1 = vecmax(v(xcore.eb) - v(xcore.stb1))
let fwd_core_tail_b1 = vecmax(v(tb) - v(xcore.eb))
if vce_core_tail_b1 > vce_max
  let vce_max = vce_core_tail_b1
end
let vcemin_core_tail_b1 = vecmin(v(xcore.eb) - v(xcore.stb1))
if vcemin_core_tail_b1 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_b1
end
let vce_core_tail_b2 = vecmax(v(xcore.eb) - v(xcore.stb2))
let fwd_core_tail_b2 = vecmax(v(tb) - v(xcore.eb))
if vce_core_tail_b2 > vce_max
  let vce_max = vce_core_tail_b2
end
let vcemin_core_tail_b2 = vecmin(v(xcore.eb) - v(xcore.stb2))
if vcemin_core_tail_b2 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_b2
end
let vce_core_tail_b3 = vecmax(v(xcore.eb) - v(xcore.stb3))
let fwd_core_tail_b3 = vecmax(v(tb) - v(xcore.eb))
if vce_core_tail_b3 > vce_max
  let vce_max = vce_core_tail_b3
end
let vcemin_core_tail_b3 = vecmin(v(xcore.eb) - v(xcore.stb3))
if vcemin_core_tail_b3 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_b3
end
let vce_core_tail_b4 = vecmax(v(xcore.eb) - v(xcore.stb4))
let fwd_core_tail_b4 = vecmax(v(tb) - v(xcore.eb))
if vce_core_tail_b4 > vce_max
  let vce_max = vce_core_tail_b4
end
let vcemin_core_tail_b4 = vecmin(v(xcore.eb) - v(xcore.stb4))
if vcemin_core_tail_b4 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_b4
end
let vce_core_tail_b5 = vecmax(v(xcore.eb) - v(xcore.stb5))
let fwd_core_tail_b5 = vecmax(v(tb) - v(xcore.eb))
if vce_core_tail_b5 > vce_max
  let vce_max = vce_core_tail_b5
end
let vcemin_core_tail_b5 = vecmin(v(xcore.eb) - v(xcore.stb5))
if vcemin_core_tail_b5 < vce_tail_min
  let vce_tail_min = vcemin_core_tail_b5
end
let vce_core_gm_a = vecmax(v(xcore.ca) - v(xcore.ea))
let fwd_core_gm_a = vecmax(v(xcore.ga) - v(xcore.ca))
if vce_core_gm_a > vce_max
  let vce_max = vce_core_gm_a
end
if fwd_core_gm_a > vcb_fwd_max
  let vcb_fwd_max = fwd_core_gm_a
end
if fwd_core_gm_a > fwd_gm_max
  let fwd_gm_max = fwd_core_gm_a
end
if vce_core_gm_a > vce_gm_max
  let vce_gm_max = vce_core_gm_a
end
let vce_core_gm_b = vecmax(v(xcore.cb) - v(xcore.eb))
let fwd_core_gm_b = vecmax(v(xcore.gb) - v(xcore.cb))
if vce_core_gm_b > vce_max
  let vce_max = vce_core_gm_b
end
if fwd_core_gm_b > vcb_fwd_max
  let vcb_fwd_max = fwd_core_gm_b
end
if fwd_core_gm_b > fwd_gm_max
  let fwd_gm_max = fwd_core_gm_b
end
if vce_core_gm_b > vce_gm_max
  let vce_gm_max = vce_core_gm_b
end
let vce_core_quartet_a0 = vecmax(v(outp) - v(xcore.ca))
let fwd_core_quartet_a0 = vecmax(v(lo0) - v(outp))
if vce_core_quartet_a0 > vce_max
  let vce_max = vce_core_quartet_a0
end
if fwd_core_quartet_a0 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_a0
end
if fwd_core_quartet_a0 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_a0
end
if vce_core_quartet_a0 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_a0
end
let vce_core_quartet_a90 = vecmax(v(outn) - v(xcore.ca))
let fwd_core_quartet_a90 = vecmax(v(lo90) - v(outn))
if vce_core_quartet_a90 > vce_max
  let vce_max = vce_core_quartet_a90
end
if fwd_core_quartet_a90 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_a90
end
if fwd_core_quartet_a90 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_a90
end
if vce_core_quartet_a90 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_a90
end
let vce_core_quartet_a180 = vecmax(v(outp) - v(xcore.ca))
let fwd_core_quartet_a180 = vecmax(v(lo180) - v(outp))
if vce_core_quartet_a180 > vce_max
  let vce_max = vce_core_quartet_a180
end
if fwd_core_quartet_a180 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_a180
end
if fwd_core_quartet_a180 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_a180
end
if vce_core_quartet_a180 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_a180
end
let vce_core_quartet_a270 = vecmax(v(outn) - v(xcore.ca))
let fwd_core_quartet_a270 = vecmax(v(lo270) - v(outn))
if vce_core_quartet_a270 > vce_max
  let vce_max = vce_core_quartet_a270
end
if fwd_core_quartet_a270 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_a270
end
if fwd_core_quartet_a270 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_a270
end
if vce_core_quartet_a270 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_a270
end
let vce_core_quartet_b0 = vecmax(v(outn) - v(xcore.cb))
let fwd_core_quartet_b0 = vecmax(v(lo0) - v(outn))
if vce_core_quartet_b0 > vce_max
  let vce_max = vce_core_quartet_b0
end
if fwd_core_quartet_b0 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_b0
end
if fwd_core_quartet_b0 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_b0
end
if vce_core_quartet_b0 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_b0
end
let vce_core_quartet_b90 = vecmax(v(outp) - v(xcore.cb))
let fwd_core_quartet_b90 = vecmax(v(lo90) - v(outp))
if vce_core_quartet_b90 > vce_max
  let vce_max = vce_core_quartet_b90
end
if fwd_core_quartet_b90 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_b90
end
if fwd_core_quartet_b90 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_b90
end
if vce_core_quartet_b90 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_b90
end
let vce_core_quartet_b180 = vecmax(v(outn) - v(xcore.cb))
let fwd_core_quartet_b180 = vecmax(v(lo180) - v(outn))
if vce_core_quartet_b180 > vce_max
  let vce_max = vce_core_quartet_b180
end
if fwd_core_quartet_b180 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_b180
end
if fwd_core_quartet_b180 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_b180
end
if vce_core_quartet_b180 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_b180
end
let vce_core_quartet_b270 = vecmax(v(outp) - v(xcore.cb))
let fwd_core_quartet_b270 = vecmax(v(lo270) - v(outp))
if vce_core_quartet_b270 > vce_max
  let vce_max = vce_core_quartet_b270
end
if fwd_core_quartet_b270 > vcb_fwd_max
  let vcb_fwd_max = fwd_core_quartet_b270
end
if fwd_core_quartet_b270 > fwd_quartet_max
  let fwd_quartet_max = fwd_core_quartet_b270
end
if vce_core_quartet_b270 > vce_quartet_max
  let vce_quartet_max = vce_core_quartet_b270
end

* Report
print if_amp_mv rf_amp_mv gain_db if_phase_deg icc_ma out_cm lo_cm lo_swing lo0_max lo0_min lo_cm90
print vce_max vcb_fwd_max vce_gm_max vce_quartet_max fwd_gm_max fwd_quartet_max vce_tail_min
print vce_lim1_follower_p vce_lim1_follower_n vce_lim1_pair_p vce_lim1_pair_n vce_lim1_cmdiode vce_lim1_cmref vce_lim2_follower_p vce_lim2_follower_n vce_lim2_pair_p vce_lim2_pair_n vce_lim2_cmdiode vce_lim2_cmref vce_core_ref_a vce_core_ref_b vce_core_replica vce_core_tail_a1 vce_core_tail_a2 vce_core_tail_a3 vce_core_tail_a4 vce_core_tail_a5 vce_core_tail_b1 vce_core_tail_b2 vce_core_tail_b3 vce_core_tail_b4 vce_core_tail_b5 vce_core_gm_a vce_core_gm_b vce_core_quartet_a0 vce_core_quartet_a90 vce_core_quartet_a180 vce_core_quartet_a270 vce_core_quartet_b0 vce_core_quartet_b90 vce_core_quartet_b180 vce_core_quartet_b270
print fwd_lim1_follower_p fwd_lim1_follower_n fwd_lim1_pair_p fwd_lim1_pair_n fwd_lim1_cmdiode fwd_lim1_cmref fwd_lim2_follower_p fwd_lim2_follower_n fwd_lim2_pair_p fwd_lim2_pair_n fwd_lim2_cmdiode fwd_lim2_cmref fwd_core_ref_a fwd_core_ref_b fwd_core_replica fwd_core_tail_a1 fwd_core_tail_a2 fwd_core_tail_a3 fwd_core_tail_a4 fwd_core_tail_a5 fwd_core_tail_b1 fwd_core_tail_b2 fwd_core_tail_b3 fwd_core_tail_b4 fwd_core_tail_b5 fwd_core_gm_a fwd_core_gm_b fwd_core_quartet_a0 fwd_core_quartet_a90 fwd_core_quartet_a180 fwd_core_quartet_a270 fwd_core_quartet_b0 fwd_core_quartet_b90 fwd_core_quartet_b180 fwd_core_quartet_b270
print v(xcore.ga)[0] v(xcore.ea)[0] v(xcore.ca)[0] v(xcore.vbias)[0] v(ta)[0] v(tb)[0] v(xlim1.vr)[0] v(xlim1.vb)[0] v(xlim1.ep)[0] v(xlim1.fp)[0] v(ib1)[0] v(ibc)[0]
.endc

.end
