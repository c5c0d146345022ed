* The cells of bench iip2, schematic slices (a small case in the same form)
.subckt mixcore VCC GND IB RFP RFN L0 L90 L180 L270 TA TB OUTP OUTN
.ends
.subckt mixslice VCC GND VDDL IBCORE IBDAC RFP RFN L0 L90 L180 L270 D2 D1 D0 OUTP OUTN
xcore VCC GND IBCORE RFP RFN L0 L90 L180 L270 ta tb OUTP OUTN mixcore
.ends
.subckt lophase VCC GND IB LOP LON P1P P1N P2P P2N P3P P3N P4P P4N
.ends
.subckt limiter VCC GND IB INP INN OUTP OUTN multiplier_length=27.1u
.ends
.subckt testbuf VCC GND VDDL IB BBIP BBIN BBQP BBQN EN SELQ SIDE ATEST
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
