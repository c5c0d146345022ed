Sequencer in d_cosim through kit buffers, known answers

* Sequencer built by make -C rtl
.include $ROOT/rtl/hmix_seq_analog.inc

* Supply
vvddl vddl 0 {vddl}

* Test and latch
vtest test 0 pwl(0 0 40n 0 40.1n {vddl} 500n {vddl} 500.1n 0 540n 0 540.1n {vddl})
vlatch latch 0 pwl(0 0 275n 0 275.1n {vddl} 285n {vddl} 285.1n 0 415n 0 415.1n {vddl}
+ 425n {vddl} 425.1n 0 455n 0 455.1n {vddl} 465n {vddl} 465.1n 0)

* Strobe at 60 to 460 ns, then once with test low and once after the second reset
vstrobe strobe mid pulse(0 {vddl} 59.95n 100p 100p 7.9n 20n 21)
vstrobe2 mid 0 pulse(0 {vddl} 519.95n 100p 100p 7.9n 40n 2)

* Code pins: I 100 then 001 then 101, Q 011 then 110 then 010
vci2 ci2 0 pwl(0 {vddl} 25n {vddl} 25.1n 0 470n 0 470.1n {vddl})
vci1 ci1 0 0
vci0 ci0 0 pwl(0 0 25n 0 25.1n {vddl})
vcq2 cq2 0 pwl(0 0 25n 0 25.1n {vddl} 470n {vddl} 470.1n 0)
vcq1 cq1 0 {vddl}
vcq0 cq0 0 pwl(0 {vddl} 25n {vddl} 25.1n 0)

* Sequencer and loads
xlogic vddl 0 test strobe latch ci2 ci1 ci0 cq2 cq1 cq0
+ oci2 oci1 oci0 ocq2 ocq1 ocq0 tc2 tc1 tc0 tben selq hmix_logic
cloadi2 oci2 0 10f
cloadi1 oci1 0 10f
cloadi0 oci0 0 10f
cloadq2 ocq2 0 10f
cloadq1 ocq1 0 10f
cloadq0 ocq0 0 10f
cloadt2 tc2 0 10f
cloadt1 tc1 0 10f
cloadt0 tc0 0 10f
cloadtb tben 0 10f
cloadsq selq 0 10f

.control
tran 20p 580n
meas tran strobe_to_tc0 trig v(strobe) val=0.6 rise=1 targ v(tc0) val=0.6 td=55n rise=1
meas tran tc0_high find v(tc0) at=70n
let delay = strobe_to_tc0 * 1e12
set strobe_to_tc0_ps = $&delay
linearize v(oci2) v(oci1) v(oci0) v(ocq2) v(ocq1) v(ocq0) v(tc2) v(tc1) v(tc0) v(tben) v(selq)

* Check points and the codes each group must show there
compose at values 15n 35n 50n 70n 90n 110n 130n 150n 170n 190n 210n 230n 250n 270n
+ 290n 310n 330n 350n 370n 390n 410n 430n 450n 480n 510n 530n 550n 570n
compose want_codei values 4 1 0 1 2 3 4 5 6 7 0 1 2 3 3 3 3 3 3 3 3 3 3 3 5 5 0 1
compose want_codeq values 3 6 6 6 6 6 6 6 6 6 6 6 6 6 0 1 2 3 4 5 6 6 6 6 2 2 2 2
compose want_tcode values 4 1 0 1 2 3 4 5 6 7 0 1 2 3 0 1 2 3 4 5 6 6 6 6 5 5 0 1
compose want_tben values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1
compose want_selq values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0

* Read the buffer outputs as bits
let half = 0.6
let bit_codei2 = v(oci2) gt half
let bit_codei1 = v(oci1) gt half
let bit_codei0 = v(oci0) gt half
let bit_codeq2 = v(ocq2) gt half
let bit_codeq1 = v(ocq1) gt half
let bit_codeq0 = v(ocq0) gt half
let bit_tcode2 = v(tc2) gt half
let bit_tcode1 = v(tc1) gt half
let bit_tcode0 = v(tc0) gt half
let bit_tben0 = v(tben) gt half
let bit_selq0 = v(selq) gt half

* Compare every bit at every check point
let seq_cosim_errors = 0
let point = 0
while point < length(at)
  let index = floor(at[point] / 20p + 0.5)
  let label = floor(at[point] * 1e9 + 0.5)
  foreach group codei codeq tcode
    let want = want_{$group}[point]
    let word = 0
    foreach bit 2 1 0
      let got = bit_{$group}{$bit}[index]
      let expected = floor(want / 2^$bit) - 2 * floor(want / 2^($bit + 1))
      let seq_cosim_errors = seq_cosim_errors + (got ne expected)
      let word = word + got * 2^$bit
    end
    echo "at{$&label}n_{$group} = $&word"
  end
  foreach group tben selq
    let got = bit_{$group}0[index]
    let seq_cosim_errors = seq_cosim_errors + (got ne want_{$group}[point])
    echo "at{$&label}n_{$group} = $&got"
  end
  let point = point + 1
end

echo "strobe_to_tc0_ps = $strobe_to_tc0_ps"
echo "seq_cosim_errors = $&seq_cosim_errors"
.endc
.end
