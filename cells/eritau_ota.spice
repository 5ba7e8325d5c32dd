.subckt eritau_ota vdd vss inp inn azp azn out vbp trim3 trim2 trim1 trim0

* main pair: a base slice and four binary slices on one tail at one current density, so Gm is
* linear in the code; a slice whose bit is 0 stays on with its drains on the dump, so the gate
* capacitance on inp does not move with the code
* unit w=0.42 l=160.6 at 10 nA a side, the longest that keeps the shared tail in saturation at
* ss_cold; the slices on at code 8 at w=0.84 and twice the length, four times the area for the
* offset, and the rest in 20.075 um segments, since the kit's models stop at l = 20.2 um
* base, 6 units
xppb0 dr inp ppb_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppb1 ppb_1 inp ppb_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppb2 ppb_2 inp ppb_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppb3 ppb_3 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnb0 dl inn pnb_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnb1 pnb_1 inn pnb_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnb2 pnb_2 inn pnb_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnb3 pnb_3 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=13.385 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim3, 8 units
xpp30 dp3 inp pp3_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20.075 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpp31 pp3_1 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20.075 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn30 dn3 inn pn3_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20.075 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn31 pn3_1 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20.075 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim2, 4 units
xpp20 dp2 inp pp2_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp21 pp2_1 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn20 dn2 inn pn2_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn21 pn2_1 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim1, 2 units
xpp10 dp1 inp pp1_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp11 pp1_1 inp pp1_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp12 pp1_2 inp pp1_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp13 pp1_3 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn10 dn1 inn pn1_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn11 pn1_1 inn pn1_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn12 pn1_2 inn pn1_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn13 pn1_3 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim0, 1 unit
xpp00 dp0 inp pp0_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp01 pp0_1 inp pp0_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp02 pp0_2 inp pp0_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp03 pp0_3 inp pp0_4 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp04 pp0_4 inp pp0_5 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp05 pp0_5 inp pp0_6 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp06 pp0_6 inp pp0_7 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp07 pp0_7 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn00 dn0 inn pn0_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn01 pn0_1 inn pn0_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn02 pn0_2 inn pn0_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn03 pn0_3 inn pn0_4 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn04 pn0_4 inn pn0_5 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn05 pn0_5 inn pn0_6 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn06 pn0_6 inn pn0_7 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn07 pn0_7 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.075 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auxiliary pair sliced like the main pair on every bit, unit w=0.42 l=94.5, so that Gm/gm_aux holds
* within 2% over the codes at tt; trim3 at l = 11.81, on the 5 nm grid
* aux base
xpabp0 dr azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpabn0 dl azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* aux trim3
xpa3p0 da3p azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3n0 da3n azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* aux trim2
xpa2p0 da2p azp pa2p_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p1 pa2p_1 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n0 da2n azn pa2n_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n1 pa2n_1 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11.81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* aux trim1
xpa1p0 da1p azp pa1p_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1p1 pa1p_1 azp pa1p_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1p2 pa1p_2 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1n0 da1n azn pa1n_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1n1 pa1n_1 azn pa1n_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1n2 pa1n_2 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* aux trim0
xpa0p0 da0p azp pa0p_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p1 pa0p_1 azp pa0p_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p2 pa0p_2 azp pa0p_3 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p3 pa0p_3 azp pa0p_4 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p4 pa0p_4 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n0 da0n azn pa0n_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n1 pa0n_1 azn pa0n_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n2 pa0n_2 azn pa0n_3 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n3 pa0n_3 azn pa0n_4 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n4 pa0n_4 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails of 10 nA units repeated, since a wider pfet_01v8 does not mirror the bias unit
* main: two units for each of the 21 pair units
xqtm0 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm1 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm2 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm3 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm4 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm5 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm6 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm7 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm8 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm9 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm10 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm11 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm12 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm13 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm14 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm15 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm16 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm17 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm18 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm19 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm20 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm21 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm22 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm23 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm24 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm25 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm26 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm27 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm28 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm29 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm30 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm31 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm32 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm33 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm34 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm35 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm36 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm37 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm38 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm39 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm40 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtm41 tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* auxiliary: l = 4.25 takes about 6% off its 20 nA, which centres Gm/gm_aux on 7 to 8
xqta0 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqta1 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain steering
xib3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3l dp3 trim3 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3d dp3 tb3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3l dn3 trim3 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3d dn3 tb3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2l dp2 trim2 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2d dp2 tb2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2l dn2 trim2 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2d dn2 tb2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1l dp1 trim1 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1d dp1 tb1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1l dn1 trim1 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1d dn1 tb1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0l dp0 trim0 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0d dp0 tb0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0l dn0 trim0 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0d dn0 tb0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa3pl da3p trim3 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa3pd da3p tb3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa3nl da3n trim3 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa3nd da3n tb3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2pl da2p trim2 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2pd da2p tb2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2nl da2n trim2 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2nd da2n tb2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1pl da1p trim1 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1pd da1p tb1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1nl da1n trim1 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1nd da1n tb1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa0pl da0p trim0 dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa0pd da0p tb0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa0nl da0n trim0 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa0nd da0n tb0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump: two diodes that sit near the loads' voltage (0.61 against 0.66 V at code 8, tt), so a
* slice's drains move little when its bit changes
xndp10 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp20 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos loads of four fingers against mirrors of one, B = 1/4; each stack is a short top segment
* over 53 um of segments in triode, where the top one keeps the mirror's output resistance in the
* 0.3 V beside the cascode and the long bottom cuts the noise per current and the offset
* top segments at w=0.84 l=5: the load's top sets the mirror's gate, so its mismatch counts in full
xnld0 dl dl nld_1 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=5 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnld1 nld_1 dl nld_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
xnld2 nld_2 dl nld_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
xnld3 nld_3 dl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
xnrd0 dr dr nrd_1 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=5 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnrd1 nrd_1 dr nrd_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
xnrd2 nrd_2 dr nrd_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
xnrd3 nrd_3 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
xnlm0 nl dl nlm_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnlm1 nlm_1 dl nlm_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlm2 nlm_2 dl nlm_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlm3 nlm_3 dl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm0 nr dr nrm_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrm1 nrm_1 dr nrm_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm2 nrm_2 dr nrm_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm3 nrm_3 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascodes at l = 4 and 2 for a small output capacitance; a long cascode near its triode edge adds
* several fF of gate-drain capacitance
xncl pg vcn nl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncr out vcn nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos return mirror at l = 80 um: its pole near 75 kHz cancels the tails' common-mode noise over
* the growth's band, where 120 um let the bias noise through below 37 kHz
xpmd0 pa pg pmd_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd1 pmd_1 pg pmd_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd2 pmd_2 pg pmd_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd3 pmd_3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo0 pb pg pmo_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo1 pmo_1 pg pmo_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo2 pmo_2 pg pmo_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo3 pmo_3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcd pg vcp pa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpco out vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias: 50 nA into stacks of the mirrors' three triode segments, which leaves the nMOS
* mirror 0.28 V beside its cascode at tt
xqcn0 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn2 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn4 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrp0 vcn vcn nrp_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp1 nrp_1 vcn nrp_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp2 nrp_2 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp0 vcp vcn nsp_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp1 nsp_1 vcn nsp_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp2 nsp_2 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp0 vcp vcp prp_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp1 prp_1 vcp prp_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp2 prp_2 vcp prp_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp3 prp_3 vcp prp_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp4 prp_4 vcp prp_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp5 prp_5 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
