.subckt eritau_bias vdd vss vbp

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
xnout vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ four fingers of xndiode, 40 nA
xvbp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xvbp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xvbp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xvbp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 nA each
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, trim kicks settle in about 10 us
cwirevbp vbp vss 50f $ wire load estimate, ota and comparators

* start-up
* release follows vdd through xcrelease at power-up, so xstart pulls the core gates down until
* nbias rises and xsense discharges release. Nothing flows once release sits at vss.
xstart pbias release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the start current
xsense release nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xndiode
xcrelease release vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, over ten times the gate of xstart
.ends
