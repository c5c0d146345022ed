# Bridge capacitors below 7 um

The bridge capacitors of `lophase` are 9 to 61 fF, each built from four parallel cap_cmim segments of 2.3 to 15 fF. The sides range from 1.175 um to 3.225 um. Four segments at the 7 um minimum of cap_rfcmim would give at least 300 fF, which would set the 11.25 degree bridge near 90 ohm and its input current near 4 mA peak at -3 dBm. The kit's cap_cmim cell accepts sides down to 1.14 um, so that cell is used at small sizes.

Segments in series would reach small values with larger plates, but they leave nodes with no DC path, which ngspice cannot solve at the operating point. They are therefore not used.

Note that cap_cmim has no bottom-plate parasitic in the model and its edge term adds about 8% at these sizes. The wiring of such small plates is comparable with the capacitance itself, so you must retune the bridges on the extracted layout.
