.subckt eritau_ota vdd vss inp inn azp azn out vbp trim3 trim2 trim1 trim0

* Main pMOS pair: a base slice and four binary slices on one tail, all at one current density, so
* their currents split by W/L and Gm is linear in the code. Every slice is on at every code; its
* trim bit steers its drain currents into the loads (dl, dr) or into the dump, so the gate
* capacitance on inp does not depend on the code.
* Unit: w=0.42 l=160.6 um at 10 nA a side. Longer units flatten Gm over +-100 mV at tt but raise
* the tail node until the tails leave saturation at 1.62 V and 0 C (l = 189 to 240 um: ss_cold
* 6.5 to 11.6%), shorter ones bend the pair itself; 160.6 um is the best at ss_cold (design notes).
* Base 6 units and steps of 1 unit: by W/L Gm15/Gm8 = 21/14 (+50%) and Gm0/Gm8 = 6/14 (-57%), and a
* step above code 8 moves tau by 1/(15 + n), 6.7% or less.
* Segments of 13.39 um (10.04 um for the trim3 slice) because the kit's models stop at 20 um;
* wells on the shared tail.
* base slice, 6 units: l = 160.6/6 = 26.8
xppb0 dr inp ppb_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppb1 ppb_1 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnb0 dl inn pnb_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnb1 pnb_1 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim3 slice, 8 units: l = 20.1
xpp30 dp3 inp pp3_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.04 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp31 pp3_1 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.04 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn30 dn3 inn pn3_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.04 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn31 pn3_1 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.04 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim2 slice, 4 units: l = 40.2
xpp20 dp2 inp pp2_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp21 pp2_1 inp pp2_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp22 pp2_2 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn20 dn2 inn pn2_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn21 pn2_1 inn pn2_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn22 pn2_2 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim1 slice, 2 units: l = 80.3
xpp10 dp1 inp pp1_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp11 pp1_1 inp pp1_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp12 pp1_2 inp pp1_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp13 pp1_3 inp pp1_4 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp14 pp1_4 inp pp1_5 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp15 pp1_5 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn10 dn1 inn pn1_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn11 pn1_1 inn pn1_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn12 pn1_2 inn pn1_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn13 pn1_3 inn pn1_4 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn14 pn1_4 inn pn1_5 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn15 pn1_5 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim0 slice, 1 unit: l = 160.6
xpp00 dp0 inp pp0_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp01 pp0_1 inp pp0_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp02 pp0_2 inp pp0_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp03 pp0_3 inp pp0_4 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp04 pp0_4 inp pp0_5 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp05 pp0_5 inp pp0_6 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp06 pp0_6 inp pp0_7 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp07 pp0_7 inp pp0_8 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp08 pp0_8 inp pp0_9 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp09 pp0_9 inp pp0_10 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp010 pp0_10 inp pp0_11 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp011 pp0_11 inp tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn00 dn0 inn pn0_1 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn01 pn0_1 inn pn0_2 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn02 pn0_2 inn pn0_3 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn03 pn0_3 inn pn0_4 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn04 pn0_4 inn pn0_5 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn05 pn0_5 inn pn0_6 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn06 pn0_6 inn pn0_7 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn07 pn0_7 inn pn0_8 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn08 pn0_8 inn pn0_9 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn09 pn0_9 inn pn0_10 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn010 pn0_10 inn pn0_11 tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn011 pn0_11 inn tm tm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Auxiliary pair on its own tail, sliced like the main pair on trim3 and trim2:
* a fixed part a0 for the base and the low bits and slices a3 = a0 and a2 = a0/2 by W/L, so
* Gm/gm_aux runs from 7.3 to 10.5 over the codes and corners (7.3 at code 0, 8.6 at 8, 10.4 at 7 and
* 10.2 at 15, tt) where a fixed tail gave 6 to 13.5; three tail units gave 5.5 to 7.9.
* a0: l = 47.25, in weak inversion at 4 nA a side
xpa0p0 dr azp pa0p_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p1 pa0p_1 azp pa0p_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p2 pa0p_2 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n0 dl azn pa0n_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n1 pa0n_1 azn pa0n_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n2 pa0n_2 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a3: as a0
xpa3p0 da3p azp pa3p_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3p1 pa3p_1 azp pa3p_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3p2 pa3p_2 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3n0 da3n azn pa3n_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3n1 pa3n_1 azn pa3n_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3n2 pa3n_2 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a2: l = 94.5, half of a0
xpa2p0 da2p azp pa2p_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p1 pa2p_1 azp pa2p_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p2 pa2p_2 azp pa2p_3 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p3 pa2p_3 azp pa2p_4 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p4 pa2p_4 azp pa2p_5 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p5 pa2p_5 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n0 da2n azn pa2n_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n1 pa2n_1 azn pa2n_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n2 pa2n_2 azn pa2n_3 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n3 pa2n_3 azn pa2n_4 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n4 pa2n_4 azn pa2n_5 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n5 pa2n_5 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail sources: 10 nA unit devices repeated, because a wider pfet_01v8 does not mirror a unit
* (narrow-width effect: w=12 l=4 gave 26 nA where twelve units give 120 nA).
* Main tail: two units for each of the 21 pair units, 420 nA at every code.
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
* auxiliary tail: two units, 20 nA, of which a0 takes 2/5
xqta0 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqta1 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drain steering: each slice side goes to its load when its bit is 1 and to the dump when it is 0.
* Minimum nMOS switches: both ends sit near 0.6 V, so the on switch has 1.2 V of drive and the off
* one sees only the 60 mV between load and dump.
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

