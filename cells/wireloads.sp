* Estimated wire loads of the top level

.subckt wireloads GND RFP RFN p1p p1n p2p p2n p3p p3n p4p p4n l1p l1n l2p l2n l3p l3n l4p l4n
+ BBIP BBIN BBQP BBQN

* RF pins to both cores, about 150 um of Metal3 each
crfp RFP GND 25f
crfn RFN GND 25f

* Bridge outputs to the limiter inputs, short
cp1p p1p GND 4f
cp1n p1n GND 4f
cp2p p2p GND 4f
cp2n p2n GND 4f
cp3p p3p GND 4f
cp3n p3n GND 4f
cp4p p4p GND 4f
cp4n p4n GND 4f

* Limiter outputs to the slice, about 100 um each; the lines inside the slice are in its extraction
cl1p l1p GND 15f
cl1n l1n GND 15f
cl2p l2p GND 15f
cl2n l2n GND 15f
cl3p l3p GND 15f
cl3n l3n GND 15f
cl4p l4p GND 15f
cl4n l4n GND 15f

* Baseband outputs to the pads and the test buffer
cbbip BBIP GND 30f
cbbin BBIN GND 30f
cbbqp BBQP GND 30f
cbbqn BBQN GND 30f

.ends wireloads
