eritau core: gain of the auto-zero loop from va to vaz, the ratio Gm/gm_aux of the drawn core

vdd vdd 0 {vdd}
vcm cm 0 0.5
vva va 0 0.5

* tail bias from one tail unit at its 10 nA
xqb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ib vbp 0 10n

* code 8
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* az closed, every other switch open
von on 0 {vdd}
voff off 0 0
xdut vdd 0 cm cm cm cm va vbp trim3 trim2 trim1 trim0
+ off on off on off on off on off on on off off on off on eritau_core

.control
set num_threads=1
dc vva 0.49 0.51 0.001
let slope = deriv(v(xdut.vaz))
meas dc az_ratio find slope at=0.5
print az_ratio
.endc
.end
