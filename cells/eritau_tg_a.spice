.subckt eritau_tg_a a b en enb vdd vss

* eritau_tg with dummies on side a only, for the switches on the ota output (S_amp, S_az, S_ocm):
* side b is the output, whose capacitance az closes onto each frame, so it carries no dummy; the
* channel charge on that side lands on the output, which the next closed switch sets again
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummies of half the gate area take back the channel charge on side a
xdna a enb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpa a en a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
