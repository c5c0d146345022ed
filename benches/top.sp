* Whole mixer at its pins: gain, IIP3, I/Q phase and supply current

.include "$ROOT/cells/wireloads.sp"
.include "$ROOT/rtl/hmix_seq_analog.inc"

* Top level with one supply port for each block
* A bench copy of hmix_top with only its supply nets split, so that each block's current is read from a
* 0 V source in the bench. Nothing is added inside the IP. The flattening tests compare the copy with
* hmix_top line by line.
.subckt hmix_top_split VCC_BIAS VCC_LO VCC_LIM1 VCC_LIM2 VCC_LIM3 VCC_LIM4
+ VCC_SLICEI VCC_SLICEQ VCC_TEST VDDL_SLICEI VDDL_SLICEQ VDDL_TEST VDDL_LOGIC GND IREF LOP LON RFP RFN BBIP BBIN BBQP BBQN
+ CODEI2 CODEI1 CODEI0 CODEQ2 CODEQ1 CODEQ0 TEST STROBE LATCH SIDE TCODE2 TCODE1 TCODE0 ATEST

* IREF reference and its mirror into the pmos rail
* L = 2u on every bias device so the ten copies match to about 1%
xnref IREF IREF GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnpref pbias IREF GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xppref pbias pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* One 20 uA source for each block
xpib0 ib_lo pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib1 ib_lim1 pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib2 ib_lim2 pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib3 ib_lim3 pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib4 ib_lim4 pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib5 ib_corei pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib6 ib_coreq pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib7 ib_daci pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib8 ib_dacq pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib9 ib_test pbias VCC_BIAS VCC_BIAS sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* LO phases
xlo VCC_LO GND ib_lo LOP LON p1p p1n p2p p2n p3p p3n p4p p4n lophase
* Limiters 1 and 4 sit about 40 mV above 2 and 3: the designed switching offset, on P1 in the I core and on P4 in the Q core.
* The bridges' RC moves each core's own 90 degrees in opposite senses in I and Q, and the offset turns that into
* phase, so the two cores take it on opposite phases and the shifts cancel in I minus Q. Limiter 4 sits 4 mV higher for its smaller LO.
xlim1 VCC_LIM1 GND ib_lim1 p1p p1n l1p l1n limiter multiplier_length=29.8u
xlim2 VCC_LIM2 GND ib_lim2 p2p p2n l2p l2n limiter multiplier_length=24.4u
xlim3 VCC_LIM3 GND ib_lim3 p3p p3n l3p l3n limiter multiplier_length=24.4u
xlim4 VCC_LIM4 GND ib_lim4 p4p p4n l4p l4n limiter multiplier_length=30.4u

* Mixer slices, each one core and its IM2 trim DAC as drawn
* Each raised limiter drives its slice's L0/L180 ports, the heavier pair of drawn lines, which keeps the IM2 null of
* both extracted cores near the middle of the code range. P4 on L0/L180 inverts the Q core's 2LO switching, so its
* outputs go straight to BBQP and BBQN and Q lags I for RF above twice the LO.
xslicei VCC_SLICEI GND VDDL_SLICEI ib_corei ib_daci RFP RFN l1p l3p l1n l3n di2 di1 di0 BBIP BBIN mixslice
xsliceq VCC_SLICEQ GND VDDL_SLICEQ ib_coreq ib_dacq RFP RFN l4p l2p l4n l2n dq2 dq1 dq0 BBQP BBQN mixslice

* Test buffer and mux
xside sideb SIDE VDDL_LOGIC GND sg13g2_buf_1
xtest VCC_TEST GND VDDL_TEST ib_test BBIP BBIN BBQP BBQN tben selq sideb ATEST testbuf

* Sequencer and code mux
xlogic VDDL_LOGIC GND TEST STROBE LATCH CODEI2 CODEI1 CODEI0 CODEQ2 CODEQ1 CODEQ0
+ di2 di1 di0 dq2 dq1 dq0 TCODE2 TCODE1 TCODE0 tben selq hmix_logic

* Estimated wire loads
xwires GND RFP RFN p1p p1n p2p p2n p3p p3n p4p p4n l1p l1n l2p l2n l3p l3n l4p l4n
+ BBIP BBIN BBQP BBQN wireloads
.ends hmix_top_split

* Stimulus levels
.param lo_dbm=-6 rf_dbm=-30 flo=1.22g frf1=2.441g frf2=2.442g
.param lo_emf={sqrt(8*100*1m*pow(10, lo_dbm/10))}
.param rf_emf={sqrt(8*100*1m*pow(10, rf_dbm/10))}

* Supplies and reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc_bias iref 20u

