* LO limiter

.subckt limiter VCC GND IB INP INN OUTP OUTN multiplier_length=27.1u

* Bias reference from IB
xmref IB IB GND GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Input followers
* One Nx=1 device each keeps the bridge load near 5 fF.
xqfp VCC INP FP GND npn13G2 Nx=1
xqfn VCC INN FN GND npn13G2 Nx=1
xmfp FP IB GND GND sg13_hv_nmos w=50u l=1u ng=5 as=17p ad=17p ps=100.7u pd=100.7u
xmfn FN IB GND GND sg13_hv_nmos w=50u l=1u ng=5 as=17p ad=17p ps=100.7u pd=100.7u

* Coupling to the pair
* The pair bases sit about 0.15 V under LO_CM, too high for a DC path from the followers.
xcp FP BP cap_cmim w=14u l=14u
xcn FN BN cap_cmim w=14u l=14u

* Limiting pair, 2 instances a side, split tails
xqp1 OUTN BP EP GND npn13G2 Nx=1
xqp2 OUTN BP EP GND npn13G2 Nx=1
xqn1 OUTP BN EN GND npn13G2 Nx=1
xqn2 OUTP BN EN GND npn13G2 Nx=1
xmtp EP IB GND GND sg13_hv_nmos w=150u l=1u ng=15 as=51p ad=51p ps=300.7u pd=300.7u
xmtn EN IB GND GND sg13_hv_nmos w=150u l=1u ng=15 as=51p ad=51p ps=300.7u pd=300.7u

* Degeneration, 300 ohm in two segments
* It keeps the pair out of hard limiting, so the 45 degree crossings stay sloped.
xre1 EP EN GND rppd w=1u l=2.19u b=0
xre2 EP EN GND rppd w=1u l=2.19u b=0

* Loads, split between VCC and the common-mode reference
* The 1.39k and 2.08k halves give 833 ohm for the signal and move LO_CM by 0.6 of any VCC step.
xrap VCC OUTP GND rppd w=1u l=5.24u b=0
xran VCC OUTN GND rppd w=1u l=5.24u b=0
xrbp OUTP VR GND rppd w=1u l=7.92u b=0
xrbn OUTN VR GND rppd w=1u l=7.92u b=0

* Common-mode reference, 1.7 VBE at the default multiplier_length
* The multiplier takes only the current that the lower load halves pass, so it needs no bias of its own.
* The diode in its collector keeps the multiplier's VCE near 0.7 VBE, since 1.7 VBE reaches 1.5 V cold.
* The top level sets multiplier_length apart on the 0/180 and 90/270 limiters to give the quartets their switching offset.
xqvd VR VR VRC GND npn13G2 Nx=2
xqvr VRC VRB GND GND npn13G2 Nx=2
xrv1 VR VRB GND rppd w=0.5u l={multiplier_length} b=0
xrv2 VRB GND GND rppd w=0.5u l=38.8u b=0
xcvr VR GND cap_cmim w=20u l=20u

* Pair base bias, 0.15 V under the output common mode
xrsp OUTP SENSE GND rppd w=0.5u l=38.8u b=0
xrsn OUTN SENSE GND rppd w=0.5u l=38.8u b=0
xrd SENSE VB GND rppd w=0.5u l=9.6u b=0
xmsense VB IB GND GND sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcvb VB GND cap_cmim w=15u l=15u
xrgp VB BP GND rppd w=0.5u l=38.8u b=0
xrgn VB BN GND rppd w=0.5u l=38.8u b=0

.ends limiter
