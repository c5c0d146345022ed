* IM2 trim DAC
.subckt trimdac VCC GND VDDL IB D2 D1 D0 TA TB

* Bias reference
xnref IB IB GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Unit reference, 10 units of 2 uA
xnunit unitbias IB GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpunit unitbias unitbias VCC VCC sg13_hv_pmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* Current cells, 4, 2 and 1 units
* L = 4u on the unit devices keeps the unit near 2.0 uA at every corner despite the VSD step from the reference.
xpcell2 cell2 unitbias VCC VCC sg13_hv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpcell1 cell1 unitbias VCC VCC sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpcell0 cell0 unitbias VCC VCC sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Steering switches
xpsa2 TA gatea2 cell2 VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsb2 TB gateb2 cell2 VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsa1 TA gatea1 cell1 VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsb1 TB gateb1 cell1 VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsa0 TA gatea0 cell0 VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsb0 TB gateb0 cell0 VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Level shifters
* Each one is a four-unit pmos pull-up from the unit bias against an nmos pull-down from the code pin, then one VCC
* inverter for the other switch. One unit took about 60 ns to charge the drawn shifted net (34 to 54 fF), and its
* swing kept the core's bias moving for as long, so each pull-up has four.
* Without VDDL every pull-down is off and every shifted node rises to VCC.
* D2 enters at the source of an nmos gated by VDDL, so its shifted node follows D2 and the DAC comes up at code 4.
xpload2 gateb2 unitbias VCC VCC sg13_hv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnin2 gateb2 VDDL D2 GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv2 gatea2 gateb2 VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xninv2 gatea2 gateb2 GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpload1 gatea1 unitbias VCC VCC sg13_hv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnin1 gatea1 D1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv1 gateb1 gatea1 VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xninv1 gateb1 gatea1 GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpload0 gatea0 unitbias VCC VCC sg13_hv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnin0 gatea0 D0 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv0 gateb0 gatea0 VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xninv0 gateb0 gatea0 GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends trimdac
