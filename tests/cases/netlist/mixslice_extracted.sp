* mixslice, extracted by Magic (a small case in the same form)
.subckt mixslice VCC GND VDDL IBCORE IBDAC RFP RFN L0 L90 L180 L270 D2 D1 D0 OUTP OUTN
X0 emitter_ GND GND rppd l=7.78u w=2.5u b=0
X1 xcore_ea ta emitter_ GND npn13g2 nx=5
X2 xcore_ca xcore_ga xcore_ea GND npn13g2 nx=1
X3 xcore_cb xcore_gb xcore_eb GND npn13g2 nx=1
X4 OUTP L0 xcore_ca GND npn13g2 nx=2
X5 OUTN L90
+ xcore_ca GND npn13g2 nx=2
X6 GND GND GND GND npn13g2 nx=5
X7 VCC xcore_pref ta VCC sg13_hv_pmos ad=1.02p pd=5.7u as=1.02p ps=5.7u w=5.375u l=1u pre_layout=0
X8 VCC OUTP GND rppd l=4.96u w=2u b=0
X9 RFN xcore_gb cap_cmim l=26u w=26u
C0 OUTP OUTN 1.2e-16
C1 xcore_ca GND 3.4e-15
Rfloat0 net_0_5_67 0 1e15
.ends mixslice
