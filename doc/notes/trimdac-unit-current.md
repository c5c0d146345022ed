# Unit current of the trim DAC

The first cut used L = 2u for the PMOS unit devices and the NMOS mirror of IB. The unit came out at 2.06 uA at tt, 3% high, because the reference diode sits at about 0.9 V of VSD while the cells see 1.5 V or more with TA and TB at 0.8 V. Lengthening the PMOS units to L = 4u and the NMOS mirror to L = 2u brought the unit to within 2% at every corner.

| Corner | Unit (uA) | Smallest / largest step (units) | Code with VDDL at 0 V, both starts | IB pin (V) |
|---|---|---|---|---|
| tt | 2.022 | 1.010 / 1.011 | 4.00 / 4.00 | 1.05 |
| ss_cold | 2.003 | 1.000 / 1.002 | 4.00 / 4.00 | 1.11 |
| ff_hot | 2.038 | 1.018 / 1.019 | 4.00 / 4.00 | 0.99 |
| ss, 2.7 V, -40 C | 2.026 | 1.012 / 1.013 | 4.00 / 4.00 | 1.11 |
| ff, 2.3 V, 85 C | 2.020 | 1.009 / 1.010 | 4.00 / 4.00 | 0.99 |

The step is the change in the TA current from one code to the next, with TA and TB held at 0.8 V.

With TA and TB both at 0.5 V or both at VCC - 0.8 V the unit moves by under 0.3% at ss_cold and ff_hot, and the steps stay within 1.000 to 1.019 units.
