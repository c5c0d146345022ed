* Mixer core

.subckt mixcore VCC GND IB RFP RFN L0 L90 L180 L270 TA TB OUTP OUTN

* Bias reference from IB
xmib IB IB GND GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpref PREF IB GND GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xppref PREF PREF VCC VCC sg13_hv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Side references, 93 uA each
* The pmos width is trimmed 8% under the mirror ratio for its higher VDS.
* Each one plus its trim input sets one tail at 15 times its current (1.395 mA of own bias).
xppa TA PREF VCC VCC sg13_hv_pmos w=86u l=1u ng=18 as=29.2p ad=29.2p ps=172.7u pd=172.7u
xppb TB PREF VCC VCC sg13_hv_pmos w=86u l=1u ng=18 as=29.2p ad=29.2p ps=172.7u pd=172.7u
xqra TA TA SRA GND npn13G2 Nx=1
xrra SRA GND GND rppd w=1u l=3.73u b=0
xqrb TB TB SRB GND npn13G2 Nx=1
xrrb SRB GND GND rppd w=1u l=3.73u b=0

* Tail sinks, 5 instances of Nx=3 a side
xqta1 EA TA STA1 GND npn13G2 Nx=3
xrta1 STA1 GND GND rppd w=3u l=3.73u b=0
xqta2 EA TA STA2 GND npn13G2 Nx=3
xrta2 STA2 GND GND rppd w=3u l=3.73u b=0
xqta3 EA TA STA3 GND npn13G2 Nx=3
xrta3 STA3 GND GND rppd w=3u l=3.73u b=0
xqta4 EA TA STA4 GND npn13G2 Nx=3
xrta4 STA4 GND GND rppd w=3u l=3.73u b=0
xqta5 EA TA STA5 GND npn13G2 Nx=3
xrta5 STA5 GND GND rppd w=3u l=3.73u b=0
xqtb1 EB TB STB1 GND npn13G2 Nx=3
xrtb1 STB1 GND GND rppd w=3u l=3.73u b=0
xqtb2 EB TB STB2 GND npn13G2 Nx=3
xrtb2 STB2 GND GND rppd w=3u l=3.73u b=0
xqtb3 EB TB STB3 GND npn13G2 Nx=3
xrtb3 STB3 GND GND rppd w=3u l=3.73u b=0
xqtb4 EB TB STB4 GND npn13G2 Nx=3
xrtb4 STB4 GND GND rppd w=3u l=3.73u b=0
xqtb5 EB TB STB5 GND npn13G2 Nx=3
xrtb5 STB5 GND GND rppd w=3u l=3.73u b=0

* Gm base bias replica, one Gm instance on a tail-drop resistor
* The Gm emitters then sit near 0.33 V, which leaves the sinks about 0.23 V.
xppr VBIAS PREF VCC VCC sg13_hv_pmos w=86u l=1u ng=18 as=29.2p ad=29.2p ps=172.7u pd=172.7u
xqrep VBIAS VBIAS RT GND npn13G2 Nx=1
xrrep RT GND GND rppd w=1u l=14.95u b=0
xcbias VBIAS GND cap_cmim w=25u l=25u

* RF coupling and base feed
xcrfp RFP GA cap_cmim w=26u l=26u
xcrfn RFN GB cap_cmim w=26u l=26u
xrga VBIAS GA GND rppd w=1u l=19.2u b=0
xrgb VBIAS GB GND rppd w=1u l=19.2u b=0

