* Harmonic mixer top level

.include "wireloads.sp"
.include "../rtl/hmix_seq_analog.inc"

.subckt hmix_top VCC VDDL GND IREF LOP LON RFP RFN BBIP BBIN BBQP BBQN
+ CODEI2 CODEI1 CODEI0 CODEQ2 CODEQ1 CODEQ0 TEST STROBE LATCH SIDE TCODE2 TCODE1 TCODE0 ATEST

* IREF reference and its mirror into the pmos rail
* L = 2u on every bias device so the ten copies match to about 1%
xnref IREF IREF GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnpref pbias IREF GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xppref pbias pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* One 20 uA source for each block
xpib0 ib_lo pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib1 ib_lim1 pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib2 ib_lim2 pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib3 ib_lim3 pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib4 ib_lim4 pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib5 ib_corei pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib6 ib_coreq pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib7 ib_daci pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib8 ib_dacq pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpib9 ib_test pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* LO phases
xlo VCC GND ib_lo LOP LON p1p p1n p2p p2n p3p p3n p4p p4n lophase
* Limiters 1 and 4 sit about 40 mV above 2 and 3: the designed switching offset, on P1 in the I core and on P4 in the Q core.
* The bridges' RC moves each core's own 90 degrees in opposite senses in I and Q, and the offset turns that into
* phase, so the two cores take it on opposite phases and the shifts cancel in I minus Q. Limiter 4 sits 4 mV higher for its smaller LO.
xlim1 VCC GND ib_lim1 p1p p1n l1p l1n limiter multiplier_length=29.8u
xlim2 VCC GND ib_lim2 p2p p2n l2p l2n limiter multiplier_length=24.4u
xlim3 VCC GND ib_lim3 p3p p3n l3p l3n limiter multiplier_length=24.4u
xlim4 VCC GND ib_lim4 p4p p4n l4p l4n limiter multiplier_length=30.4u

* Mixer slices, each one core and its IM2 trim DAC as drawn
* Each raised limiter drives its slice's L0/L180 ports, the heavier pair of drawn lines, which keeps the IM2 null of
* both extracted cores near the middle of the code range. P4 on L0/L180 inverts the Q core's 2LO switching, so its
* outputs go straight to BBQP and BBQN and Q lags I for RF above twice the LO.
xslicei VCC GND VDDL ib_corei ib_daci RFP RFN l1p l3p l1n l3n di2 di1 di0 BBIP BBIN mixslice
xsliceq VCC GND VDDL ib_coreq ib_dacq RFP RFN l4p l2p l4n l2n dq2 dq1 dq0 BBQP BBQN mixslice

* Test buffer and mux
xside sideb SIDE VDDL GND sg13g2_buf_1
xtest VCC GND VDDL ib_test BBIP BBIN BBQP BBQN tben selq sideb ATEST testbuf

* Sequencer and code mux
xlogic VDDL GND TEST STROBE LATCH CODEI2 CODEI1 CODEI0 CODEQ2 CODEQ1 CODEQ0
+ di2 di1 di0 dq2 dq1 dq0 TCODE2 TCODE1 TCODE0 tben selq hmix_logic

* Estimated wire loads
xwires GND RFP RFN p1p p1n p2p p2n p3p p3n p4p p4n l1p l1n l2p l2n l3p l3n l4p l4n
+ BBIP BBIN BBQP BBQN wireloads
.ends hmix_top
