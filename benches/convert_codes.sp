eritau convert: conversions at a fixed trim code, each from a settled auto-zero to its decision
.include @header@
.include @netlist@
.include @root@/cells/eritau_analog.spice

.param code = @code@
.param sample = 2m

* supply, and the reference through its pad
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* 400 kHz clock with 5 ns edges through the pad's resistance, rising at each slot start
.param t = {1 / fclk}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {0.5 * t - 5n} {t})
rclk clk_src clk 1k

* front end: the sample rides on a ground-referred copy of the converter's cm, through 10 kOhm, so
* the sample's charge does not return through cm
ecopy copy 0 cm 0 1
vsample front copy {sample}
rfront front vin 10k

* trim bits of the chosen code
vt3 trim3 0 {vdd * floor(code / 8)}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* the controller's levels in a conversion frame from the start of slot 59, with the clock's edges.
* The operating point is the auto-zero with rst and az closed. The comparators strobe on rising
* edges only, the first at slot 65, and amp opens at slot 160 (slot 0 of the next frame)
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
vamp amp 0 pwl(0 0 {(64.5 - first_slot) * t} 0 {(64.5 - first_slot) * t + 5n} {vdd}
+ {(160 - first_slot) * t} {vdd} {(160 - first_slot) * t + 5n} 0)
vstroben strobe_en 0 pwl(0 0 {(64.5 - first_slot) * t} 0 {(64.5 - first_slot) * t + 5n} {vdd})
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
