* DSB noise figure estimate with the LO frozen at a switching state

* Supplies and bias currents
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibcore vcc ib_core 20u
ibdac vcc ib_dac 20u
iblim vcc ib_lim 20u

* Limiter at rest, for the quartet bases' common mode
vbridge bridge 0 {vdd-0.3}
rbrp bridge lin_p 1.5k
rbrn bridge lin_n 1.5k
xlim vcc 0 ib_lim lin_p lin_n lcm_p lcm_n limiter

* LO frozen where the 0 degree phase is highest
* Controlled sources hold the four bases at the limiter's common mode plus a quarter-period
* sample of a 0.25 V sine, through the limiter's output resistance.
el0 l0_s 0 vol='(v(lcm_p)+v(lcm_n))/2 + 0.25'
el90 l90_s 0 vol='(v(lcm_p)+v(lcm_n))/2'
el180 l180_s 0 vol='(v(lcm_p)+v(lcm_n))/2 - 0.25'
el270 l270_s 0 vol='(v(lcm_p)+v(lcm_n))/2'
rl0 l0_s l0 420
rl90 l90_s l90 420
rl180 l180_s l180 420
rl270 l270_s l270 420

* RF from a 100 ohm differential source
vrf rf_s 0 dc 0 ac 1
rrfp rf_s rfp 50
rrfn rfn 0 50

* Core with its trim DAC at code 4
vd2 d2 0 {vddl}
vd1 d1 0 0
vd0 d0 0 0
xslice vcc 0 vddl ib_core ib_dac rfp rfn l0 l90 l180 l270 d2 d1 d0 outp outn mixslice

* Resistive part of the baseband load only, because the estimate is taken at RF
rload outp outn 10k

* The noise analysis refuses KLU, which the sign-off options select for every transient
.option sparse

.noise v(outp,outn) vrf lin 1 2.44g 2.44g
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
