.subckt eritau_core vdd vss vin tap16 tap128 cm va vbp trim3 trim2 trim1 trim0
+ rst rstb smp smpb sel_in sel_inb sel_t16 sel_t16b sel_t128 sel_t128b az azb ocm ocmb amp ampb

* input select and sample, each switch an eritau_tg
xsin vin vsel sel_in sel_inb vdd vss eritau_tg
xs16 tap16 vsel sel_t16 sel_t16b vdd vss eritau_tg
xs128 tap128 vsel sel_t128 sel_t128b vdd vss eritau_tg
xsmp vsel va smp smpb vdd vss eritau_tg

* sampling capacitor C_A, four 1.25 pF units, top plate on va
xca0 va vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca1 va vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca2 va vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca3 va vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* reset of C_A to cm
xrst va cm rst rstb vdd vss eritau_tg

* regenerating ota: main input on va, auxiliary input on the stored offset vaz
xota vdd vss va cm cm vaz out vbp trim3 trim2 trim1 trim0 eritau_ota

* output switches: amplify onto va, auto-zero onto vaz, park on cm; no dummies on the output side,
* so that C_out, which az closes onto, is the three switch drains, the cascode drains and the wire
xamp va out amp ampb vdd vss eritau_tg_a
xaz vaz out az azb vdd vss eritau_tg_a
xocm cm out ocm ocmb vdd vss eritau_tg_a

* auto-zero capacitor C_AZ, two 0.75 pF units
xcaz0 vaz vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcaz1 vaz vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
.ends
