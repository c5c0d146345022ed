# Limiter common-mode reference over 1.5 V VCE

The first cut of the limiter made its common-mode reference node (VR) with a single VBE multiplier from VR to ground, set to 1.7 VBE. At the typical corner the multiplier's collector-emitter voltage was already 1.37 V (run `build/work/core/core_tt_r1`), and since VBE rises about 0.07 V from 27 C to -40 C at the slow corner, 1.7 VBE reaches about 1.5 V cold, which breaks the 1.5 V VCE rule.

A diode-connected npn13G2 now sits in the multiplier's collector. The multiplier loop still sets VR at 1.7 VBE, but the multiplier device sees only 0.7 VBE (0.57 V at typical) and the diode one VBE (0.80 V).
