# Level shifter default without VDDL

With VCC up and VDDL at 0 V, both pull-downs of a cross-coupled level shifter are off and the latch keeps whatever state the power-up left. A weak pull-down on one side cannot set a default, because in normal operation it fights the latch PMOS that must hold that side high. A VDDL detector that forces the latches would work, but it draws static current while VDDL is present, which the test buffer cannot afford when it is off.

The shifters in `trimdac` and `testbuf` therefore do not latch. The input NMOS, gated by the VDDL-domain bit, switches a 4 uA leg mirrored from IB. A PMOS mirror copies the leg current onto the output node, which a 1 uA sink pulls to GND when the leg is off. Two VCC-domain inverters square the output. Without VDDL every leg is off and every output falls low whatever its start. In `trimdac`, bit 2 shifts the complement of D2, made by an sg13_hv inverter on VDDL, so the DAC comes up at code 4. A shifter is sized to draw about 5 uA while its input is high and draws nothing while it is low.

`benches/blocks/trimdac_dc.sp` starts two DACs without VDDL, with all shifter outputs and switch gates set high in one and low in the other (`.ic`). Both reach code 4.00 at tt, ss_cold, ff_hot and the 2.3 V, 85 C and 2.7 V, -40 C crossings.