* Supply probes, one for each block
vpbias vcc vcc_bias 0
vplo vcc vcc_lo 0
vplim1 vcc vcc_lim1 0
vplim2 vcc vcc_lim2 0
vplim3 vcc vcc_lim3 0
vplim4 vcc vcc_lim4 0
vpslicei vcc vcc_slicei 0
vpsliceq vcc vcc_sliceq 0
vptest vcc vcc_test 0
vpdslicei vddl vddl_slicei 0
vpdsliceq vddl vddl_sliceq 0
vpdtest vddl vddl_test 0
vpdlogic vddl vddl_logic 0

* LO from a 100 ohm differential source
vlop lo_sp 0 dc 0 sin(0 {lo_emf/2} {flo})
vlon lo_sn 0 dc 0 sin(0 {-lo_emf/2} {flo})
rlop lo_sp lop 50
rlon lo_sn lon 50

* Two RF tones from a 100 ohm differential source
vrfp1 rf_sp rf_mp dc 0 sin(0 {rf_emf/2} {frf1})
vrfp2 rf_mp 0 dc 0 sin(0 {rf_emf/2} {frf2})
vrfn1 rf_sn rf_mn dc 0 sin(0 {-rf_emf/2} {frf1})
vrfn2 rf_mn 0 dc 0 sin(0 {-rf_emf/2} {frf2})
rrfp rf_sp rfp 50
rrfn rf_sn rfn 50

* Code pins at code 4 in normal mode
vci2 ci2_s 0 {vddl}
vci1 ci1_s 0 0
vci0 ci0_s 0 0
vcq2 cq2_s 0 {vddl}
vcq1 cq1_s 0 0
vcq0 cq0_s 0 0
vtest test_s 0 0
vstrobe strobe_s 0 0
vlatch latch_s 0 0
vside side_s 0 0
rci2 ci2_s ci2 1k
rci1 ci1_s ci1 1k
rci0 ci0_s ci0 1k
rcq2 cq2_s cq2 1k
rcq1 cq1_s cq1 1k
rcq0 cq0_s cq0 1k
rtest test_s test 1k
rstrobe strobe_s strobe 1k
rlatch latch_s latch 1k
rside side_s side 1k

* The IP
xdut vcc_bias vcc_lo vcc_lim1 vcc_lim2 vcc_lim3 vcc_lim4 vcc_slicei vcc_sliceq vcc_test
+ vddl_slicei vddl_sliceq vddl_test vddl_logic 0 iref lop lon rfp rfn bbip bbin bbqp bbqn
+ ci2 ci1 ci0 cq2 cq1 cq0 test strobe latch side tc2 tc1 tc0 atest hmix_top_split

* Baseband loads, tester loads
rloadi bbip bbin 10k
cloadi bbip bbin 2p
rloadq bbqp bbqn 10k
cloadq bbqp bbqn 2p
ctc2 tc2 0 200f
ctc1 tc1 0 200f
ctc0 tc0 0 200f
ratest atest 0 1meg
catest atest 0 10p

* The operating point at ff_hot finds no solution at the sign-off gmin factor of 3 (nor at 10) and converges
* at 2, 4, 5 and 6, and tt and ss_cold converge at each of them.
.option gminfactor=4
.tran 20p 1.05u 0 20p
.control
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfp) v(rfn) i(vcc) i(vddl)
save i(vpbias) i(vplo) i(vplim1) i(vplim2) i(vplim3) i(vplim4) i(vpslicei) i(vpsliceq) i(vptest) i(vpdslicei) i(vpdsliceq) i(vpdtest) i(vpdlogic)
run
rusage time
meas tran icc_avg avg i(vcc) from=0.05u to=1.05u
meas tran iddl_avg avg i(vddl) from=0.05u to=1.05u
let icc_ma = -(icc_avg + iddl_avg) * 1000
print icc_ma
set wr_singlescale
set wr_vecnames
option numdgt=10
let out_i = v(bbip) - v(bbin)
let out_q = v(bbqp) - v(bbqn)
let rf_in = v(rfp) - v(rfn)
wrdata top.dat out_i out_q rf_in
let vcc_total = -i(vcc)
let vddl_total = -i(vddl)
let bias = i(vpbias)
let lophase = i(vplo)
let limiter1 = i(vplim1)
let limiter2 = i(vplim2)
let limiter3 = i(vplim3)
let limiter4 = i(vplim4)
let slice_i = i(vpslicei) + i(vpdslicei)
let slice_q = i(vpsliceq) + i(vpdsliceq)
let testbuf = i(vptest) + i(vpdtest)
let logic = i(vpdlogic)
wrdata blocks.dat vcc_total vddl_total bias lophase limiter1 limiter2 limiter3 limiter4 slice_i slice_q testbuf logic
.endc
