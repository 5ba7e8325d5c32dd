.subckt eritau_ota vdd vss inp inn azp azn out vbp trim3 trim2 trim1 trim0

* main pair slices at equal current density, so gm is linear in the code and the overdrive stays put
* each side is w=0.42 with l = 25.2 um x 12/units (gm/id near 4 at 5 nA a unit), split into series
* devices of 20 um or less because the kit's models stop there; wells tied to the slice's own tail
* base pair, 12 units
xppbase0 dr inp ppbase_1 tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppbase1 ppbase_1 inp tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnbase0 dl inn pnbase_1 tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnbase1 pnbase_1 inn tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim3 slice, 8 units
xpps30 dr inp pps3_1 t3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps31 pps3_1 inp t3 t3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns30 dl inn pns3_1 t3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns31 pns3_1 inn t3 t3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim2 slice, 4 units
xpps20 dr inp pps2_1 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps21 pps2_1 inp pps2_2 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps22 pps2_2 inp pps2_3 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps23 pps2_3 inp t2 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns20 dl inn pns2_1 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns21 pns2_1 inn pns2_2 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns22 pns2_2 inn pns2_3 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns23 pns2_3 inn t2 t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim1 slice, 2 units
xpps10 dr inp pps1_1 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps11 pps1_1 inp pps1_2 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps12 pps1_2 inp pps1_3 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps13 pps1_3 inp pps1_4 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps14 pps1_4 inp pps1_5 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps15 pps1_5 inp pps1_6 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps16 pps1_6 inp pps1_7 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps17 pps1_7 inp t1 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns10 dl inn pns1_1 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns11 pns1_1 inn pns1_2 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns12 pns1_2 inn pns1_3 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns13 pns1_3 inn pns1_4 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns14 pns1_4 inn pns1_5 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns15 pns1_5 inn pns1_6 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns16 pns1_6 inn pns1_7 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns17 pns1_7 inn t1 t1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim0 slice, 1 unit
xpps00 dr inp pps0_1 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps01 pps0_1 inp pps0_2 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps02 pps0_2 inp pps0_3 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps03 pps0_3 inp pps0_4 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps04 pps0_4 inp pps0_5 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps05 pps0_5 inp pps0_6 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps06 pps0_6 inp pps0_7 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps07 pps0_7 inp pps0_8 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps08 pps0_8 inp pps0_9 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps09 pps0_9 inp pps0_10 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps010 pps0_10 inp pps0_11 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps011 pps0_11 inp pps0_12 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps012 pps0_12 inp pps0_13 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps013 pps0_13 inp pps0_14 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps014 pps0_14 inp pps0_15 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps015 pps0_15 inp t0 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns00 dl inn pns0_1 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns01 pns0_1 inn pns0_2 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns02 pns0_2 inn pns0_3 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns03 pns0_3 inn pns0_4 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns04 pns0_4 inn pns0_5 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns05 pns0_5 inn pns0_6 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns06 pns0_6 inn pns0_7 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns07 pns0_7 inn pns0_8 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns08 pns0_8 inn pns0_9 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns09 pns0_9 inn pns0_10 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns010 pns0_10 inn pns0_11 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns011 pns0_11 inn pns0_12 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns012 pns0_12 inn pns0_13 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns013 pns0_13 inn pns0_14 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns014 pns0_14 inn pns0_15 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpns015 pns0_15 inn t0 t0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auxiliary pair, 2 units, one tenth of the main gm at code 8
xpap0 dr azp pap_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap1 pap_1 azp pap_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap2 pap_2 azp pap_3 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap3 pap_3 azp pap_4 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap4 pap_4 azp pap_5 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap5 pap_5 azp pap_6 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap6 pap_6 azp pap_7 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap7 pap_7 azp ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan0 dl azn pan_1 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan1 pan_1 azn pan_2 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan2 pan_2 azn pan_3 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan3 pan_3 azn pan_4 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan4 pan_4 azn pan_5 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan5 pan_5 azn pan_6 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan6 pan_6 azn pan_7 ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpan7 pan_7 azn ta ta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=18.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail sources, 10 nA unit devices repeated because a wider pfet_01v8 does not scale
* (narrow-width effect: w=12 l=4 gave 26 nA where twelve units give 120 nA)
xqtb0 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb1 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb2 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb3 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb4 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb5 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb6 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb7 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb8 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb9 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb10 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqtb11 tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt30 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt31 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt32 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt33 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt34 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt35 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt36 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt37 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt20 t2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt21 t2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt22 t2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt23 t2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt10 t1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt11 t1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt00 t0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqta0 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqta1 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bits steer each slice's tail gate to vbp, or to vdd to turn it off. The steering devices are
* 2 um long because minimum switches leak several nA into vbp at ff and 70 C
xib0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb0n vbp trim0 g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb0p vbp tb0 g0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1n vbp trim1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1p vbp tb1 g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2n vbp trim2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2p vbp tb2 g2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb3n vbp trim3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb3p vbp tb3 g3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub3 g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos loads w=1.26 against mirrors w=0.42 give B = 1/3; l = 71 um puts them near gm/id of 8
xnld0 dl dl nld_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnld1 nld_1 dl nld_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnld2 nld_2 dl nld_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnld3 nld_3 dl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrd0 dr dr nrd_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrd1 nrd_1 dr nrd_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrd2 nrd_2 dr nrd_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrd3 nrd_3 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=17.8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnlm0 nl dl nlm_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlm1 nlm_1 dl nlm_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlm2 nlm_2 dl nlm_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlm3 nlm_3 dl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm0 nr dr nrm_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm1 nrm_1 dr nrm_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm2 nrm_2 dr nrm_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrm3 nrm_3 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos cascodes, wide so that they sit in weak inversion and leave the mirrors about 0.3 V
xncl pg vcn nl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncr out vcn nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos return mirror, l = 80 um for gm/id near 4, cascoded
xpmd0 pa pg pmd_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd1 pmd_1 pg pmd_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd2 pmd_2 pg pmd_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd3 pmd_3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo0 pb pg pmo_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo1 pmo_1 pg pmo_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo2 pmo_2 pg pmo_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmo3 pmo_3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcd pg vcp pa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpco out vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias from replicas of the mirror stacks at the output branch's current density, so each
* cascode gate sits one mirror vgs from its rail and the mirror keeps that vgs less the cascode's
xqcn0 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn2 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcn3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrp0 vcn vcn nrp_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp1 nrp_1 vcn nrp_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp2 nrp_2 vcn nrp_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp3 nrp_3 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp0 vcp vcn nsp_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp1 nsp_1 vcn nsp_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp2 nsp_2 vcn nsp_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp3 nsp_3 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp0 vcp vcp prp_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp1 prp_1 vcp prp_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp2 prp_2 vcp prp_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp3 prp_3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
