* Two-level netlist with HBTs at both levels
.subckt pair VCC GND INP INN OUTP OUTN
xq1 OUTP INP tail GND npn13G2 Nx=2
xq2 OUTN INN tail GND npn13G2 Nx=2
xsink tail bias GND GND sg13_hv_nmos w=10u l=1u
.ends pair
.subckt top VCC GND A B Y Z
xa VCC GND A B mid1 mid2 pair
xb VCC GND mid1 mid2 Y Z pair
xf VCC Y Z GND npn13G2 Nx=1
.ends top