* Dump: two diodes like the loads, so the dumped drains sit near the load-diode voltage
xndp10 dump dump ndp1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xndp11 ndp1_1 dump vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xndp20 dump dump ndp2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xndp21 ndp2_1 dump vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55

* nMOS loads of four fingers against mirrors of one, B = 1/4, with two tail units for each pair unit. l = 35.5 um: at 71 um the mirror left saturation at code 15 (trim_up 32%)
xnld0 dl dl nld_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xnld1 nld_1 dl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xnrd0 dr dr nrd_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xnrd1 nrd_1 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=17.75 nf=4 ad=0.4872 as=0.4872 pd=3.55 ps=3.55
xnlm0 nl dl nlm_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlm1 nlm_1 dl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm0 nr dr nrm_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm1 nrm_1 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nMOS cascodes, wide for weak inversion: a longer one (l = 16) raised its vgs, pushed the mirror
* towards triode and lost 2.7 dB of gain
xncl pg vcn nl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncr out vcn nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pMOS return mirror, l = 120 um, longer than the first cut's 80 um for a lower gm/id. At 160 um its
* gate fell to 0.39 V at ss_cold, too low for the nMOS cascode below it; its pole is 37 kHz (tt)
xpmd0 pa pg pmd_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd1 pmd_1 pg pmd_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd2 pmd_2 pg pmd_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd3 pmd_3 pg pmd_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd4 pmd_4 pg pmd_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd5 pmd_5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo0 pb pg pmo_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo1 pmo_1 pg pmo_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo2 pmo_2 pg pmo_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo3 pmo_3 pg pmo_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo4 pmo_4 pg pmo_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo5 pmo_5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcd pg vcp pa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco out vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cascode bias from replicas of the mirror stacks. The nMOS replica runs at 50 nA in 1.5 times the
* mirror's length, so vcn sits above a mirror vgs and the mirror keeps 0.27 to 0.32 V, which still
* leaves the output its 0.39 V floor (a replica of the mirror's own length left it 0.25 V)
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
xprp0 vcp vcp prp_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp1 prp_1 vcp prp_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp2 prp_2 vcp prp_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp3 prp_3 vcp prp_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp4 prp_4 vcp prp_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp5 prp_5 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
