.subckt eritau_ladder vref vss en enb cm vthp vthn tap16 tap128

* switches, each near 400 ohm so that their drops cancel on cm
xtop high enb vref vref sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt tracks xbottom over corners
xbottom low en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtop at tt

* units of 31.2 um keep the current under 1.2 uA with res_high_po at its low corner and slow transistors

* lower arm, 12.8 units
xr1 low lower1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr5 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr6 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr7 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr8 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr9 lower8 lower9 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr10 lower9 lower10 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr11 lower10 lower11 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr12 lower11 lower12 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr13 lower12 vthn vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr14 lower12 lowerpar1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr15 lowerpar1 lowerpar2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr16 lowerpar2 lowerpar3 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr17 lowerpar3 vthn vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm

* vthn to cm, 3.2 units
xr18 vthn span1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr19 span1 span2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr20 span2 spanpair1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr21 spanpair1 cm vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr22 span2 spantriple1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr23 spantriple1 spantriple2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr24 spantriple2 cm vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm

* cm to tap128, a quarter unit
xr25 cm tap128 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr26 cm tap128 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr27 cm tap128 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr28 cm tap128 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm

* tap128 to tap16, 1.75 units
xr29 tap128 fine1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr30 fine1 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr31 fine1 finetriple1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr32 finetriple1 finetriple2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr33 finetriple2 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm

* tap16 to vthp, 1.2 units
xr34 tap16 toppair1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr35 toppair1 vthp vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr36 tap16 toptriple1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr37 toptriple1 toptriple2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr38 toptriple2 vthp vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm

* upper arm, 12.8 units
xr39 vthp upper12 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr40 vthp upperpar1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr41 upperpar1 upperpar2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr42 upperpar2 upperpar3 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr43 upperpar3 upper12 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr44 upper12 upper11 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr45 upper11 upper10 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr46 upper10 upper9 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr47 upper9 upper8 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr48 upper8 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr49 upper7 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr50 upper6 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr51 upper5 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr52 upper4 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr53 upper3 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr54 upper2 upper1 vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm
xr55 upper1 high vss sky130_fd_pr__res_high_po w=0.35 l=31.2 $ unit, 32 kohm

* decoupling
xccm0 cm vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ four units of 3.9 pF: 15.5 pF for the kT/C of cm
xccm1 cm vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ in the noise budget (16 uV at 70 C); cm recovers from
xccm2 cm vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ the 5 pF dump in 47 us (tt), but after a frame that
xccm3 cm vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ did not decide the dump comes 5 us before az closes
xcvthp vthp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF against comparator kickback
xcvthn vthn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF against comparator kickback

* wire load estimate
cwirecm cm vss 100f $ core, ota and two switches
cwirevthp vthp vss 50f $ comparator
cwirevthn vthn vss 50f $ comparator
cwiretap16 tap16 vss 30f $ one select switch
cwiretap128 tap128 vss 30f $ one select switch
.ends
