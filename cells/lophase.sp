* LO phase network
.subckt lophase VCC GND IB LOP LON P1P P1N P2P P2N P3P P3N P4P P4N

* LO termination, 2 x 50 ohm with the centre tap at GND
xrtermp LOP GND GND rppd w=10u l=1.675u b=0
xrtermn LON GND GND rppd w=10u l=1.675u b=0

* Bias reference
xnref IB IB GND GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Bias string, VCC - 0.1 V for the bases and VCC - 0.3 V for the bridges
xrtop1 VCC top1 GND rppd w=1u l=7.51u b=0
xrtop2 top1 basebias GND rppd w=1u l=7.51u b=0
xrmid1 basebias mid1 GND rppd w=1u l=9.455u b=0
xrmid2 mid1 mid2 GND rppd w=1u l=9.455u b=0
xrmid3 mid2 mid3 GND rppd w=1u l=9.455u b=0
xrmid4 mid3 bridgebias GND rppd w=1u l=9.455u b=0
xnbias bridgebias IB GND GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbase basebias VCC cap_cmim w=26u l=26u
xcbridge bridgebias VCC cap_cmim w=26u l=26u

* Base coupling and bias
xcinp basep LOP cap_cmim w=18.205u l=18.205u
xcinn basen LON cap_cmim w=18.205u l=18.205u
xrbasep basebias basep GND rppd w=1u l=19.185u b=0
xrbasen basebias basen GND rppd w=1u l=19.185u b=0

* Emitter followers, 0.75 mA a side from 37.5 times the reference
xqbufp VCC basep emitp GND npn13G2 Nx=2
xqbufn VCC basen emitn GND npn13G2 Nx=2
xnsinkp emitp IB GND GND sg13_hv_nmos w=75u l=1u ng=30 as=15p ad=14.25p ps=92u pd=86.4u
xnsinkn emitn IB GND GND sg13_hv_nmos w=75u l=1u ng=30 as=15p ad=14.25p ps=92u pd=86.4u

* Bridge coupling and bias
xccouplep1 bridgep emitp cap_cmim w=18.205u l=18.205u
xccouplep2 bridgep emitp cap_cmim w=18.205u l=18.205u
xccouplep3 bridgep emitp cap_cmim w=18.205u l=18.205u
xccouplep4 bridgep emitp cap_cmim w=18.205u l=18.205u
xccouplen1 bridgen emitn cap_cmim w=18.205u l=18.205u
xccouplen2 bridgen emitn cap_cmim w=18.205u l=18.205u
xccouplen3 bridgen emitn cap_cmim w=18.205u l=18.205u
xccouplen4 bridgen emitn cap_cmim w=18.205u l=18.205u
xrbridgep1 bridgebias bbp GND rppd w=1u l=38.64u b=0
xrbridgep2 bbp bridgep GND rppd w=1u l=38.64u b=0
xrbridgen1 bridgebias bbn GND rppd w=1u l=38.64u b=0
xrbridgen2 bbn bridgen GND rppd w=1u l=38.64u b=0

* Bridge 1, 11.25 degrees
* R is set per bridge so that the limiter input and 4 fF of wire (about 6 fF) cost every bridge
* nearly the same amplitude, the buffer peak stays under half its bias and R2 and R3 stay 25% apart.
* Each C is tuned with that load on. Its sides go down to the 1.14 um minimum of cap_cmim,
* because four segments of the 7 um cap_rfcmim minimum would give at least 300 fF.
xr1p1 bridgep b1p1 GND rppd w=1u l=1.755u b=0
xr1p2 b1p1 b1p2 GND rppd w=1u l=1.755u b=0
xr1p3 b1p2 b1p3 GND rppd w=1u l=1.755u b=0
xr1p4 b1p3 P1P GND rppd w=1u l=1.755u b=0
xr1n1 bridgen b1n1 GND rppd w=1u l=1.755u b=0
xr1n2 b1n1 b1n2 GND rppd w=1u l=1.755u b=0
xr1n3 b1n2 b1n3 GND rppd w=1u l=1.755u b=0
xr1n4 b1n3 P1N GND rppd w=1u l=1.755u b=0
xc1p1 P1N bridgep cap_cmim w=1.175u l=1.175u
xc1p2 P1N bridgep cap_cmim w=1.175u l=1.175u
xc1p3 P1N bridgep cap_cmim w=1.175u l=1.175u
xc1p4 P1N bridgep cap_cmim w=1.175u l=1.175u
xc1n1 P1P bridgen cap_cmim w=1.175u l=1.175u
xc1n2 P1P bridgen cap_cmim w=1.175u l=1.175u
xc1n3 P1P bridgen cap_cmim w=1.175u l=1.175u
xc1n4 P1P bridgen cap_cmim w=1.175u l=1.175u

