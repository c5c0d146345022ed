# Level shifter default without VDDL

With VCC up and VDDL at 0 V, both pull-downs of a cross-coupled level shifter are off and the latch keeps whatever state the power-up left. A weak pull-down on one side cannot set a default, because in normal operation it fights the latch PMOS that must hold that side high. A VDDL detector that forces the latches would work, but it draws static current while VDDL is present, which the test buffer cannot afford when it is off.

The shifters in `trimdac` and `testbuf` therefore do not latch. In `trimdac` each bit has one shifted node, pulled up by a four-unit PMOS (8 uA, gate on the unit bias) and pulled down by an NMOS that the code pin turns on. One VCC inverter makes the other polarity, and the two nodes drive the bit's steering pair directly.

| Bit | Pull-down NMOS | Shifted node | Drives | Default without VDDL |
|---|---|---|---|---|
| D2 | gate VDDL, source D2 | follows D2 | TB switch, inverter to TA switch | TA, 4 units |
| D1 | gate D1, source GND | complement of D1 | TA switch, inverter to TB switch | TB |
| D0 | gate D0, source GND | complement of D0 | TA switch, inverter to TB switch | TB |

Without VDDL every pull-down is off and every shifted node rises to VCC, so the DAC sits at code 4 whatever its start. The D2 pull-down conducts only while VDDL is up and D2 is low, and it then sinks the 8 uA pull-up current into the D2 driver. A shifter draws four units while its pull-down conducts, so a DAC draws 0 to 24 uA in its shifters depending on the code, and nothing at code 4. The pull-ups had one unit at first, which charged the drawn shifted nets too slowly (see the note "The IM2 shift on the extracted slices had not settled").

## Bench

`benches/blocks/trimdac_dc.sp` starts two DACs without VDDL, one with every switch gate set to code 3 and one to code 4 (`.ic`). Both reach code 4.00 at tt, ss_cold, ff_hot and the 2.3 V, 85 C and 2.7 V, -40 C crossings. With the four-unit pull-ups the bench was rerun at tt, ss_cold and ff_hot, and both DACs again reach code 4.00, with every step within 2% of the unit.

The bench runs its transient without `uic`. With `uic`, ngspice did not start these nodes at their `.ic` values (a gate set to 0 V started at 1.27 V and one set to 2.5 V at 3.75 V), so the start states were not the ones intended. Without `uic` the `.ic` values clamp the operating point, and the transient starts exactly from them.

## Design notes

The first cut of this shifter used 1 uA pull-ups. In the whole-IP run the sequencer raises D2 just after the start, and the slow rise of the bit-2 node held its VCC inverter in conduction for about 10 ns, adding 54 uA to the supply current averaged from 5 to 10 ns. One-unit pull-ups halve the rise time and bring that to 10 uA. Once the nodes have settled the inverters draw nothing.
