* Whole mixer at its pins: gain, IIP3, I/Q phase and supply current

.include "$ROOT/cells/hmix_top.sp"

* Stimulus levels
.param lo_dbm=-6 rf_dbm=-30 flo=1.22g frf1=2.441g frf2=2.442g
.param lo_emf={sqrt(8*100*1m*pow(10, lo_dbm/10))}
.param rf_emf={sqrt(8*100*1m*pow(10, rf_dbm/10))}

* Supplies and reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 20u

* LO from a 100 ohm differential source
vlop lo_sp 0 dc 0 sin(0 {lo_emf/2} {flo})
vlon lo_sn 0 dc 0 sin(0 {-lo_emf/2} {flo})
rlop lo_sp lop 50
rlon lo_sn lon 50

* Two RF tones from a 100 ohm differential source
vrfp1 rf_sp rf_mp dc 0 sin(0 {rf_emf/2} {frf1})
vrfp2 rf_mp 0 dc 0 sin(0 {rf_emf/2} {frf2})
vrfn1 rf_sn rf_mn dc 0 sin(0 {-rf_emf/2} {frf1})
vrfn2 rf_mn 0 dc 0 sin(0 {-rf_emf/2} {frf2})
rrfp rf_sp rfp 50
rrfn rf_sn rfn 50

* Code pins at code 4 in normal mode
vci2 ci2_s 0 {vddl}
vci1 ci1_s 0 0
vci0 ci0_s 0 0
vcq2 cq2_s 0 {vddl}
vcq1 cq1_s 0 0
vcq0 cq0_s 0 0
vtest test_s 0 0
vstrobe strobe_s 0 0
vlatch latch_s 0 0
vside side_s 0 0
rci2 ci2_s ci2 1k
rci1 ci1_s ci1 1k
rci0 ci0_s ci0 1k
rcq2 cq2_s cq2 1k
rcq1 cq1_s cq1 1k
rcq0 cq0_s cq0 1k
rtest test_s test 1k
rstrobe strobe_s strobe 1k
rlatch latch_s latch 1k
rside side_s side 1k

* The IP
xdut vcc vddl 0 iref lop lon rfp rfn bbip bbin bbqp bbqn ci2 ci1 ci0 cq2 cq1 cq0
+ test strobe latch side tc2 tc1 tc0 atest hmix_top

* Baseband loads, tester loads
rloadi bbip bbin 10k
cloadi bbip bbin 2p
rloadq bbqp bbqn 10k
cloadq bbqp bbqn 2p
ctc2 tc2 0 200f
ctc1 tc1 0 200f
ctc0 tc0 0 200f
ratest atest 0 1meg
catest atest 0 10p

.tran 20p 1.05u 0 20p
.control
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfp) v(rfn) i(vcc) i(vddl)
run
meas tran icc_avg avg i(vcc) from=0.05u to=1.05u
meas tran iddl_avg avg i(vddl) from=0.05u to=1.05u
let icc_ma = -(icc_avg + iddl_avg) * 1000
print icc_ma
set wr_singlescale
set wr_vecnames
option numdgt=10
let out_i = v(bbip) - v(bbin)
let out_q = v(bbqp) - v(bbqn)
let rf_in = v(rfp) - v(rfn)
wrdata top.dat out_i out_q rf_in
.endc
