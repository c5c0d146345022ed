* The cells of bench iip2 (a small case in the same form)
* mixslice, extracted by Magic
.subckt mixslice VCC GND VDDL IBCORE IBDAC RFP RFN L0 L90 L180 L270 D2 D1 D0 OUTP OUTN
X0 emitter_ GND GND rppd l=7.78u w=2.5u b=0
X1 xcore_ea ta emitter_ GND npn13g2 nx=5
.ends
.subckt lophase VCC GND IB LOP LON P1P P1N P2P P2N P3P P3N P4P P4N
.ends
.subckt limiter VCC GND IB INP INN OUTP OUTN multiplier_length=27.1u
.ends
.subckt testbuf VCC GND VDDL IB BBIP BBIN BBQP BBQN EN SELQ SIDE ATEST
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