* Gm pair, 8 instances a side
xqga1 CA GA EA GND npn13G2 Nx=1
xqga2 CA GA EA GND npn13G2 Nx=1
xqga3 CA GA EA GND npn13G2 Nx=1
xqga4 CA GA EA GND npn13G2 Nx=1
xqga5 CA GA EA GND npn13G2 Nx=1
xqga6 CA GA EA GND npn13G2 Nx=1
xqga7 CA GA EA GND npn13G2 Nx=1
xqga8 CA GA EA GND npn13G2 Nx=1
xqgb1 CB GB EB GND npn13G2 Nx=1
xqgb2 CB GB EB GND npn13G2 Nx=1
xqgb3 CB GB EB GND npn13G2 Nx=1
xqgb4 CB GB EB GND npn13G2 Nx=1
xqgb5 CB GB EB GND npn13G2 Nx=1
xqgb6 CB GB EB GND npn13G2 Nx=1
xqgb7 CB GB EB GND npn13G2 Nx=1
xqgb8 CB GB EB GND npn13G2 Nx=1

* Degeneration, 75 ohm in four segments
xre1 EA EB GND rppd w=2u l=2.18u b=0
xre2 EA EB GND rppd w=2u l=2.18u b=0
xre3 EA EB GND rppd w=2u l=2.18u b=0
xre4 EA EB GND rppd w=2u l=2.18u b=0

* Quartets, 4 instances of Nx=2 a position
* Side A puts 0/180 on OUTP and side B on OUTN, so the 2LO switching crosses the pair.
xqa0_1 OUTP L0 CA GND npn13G2 Nx=2
xqa0_2 OUTP L0 CA GND npn13G2 Nx=2
xqa0_3 OUTP L0 CA GND npn13G2 Nx=2
xqa0_4 OUTP L0 CA GND npn13G2 Nx=2
xqa90_1 OUTN L90 CA GND npn13G2 Nx=2
xqa90_2 OUTN L90 CA GND npn13G2 Nx=2
xqa90_3 OUTN L90 CA GND npn13G2 Nx=2
xqa90_4 OUTN L90 CA GND npn13G2 Nx=2
xqa180_1 OUTP L180 CA GND npn13G2 Nx=2
xqa180_2 OUTP L180 CA GND npn13G2 Nx=2
xqa180_3 OUTP L180 CA GND npn13G2 Nx=2
xqa180_4 OUTP L180 CA GND npn13G2 Nx=2
xqa270_1 OUTN L270 CA GND npn13G2 Nx=2
xqa270_2 OUTN L270 CA GND npn13G2 Nx=2
xqa270_3 OUTN L270 CA GND npn13G2 Nx=2
xqa270_4 OUTN L270 CA GND npn13G2 Nx=2
xqb0_1 OUTN L0 CB GND npn13G2 Nx=2
xqb0_2 OUTN L0 CB GND npn13G2 Nx=2
xqb0_3 OUTN L0 CB GND npn13G2 Nx=2
xqb0_4 OUTN L0 CB GND npn13G2 Nx=2
xqb90_1 OUTP L90 CB GND npn13G2 Nx=2
xqb90_2 OUTP L90 CB GND npn13G2 Nx=2
xqb90_3 OUTP L90 CB GND npn13G2 Nx=2
xqb90_4 OUTP L90 CB GND npn13G2 Nx=2
xqb180_1 OUTN L180 CB GND npn13G2 Nx=2
xqb180_2 OUTN L180 CB GND npn13G2 Nx=2
xqb180_3 OUTN L180 CB GND npn13G2 Nx=2
xqb180_4 OUTN L180 CB GND npn13G2 Nx=2
xqb270_1 OUTP L270 CB GND npn13G2 Nx=2
xqb270_2 OUTP L270 CB GND npn13G2 Nx=2
xqb270_3 OUTP L270 CB GND npn13G2 Nx=2
xqb270_4 OUTP L270 CB GND npn13G2 Nx=2

* Loads, 330 ohm in two segments a side
xrlp1 VCC OUTP GND rppd w=2u l=4.96u b=0
xrlp2 VCC OUTP GND rppd w=2u l=4.96u b=0
xrln1 VCC OUTN GND rppd w=2u l=4.96u b=0
xrln2 VCC OUTN GND rppd w=2u l=4.96u b=0

.ends mixcore
