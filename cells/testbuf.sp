* Baseband test buffer
.subckt testbuf VCC GND VDDL IB BBIP BBIN BBQP BBQN EN SELQ SIDE ATEST

* Bias reference
xnref IB IB GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Low-pass filters, 50 kohm and 1 pF
* The 50 ns time constant still cuts the 20 MHz beat about six times and lets a reading settle within a few
* hundred nanoseconds of a code step. 50 kohm loads each output by under 1% of its 330 ohm load.
xrlpip BBIP filterip GND rppd w=0.5u l=98.3u b=0
xclpip filterip GND cap_cmim w=25.8u l=25.8u
xrlpin BBIN filterin GND rppd w=0.5u l=98.3u b=0
xclpin filterin GND cap_cmim w=25.8u l=25.8u
xrlpqp BBQP filterqp GND rppd w=0.5u l=98.3u b=0
xclpqp filterqp GND cap_cmim w=25.8u l=25.8u
xrlpqn BBQN filterqn GND rppd w=0.5u l=98.3u b=0
xclpqn filterqn GND cap_cmim w=25.8u l=25.8u

* Low-pass bypass outside test mode
* A tone that starts drives a transient into each low-pass, whose current through the 330 ohm loads decays
* with the 50 ns time constant and moves the baseband DC by tens of microvolts. Outside test mode a pmos
* across each resistor cuts that time constant to a few nanoseconds, and test mode finds the filter charged.
xpbypassip BBIP bypass filterip VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbypassin BBIN bypass filterin VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbypassqp BBQP bypass filterqp VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbypassqn BBQN bypass filterqn VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Source followers onto ATEST
* Every source sits on ATEST and only the selected follower has its drain switched to VCC, so one sink serves all four.
* The follower sits about 1 V under its input with a gain near 0.8 (body effect), so read ATEST as a difference.
xnfollowip drainip filterip ATEST GND sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xnfollowin drainin filterin ATEST GND sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xnfollowqp drainqp filterqp ATEST GND sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xnfollowqn drainqn filterqn ATEST GND sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* Follower sink, 200 uA while EN is high
* EN switches the sink's source directly, so EN low or VDDL at 0 V leaves no bias and no path from ATEST to GND.
xnsink ATEST IB sinkfoot GND sg13_hv_nmos w=42u l=1u ng=10 as=9.24p ad=7.98p ps=54.8u pd=45.8u
xnenable sinkfoot EN GND GND sg13_hv_nmos w=96u l=0.45u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* Drain switches, I or Q then P or N
xpchani rowi gatei VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpchanq rowq gateq VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpsideip drainip gatep rowi VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpsidein drainin gaten rowi VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpsideqp drainqp gatep rowq VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpsideqn drainqn gaten rowq VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* Select decode into the VCC domain
* Each switch gate has a pmos pull-up and an nmos pull-down that conducts only with EN high, so nothing
* latches, every gate rises to VCC without VDDL and the decode draws current only in test mode.
* The pull-ups pass about 25 uA while pulled down, so that a switch opens well within 20 ns of a SIDE or SELQ
* change. A slow opening leaves the previous follower conducting into the next reading.
* An nmos with EN on its gate and SELQ or SIDE on its source conducts only for EN high and that pin low.
xploadi gatei GND VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnseli gatei EN SELQ GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xploadq gateq GND VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnselq gateq SELQ decodefoot GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xploadp gatep GND VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnselp gatep EN SIDE GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xploadn gaten GND VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnseln gaten SIDE decodefoot GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Bypass gate, high in test mode only
* testn falls with EN, and its inverter lifts the bypass gate to VCC. Without VDDL the bypass stays on.
xploadt testn GND VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntest testn EN GND GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpbypass bypass testn VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbypass bypass testn GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnfoot decodefoot EN GND GND sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends testbuf
