* Mixer core

.subckt mixcore VCC GND IB RFP RFN L0 L90 L180 L270 TA TB OUTP OUTN

* Bias reference from IB
xmib IB IB GND GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpref PREF IB GND GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xppref PREF PREF VCC VCC sg13_hv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Side references, 93 uA each from four separate pmos devices
* The pmos width is trimmed 8% under the mirror ratio for its higher VDS.
* The kit scales the pmos threshold draw with total area, so the split serves the common-centroid layout only.
* Each side plus its trim input sets one tail at 15 times its current (1.395 mA of own bias).
xppa1 TA PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppa2 TA PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppa3 TA PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppa4 TA PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppb1 TB PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppb2 TB PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppb3 TB PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xppb4 TB PREF VCC VCC sg13_hv_pmos w=21.5u l=1u ng=4 as=7.31p ad=7.31p ps=43.68u pd=43.68u

* Tail references, four Nx=1 instances a side at 23 uA, each on its own 4.2 kohm
* The kit draws 10% of emitter area per instance, so four instances halve the reference's share of the tail offset.
xqra1 TA TA SRA1 GND npn13G2 Nx=1
xrra1 SRA1 GND GND rppd w=0.5u l=7.87u b=0
xqra2 TA TA SRA2 GND npn13G2 Nx=1
xrra2 SRA2 GND GND rppd w=0.5u l=7.87u b=0
xqra3 TA TA SRA3 GND npn13G2 Nx=1
xrra3 SRA3 GND GND rppd w=0.5u l=7.87u b=0
xqra4 TA TA SRA4 GND npn13G2 Nx=1
xrra4 SRA4 GND GND rppd w=0.5u l=7.87u b=0
xqrb1 TB TB SRB1 GND npn13G2 Nx=1
xrrb1 SRB1 GND GND rppd w=0.5u l=7.87u b=0
xqrb2 TB TB SRB2 GND npn13G2 Nx=1
xrrb2 SRB2 GND GND rppd w=0.5u l=7.87u b=0
xqrb3 TB TB SRB3 GND npn13G2 Nx=1
xrrb3 SRB3 GND GND rppd w=0.5u l=7.87u b=0
xqrb4 TB TB SRB4 GND npn13G2 Nx=1
xrrb4 SRB4 GND GND rppd w=0.5u l=7.87u b=0

* Tail sinks, 12 instances of Nx=5 a side at the references' current density
* The emitter drop stays near 0.1 V, the most that leaves the sinks 0.2 V of VCE at ss_cold.
* The reference length is 1% over the sinks' to make up for the narrower resistor's edge.
xqta1 EA TA STA1 GND npn13G2 Nx=5
xrta1 STA1 GND GND rppd w=2.5u l=7.78u b=0
xqta2 EA TA STA2 GND npn13G2 Nx=5
xrta2 STA2 GND GND rppd w=2.5u l=7.78u b=0
xqta3 EA TA STA3 GND npn13G2 Nx=5
xrta3 STA3 GND GND rppd w=2.5u l=7.78u b=0
xqta4 EA TA STA4 GND npn13G2 Nx=5
xrta4 STA4 GND GND rppd w=2.5u l=7.78u b=0
xqta5 EA TA STA5 GND npn13G2 Nx=5
xrta5 STA5 GND GND rppd w=2.5u l=7.78u b=0
xqta6 EA TA STA6 GND npn13G2 Nx=5
xrta6 STA6 GND GND rppd w=2.5u l=7.78u b=0
xqta7 EA TA STA7 GND npn13G2 Nx=5
xrta7 STA7 GND GND rppd w=2.5u l=7.78u b=0
xqta8 EA TA STA8 GND npn13G2 Nx=5
xrta8 STA8 GND GND rppd w=2.5u l=7.78u b=0
xqta9 EA TA STA9 GND npn13G2 Nx=5
xrta9 STA9 GND GND rppd w=2.5u l=7.78u b=0
xqta10 EA TA STA10 GND npn13G2 Nx=5
xrta10 STA10 GND GND rppd w=2.5u l=7.78u b=0
xqta11 EA TA STA11 GND npn13G2 Nx=5
xrta11 STA11 GND GND rppd w=2.5u l=7.78u b=0
xqta12 EA TA STA12 GND npn13G2 Nx=5
xrta12 STA12 GND GND rppd w=2.5u l=7.78u b=0
xqtb1 EB TB STB1 GND npn13G2 Nx=5
xrtb1 STB1 GND GND rppd w=2.5u l=7.78u b=0
xqtb2 EB TB STB2 GND npn13G2 Nx=5
xrtb2 STB2 GND GND rppd w=2.5u l=7.78u b=0
xqtb3 EB TB STB3 GND npn13G2 Nx=5
xrtb3 STB3 GND GND rppd w=2.5u l=7.78u b=0
xqtb4 EB TB STB4 GND npn13G2 Nx=5
xrtb4 STB4 GND GND rppd w=2.5u l=7.78u b=0
xqtb5 EB TB STB5 GND npn13G2 Nx=5
xrtb5 STB5 GND GND rppd w=2.5u l=7.78u b=0
xqtb6 EB TB STB6 GND npn13G2 Nx=5
xrtb6 STB6 GND GND rppd w=2.5u l=7.78u b=0
xqtb7 EB TB STB7 GND npn13G2 Nx=5
xrtb7 STB7 GND GND rppd w=2.5u l=7.78u b=0
xqtb8 EB TB STB8 GND npn13G2 Nx=5
xrtb8 STB8 GND GND rppd w=2.5u l=7.78u b=0
xqtb9 EB TB STB9 GND npn13G2 Nx=5
xrtb9 STB9 GND GND rppd w=2.5u l=7.78u b=0
xqtb10 EB TB STB10 GND npn13G2 Nx=5
xrtb10 STB10 GND GND rppd w=2.5u l=7.78u b=0
xqtb11 EB TB STB11 GND npn13G2 Nx=5
xrtb11 STB11 GND GND rppd w=2.5u l=7.78u b=0
xqtb12 EB TB STB12 GND npn13G2 Nx=5
xrtb12 STB12 GND GND rppd w=2.5u l=7.78u b=0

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
