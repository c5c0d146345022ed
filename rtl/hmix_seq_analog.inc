* Sequencer for the analog decks

* The kit's sg13g2_stdcell.spice must be included once ahead of this file.
.subckt hmix_logic VDDL GND TEST STROBE LATCH CI2 CI1 CI0 CQ2 CQ1 CQ0
+ OCI2 OCI1 OCI0 OCQ2 OCQ1 OCQ0 TC2 TC1 TC0 TBEN SELQ

* Sample the pins at half the rail
* Equal thresholds avoid an unknown state on a slow edge, which Icarus would see as
* an extra posedge of STROBE.
aload [TEST STROBE LATCH CI2 CI1 CI0 CQ2 CQ1 CQ0]
+ [dtest dstrobe dlatch dci2 dci1 dci0 dcq2 dcq1 dcq0] pin_sense
.model pin_sense adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=50p fall_delay=50p

* Run the sequencer in Icarus
* The image is built by make rtl; $ROOT is the project's root, which the runners fill in.
.model hmix_seq_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/hmix_seq.vvp"]
aseq [dtest dstrobe dlatch dci2 dci1 dci0 dcq2 dcq1 dcq0]
+ [dci2x dci1x dci0x dcq2x dcq1x dcq0x dtc2 dtc1 dtc0 dtben dselq] hmix_seq_vvp

* Add the pins back to the codes
* The sequencer sends each code bit as its difference from the pin, because d_cosim outputs stay at zero
* through the operating point. The code lines then hold the pin code from t = 0 in normal mode.
axci2 [dci2x dci2] dci2o code_add
axci1 [dci1x dci1] dci1o code_add
axci0 [dci0x dci0] dci0o code_add
axcq2 [dcq2x dcq2] dcq2o code_add
axcq1 [dcq1x dcq1] dcq1o code_add
axcq0 [dcq0x dcq0] dcq0o code_add
.model code_add d_xor rise_delay=10p fall_delay=10p

* Drive the kit buffers
adrive [dci2o dci1o dci0o dcq2o dcq1o dcq0o dtc2 dtc1 dtc0 dtben dselq]
+ [ici2 ici1 ici0 icq2 icq1 icq0 itc2 itc1 itc0 itben iselq] cell_drive
.model cell_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=100p t_fall=100p

xbci2 OCI2 ici2 VDDL GND sg13g2_buf_1
xbci1 OCI1 ici1 VDDL GND sg13g2_buf_1
xbci0 OCI0 ici0 VDDL GND sg13g2_buf_1
xbcq2 OCQ2 icq2 VDDL GND sg13g2_buf_1
xbcq1 OCQ1 icq1 VDDL GND sg13g2_buf_1
xbcq0 OCQ0 icq0 VDDL GND sg13g2_buf_1
xbtc2 TC2 itc2 VDDL GND sg13g2_buf_1
xbtc1 TC1 itc1 VDDL GND sg13g2_buf_1
xbtc0 TC0 itc0 VDDL GND sg13g2_buf_1
xbtben TBEN itben VDDL GND sg13g2_buf_1
xbselq SELQ iselq VDDL GND sg13g2_buf_1
.ends hmix_logic
