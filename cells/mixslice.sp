* Mixer slice, one core and its trim DAC

.include "mixcore.sp"
.include "trimdac.sp"

.subckt mixslice VCC GND VDDL IBCORE IBDAC RFP RFN L0 L90 L180 L270 D2 D1 D0 OUTP OUTN
xcore VCC GND IBCORE RFP RFN L0 L90 L180 L270 TA TB OUTP OUTN mixcore
xdac VCC GND VDDL IBDAC D2 D1 D0 TA TB trimdac
.ends mixslice
