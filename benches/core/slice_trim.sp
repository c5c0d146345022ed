* Mixer slice, tail imbalance at trim codes 0 and 7

* Supplies and bias
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
iibc vcc ibc 20u
iibd vcc ibd 20u

* Quartets held with 0 and 180 on, so side A feeds OUTP and side B feeds OUTN
vl0 l0 0 {vdd-0.55}
vl180 l180 0 {vdd-0.55}
vl90 l90 0 {vdd-0.85}
vl270 l270 0 {vdd-0.85}

* RF inputs idle at the source resistance
rrfp rfp 0 50
rrfn rfn 0 50

* Code 0 up to 3 us, then code 7
vd2 d2 0 pwl(0 0 3u 0 3.01u {vddl})
vd1 d1 0 pwl(0 0 3u 0 3.01u {vddl})
vd0 d0 0 pwl(0 0 3u 0 3.01u {vddl})

xslice vcc 0 vddl ibc ibd rfp rfn l0 l90 l180 l270 d2 d1 d0 outp outn mixslice

* Start the operating point near its solution
* Without these the self-heating HBTs stop gmin and source stepping at ff_hot.
.nodeset v(outp)={vdd-0.45} v(outn)={vdd-0.45} v(xslice.ta)=0.8 v(xslice.tb)=0.8
.nodeset v(xslice.xcore.pref)={vdd-0.8} v(xslice.xdac.unitbias)={vdd-0.95}
.nodeset v(xslice.xcore.vbias)=1.05 v(xslice.xcore.ga)=1.05 v(xslice.xcore.gb)=1.05
.nodeset v(xslice.xcore.ea)=0.3 v(xslice.xcore.eb)=0.3 v(xslice.xcore.ca)=1.43 v(xslice.xcore.cb)=1.43

.option method=gear reltol=1e-4
.control
save vcc outp outn vvcc#branch
tran 10n 6u 0 10n

* Load drops give the two sides' Gm currents through equal loads
let dropa = v(vcc) - v(outp)
let dropb = v(vcc) - v(outn)
let imbalance = 100*(dropa - dropb)/(dropa + dropb)
meas tran imbalance_code0 find imbalance at=2.9u
meas tran imbalance_code7 find imbalance at=5.9u
meas tran icc find vvcc#branch at=2.9u
let reach0 = -imbalance_code0
let reach7 = imbalance_code7
let current_ma = -1e3*icc
echo "trim_reach_pct = $&reach0"
echo "trim_reach_pct = $&reach7"
echo "imbalance_code0_pct = $&imbalance_code0"
echo "imbalance_code7_pct = $&imbalance_code7"
echo "supply_ma = $&current_ma"
.endc
.end
