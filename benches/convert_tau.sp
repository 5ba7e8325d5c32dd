eritau convert: regeneration time constant of the core against the trim code
.include @header@
.include @netlist@
.include @root@/cells/eritau_core.spice

.param code = 8
* a quarter of tap128, so amp closing has settled before the fit starts
.param sample = 2m

* supply, and the reference through its pad
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* references as in the converter
xbias vdd 0 vbp eritau_bias
xladder vref 0 ladder_on ladder_off cm vthp vthn tap16 tap128 eritau_ladder
vladder ladder_en 0 {vdd}
xdladder1 ladder_en 0 0 vdd vdd ladder_off sky130_fd_sc_hd__inv_1
xdladder2 ladder_off 0 0 vdd vdd ladder_on sky130_fd_sc_hd__inv_1

* wire loads as in the converter
cwcm cm 0 40f
cwvthp vthp 0 20f
cwvthn vthn 0 20f
cwtap16 tap16 0 20f
cwtap128 tap128 0 20f
cwvbp vbp 0 20f

* front end: the sample rides on cm, through 10 kOhm
efront front cm sample_level 0 1
vsample sample_level 0 {sample}
rfront front vin 10k

* trim bits of the code under test
vt3 trim3 0 {vdd * floor(code / 8)}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* phases from slot 56 on, with the controller's edges: the operating point is the end of the
* auto-zero with rst and az closed, then park, sample for 16.25 us and amplify from 23.75 us
vaz az 0 pwl(0 {vdd} 2.5u {vdd} 2.505u 0)
vocm ocm 0 pwl(0 0 3.75u 0 3.755u {vdd} 22.5u {vdd} 22.505u 0)
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
vsmp smp 0 pwl(0 0 6.25u 0 6.255u {vdd} 22.5u {vdd} 22.505u 0)
vselin sel_in 0 pwl(0 0 6.25u 0 6.255u {vdd} 22.5u {vdd} 22.505u 0)
vamp amp 0 pwl(0 0 23.75u 0 23.755u {vdd})
vidle idle 0 0

* switch drivers as in the converter
xdrst1 rst 0 0 vdd vdd rst_off sky130_fd_sc_hd__inv_1
xdrst2 rst_off 0 0 vdd vdd rst_on sky130_fd_sc_hd__inv_1
xdsmp1 smp 0 0 vdd vdd smp_off sky130_fd_sc_hd__inv_1
xdsmp2 smp_off 0 0 vdd vdd smp_on sky130_fd_sc_hd__inv_1
xdsel_in1 sel_in 0 0 vdd vdd sel_in_off sky130_fd_sc_hd__inv_1
xdsel_in2 sel_in_off 0 0 vdd vdd sel_in_on sky130_fd_sc_hd__inv_1
xdsel_t1 idle 0 0 vdd vdd sel_t_off sky130_fd_sc_hd__inv_1
xdsel_t2 sel_t_off 0 0 vdd vdd sel_t_on sky130_fd_sc_hd__inv_1
xdaz1 az 0 0 vdd vdd az_off sky130_fd_sc_hd__inv_1
xdaz2 az_off 0 0 vdd vdd az_on sky130_fd_sc_hd__inv_1
xdocm1 ocm 0 0 vdd vdd ocm_off sky130_fd_sc_hd__inv_1
xdocm2 ocm_off 0 0 vdd vdd ocm_on sky130_fd_sc_hd__inv_1
xdamp1 amp 0 0 vdd vdd amp_off sky130_fd_sc_hd__inv_1
xdamp2 amp_off 0 0 vdd vdd amp_on sky130_fd_sc_hd__inv_1

xcore vdd 0 vin tap16 tap128 cm va vbp trim3 trim2 trim1 trim0
+ rst_on rst_off smp_on smp_off sel_in_on sel_in_off sel_t_on sel_t_off sel_t_on sel_t_off
+ az_on az_off ocm_on ocm_off amp_on amp_off eritau_core

* both comparators load va and the thresholds, with their strobe held low
vstrobe strobe 0 0
xcmphi vdd 0 vbp ladder_on ladder_off va vthp strobe hi_p hi_n eritau_comparator
xcmplo vdd 0 vbp ladder_on ladder_off vthn va strobe lo_p lo_n eritau_comparator

.options klu

.control
save v(va) v(cm)
set wr_singlescale
set wr_vecnames
@runs@
.endc
.end
