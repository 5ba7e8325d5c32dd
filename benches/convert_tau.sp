eritau convert: regeneration time constant of the converter against the trim code
.include @header@
.include @netlist@
.include @root@/cells/eritau_analog.spice

.param code = 8
* half of tap128, so amp closing has settled before the fit starts at tap128
.param sample = 4m

* supply, and the reference through its pad
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* clock and strobes held off: the comparators load va with their inputs, but their strobes moved tau
* at code 8 by 0.0009% (38.7262 us strobing on both edges, 38.7259 us held off, by hand, tt) and cost
* five times the CPU time
.param t = {1 / fclk}
vclk clk 0 0

* front end: the sample rides on a ground-referred copy of the converter's cm, through 10 kOhm, so
* the sample's charge does not return through cm
ecopy copy 0 cm 0 1
vsample front copy {sample}
rfront front vin 10k

* trim bits of the code under test
vt3 trim3 0 {vdd * floor(code / 8)}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* the controller's levels from the start of slot 59, at the clock's edges. The operating point is
* the auto-zero with rst and az closed
.param first_slot = 59
vladder ladder_en 0 {vdd}
vaz az 0 pwl(0 {vdd} {(60 - first_slot) * t} {vdd} {(60 - first_slot) * t + 5n} 0)
vocm ocm 0 pwl(0 0 {(60.5 - first_slot) * t} 0 {(60.5 - first_slot) * t + 5n} {vdd}
+ {(64 - first_slot) * t} {vdd} {(64 - first_slot) * t + 5n} 0)
vrst rst 0 pwl(0 {vdd} {(61 - first_slot) * t} {vdd} {(61 - first_slot) * t + 5n} 0)
vsmp smp 0 pwl(0 0 {(61.5 - first_slot) * t} 0 {(61.5 - first_slot) * t + 5n} {vdd}
+ {(64 - first_slot) * t} {vdd} {(64 - first_slot) * t + 5n} 0)
vselin sel_in 0 pwl(0 0 {(61.5 - first_slot) * t} 0 {(61.5 - first_slot) * t + 5n} {vdd}
+ {(64 - first_slot) * t} {vdd} {(64 - first_slot) * t + 5n} 0)
vselt16 sel_t16 0 0
vselt128 sel_t128 0 0
vamp amp 0 pwl(0 0 {(64.5 - first_slot) * t} 0 {(64.5 - first_slot) * t + 5n} {vdd})
vstroben strobe_en 0 0
vstrobeboth strobe_both 0 0

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp
+ strobe_en strobe_both trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog

* decisions load like the controller's flip-flop inputs
chi cmp_hi 0 2f
clo cmp_lo 0 2f

* the converter benches' settings
.options reltol=1e-3 method=gear klu

.control
set wr_singlescale
set wr_vecnames
@runs@
.endc
.end
