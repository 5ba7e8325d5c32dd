.subckt eritau_bias vdd vss vbp vbp_comparator

* core mirror
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ five unit fingers, 45 nA
xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ matches xpdiode
xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, core gates follow vdd steps

* weak-inversion pair, ratio 8
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ deep weak inversion at 45 nA
xnwide pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2 $ eight times xndiode, same finger

* degeneration, 1.5 Mohm
xr1 degen r1 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ sets the unit current at tt
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment
xr8 r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=187 $ same segment

* output branch
* the comparators take the diode's node itself, so their enable and strobe kicks stay off the ota's line
xnout vbp_comparator nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ four fingers of xndiode, 40 nA
xvbp1 vbp_comparator vbp_comparator vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xvbp2 vbp_comparator vbp_comparator vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xvbp3 vbp_comparator vbp_comparator vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xvbp4 vbp_comparator vbp_comparator vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xcvbp vbp_comparator vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, comparator enable kicks settle in a few us

* start-up of the ota's line
* after a supply ramp the filter's 6 pF holds vbp near vdd, further than the 40 nA branch can pull it in 100 us.
* so a boost of eight times that current runs while fresh is high, and the bypass joins vbp to the diode until
* settle has risen and hold has fallen. the boost and the timers mirror the core, so they stay off if the core fails to start.
xboost boost nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56 $ 32 fingers of xndiode, 320 nA
xboostswitch vbp_comparator fresh boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 320 nA at ss_cold
xcfresh fresh vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, follows vdd at power-up
xfresh fresh nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xndiode, ends the boost 30 to 50 us after the core starts
xbypass vbp_comparator settle vbp vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the chain's well
xtimer settle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of xpdiode, 9 nA
xctimer1 settle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit, xbypass opens about 100 us after the core starts
xctimer2 settle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
xbypassn vbp_comparator hold vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, conducts at ss_cold, where 0.68 V leaves xbypass little drive
xchold hold vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, follows vdd at power-up
xhold hold nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fortieth of a finger, xbypassn opens 130 to 260 us after the core starts

* low-pass to the ota's vbp, corner at 1.8 kHz at ff_hot, 1 kHz at tt and 130 Hz at ss_cold
* the chain's well sits on vbp_comparator, so no junction on vbp is reverse-biased and the chain carries only picoamps.
* the tails then sit within 0.15% of the diode's current at every corner up to 100 C.
xfilter1 vbp_comparator vss chain1 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, in triode with 0.68 V of gate drive at ss_cold
xfilter2 chain1 vss chain2 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter3 chain2 vss chain3 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter4 chain3 vss chain4 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter5 chain4 vss chain5 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter6 chain5 vss chain6 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter7 chain6 vss chain7 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter8 chain7 vss chain8 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter9 chain8 vss chain9 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter10 chain9 vss chain10 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter11 chain10 vss chain11 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter12 chain11 vss chain12 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter13 chain12 vss chain13 vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xfilter14 chain13 vss vbp vbp_comparator sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same segment
xcfilter1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
xcfilter2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
xcfilter3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
xcfilter4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
xcfilter5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
xcfilter6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF unit
cwirevbp vbp vss 50f $ wire load estimate, ota line

* start-up
* release follows vdd through xcrelease at power-up, so xstart pulls the core gates down until
* nbias rises and xsense discharges release. Nothing flows once release sits at vss.
xstart pbias release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the start current
xsense release nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xndiode
xcrelease release vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, over ten times the gate of xstart
.ends