* Bridge 2, 33.75 degrees
xr2p1 bridgep b2p1 GND rppd w=1u l=2.935u b=0
xr2p2 b2p1 b2p2 GND rppd w=1u l=2.935u b=0
xr2p3 b2p2 b2p3 GND rppd w=1u l=2.935u b=0
xr2p4 b2p3 P2P GND rppd w=1u l=2.935u b=0
xr2n1 bridgen b2n1 GND rppd w=1u l=2.935u b=0
xr2n2 b2n1 b2n2 GND rppd w=1u l=2.935u b=0
xr2n3 b2n2 b2n3 GND rppd w=1u l=2.935u b=0
xr2n4 b2n3 P2N GND rppd w=1u l=2.935u b=0
xc2p1 P2N bridgep cap_cmim w=1.81u l=1.995u
xc2p2 P2N bridgep cap_cmim w=1.81u l=1.995u
xc2p3 P2N bridgep cap_cmim w=1.81u l=1.995u
xc2p4 P2N bridgep cap_cmim w=1.81u l=1.995u
xc2n1 P2P bridgen cap_cmim w=1.81u l=1.995u
xc2n2 P2P bridgen cap_cmim w=1.81u l=1.995u
xc2n3 P2P bridgen cap_cmim w=1.81u l=1.995u
xc2n4 P2P bridgen cap_cmim w=1.81u l=1.995u

* Bridge 3, 56.25 degrees
* C3 and C4 lag P3 and P4 by 2 degrees more than the 45 degree steps at the limiter inputs, which holds the
* I/Q phase near 90 degrees over the passives' corners with the delay that the slice's heavier L0/L180 lines
* give limiters 1 and 4 at the quartet bases.
xr3p1 bridgep b3p1 GND rppd w=1u l=3.74u b=0
xr3p2 b3p1 b3p2 GND rppd w=1u l=3.74u b=0
xr3p3 b3p2 b3p3 GND rppd w=1u l=3.74u b=0
xr3p4 b3p3 P3P GND rppd w=1u l=3.74u b=0
xr3n1 bridgen b3n1 GND rppd w=1u l=3.74u b=0
xr3n2 b3n1 b3n2 GND rppd w=1u l=3.74u b=0
xr3n3 b3n2 b3n3 GND rppd w=1u l=3.74u b=0
xr3n4 b3n3 P3N GND rppd w=1u l=3.74u b=0
xc3p1 P3N bridgep cap_cmim w=2.655u l=2.74u
xc3p2 P3N bridgep cap_cmim w=2.655u l=2.74u
xc3p3 P3N bridgep cap_cmim w=2.655u l=2.74u
xc3p4 P3N bridgep cap_cmim w=2.655u l=2.74u
xc3n1 P3P bridgen cap_cmim w=2.655u l=2.74u
xc3n2 P3P bridgen cap_cmim w=2.655u l=2.74u
xc3n3 P3P bridgen cap_cmim w=2.655u l=2.74u
xc3n4 P3P bridgen cap_cmim w=2.655u l=2.74u

* Bridge 4, 78.75 degrees
xr4p1 bridgep b4p1 GND rppd w=1u l=9.41u b=0
xr4p2 b4p1 b4p2 GND rppd w=1u l=9.41u b=0
xr4p3 b4p2 b4p3 GND rppd w=1u l=9.41u b=0
xr4p4 b4p3 P4P GND rppd w=1u l=9.41u b=0
xr4n1 bridgen b4n1 GND rppd w=1u l=9.41u b=0
xr4n2 b4n1 b4n2 GND rppd w=1u l=9.41u b=0
xr4n3 b4n2 b4n3 GND rppd w=1u l=9.41u b=0
xr4n4 b4n3 P4N GND rppd w=1u l=9.41u b=0
xc4p1 P4N bridgep cap_cmim w=3.2u l=3.395u
xc4p2 P4N bridgep cap_cmim w=3.2u l=3.395u
xc4p3 P4N bridgep cap_cmim w=3.2u l=3.395u
xc4p4 P4N bridgep cap_cmim w=3.2u l=3.395u
xc4n1 P4P bridgen cap_cmim w=3.2u l=3.395u
xc4n2 P4P bridgen cap_cmim w=3.2u l=3.395u
xc4n3 P4P bridgen cap_cmim w=3.2u l=3.395u
xc4n4 P4P bridgen cap_cmim w=3.2u l=3.395u
.ends lophase
