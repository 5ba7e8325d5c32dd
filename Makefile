CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL_BUILD = build/rtl

.DELETE_ON_ERROR:

.PHONY: all check test convert layout

all: rtl synth controller-power layout

# the whole converter at typical: start-up trim, then +1, -1, +80 and -80 mV
convert: rtl
	signoff sim signoff/eritau.toml function --corner tt

test: rtl
	python3 -m pytest -q -p no:cacheprovider tests

check: all test
	signoff run signoff/eritau.toml
	signoff run signoff/eritau_core.toml


# controller

.PHONY: rtl synth controller-power test-controller

rtl: $(RTL_BUILD)/eritau_controller.vvp

$(RTL_BUILD)/eritau_controller.vvp: rtl/eritau_controller_cosim.sv rtl/eritau_controller.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wno-timescale -s eritau_controller_cosim -o $@ $^

synth: $(RTL_BUILD)/eritau_controller.synth.v

$(RTL_BUILD)/eritau_controller.synth.v: rtl/eritau_controller.sv flow/controller_synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c flow/controller_synth.tcl

# gate-level run with rst_n rising at 10.3 us; the VCD holds frame 2 (816.25 to 1216.25 us),
# and frame 1 must have read +1 mV as code 74
$(RTL_BUILD)/controller_frame.vcd: $(RTL_BUILD)/eritau_controller.synth.v tests/controller_tb.sv tests/cases/controller_frame.txt
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Wno-timescale -o $(RTL_BUILD)/controller_gate.vvp \
		tests/controller_tb.sv $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $<
	vvp -n $(RTL_BUILD)/controller_gate.vvp +commands=tests/cases/controller_frame.txt \
		+vcd=$@ +vcd_start=816250 > $(RTL_BUILD)/controller_frame.log
	! grep '^E' $(RTL_BUILD)/controller_frame.log
	test "$$(awk '$$1 == "O" && substr($$3, 24, 1) == "1" { print substr($$3, 17, 7) }' \
		$(RTL_BUILD)/controller_frame.log | sort -u)" = 1001010

controller-power: $(RTL_BUILD)/controller_frame.vcd
	sta -no_init -exit flow/controller_power.tcl > $(RTL_BUILD)/controller_power.log \
		|| { cat $(RTL_BUILD)/controller_power.log; exit 1; }
	grep '^controller_uw = ' $(RTL_BUILD)/controller_power.log

test-controller:
	python3 -m pytest -q -p no:cacheprovider tests/test_controller.py


# core layout

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/eritau_core.gds

build/layout/eritau_core.gds: layout/eritau_core.tcl cells/eritau_core.spice cells/eritau_ota.spice \
		cells/eritau_tg.spice cells/eritau_tg_a.spice
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/eritau_core.log 2>&1 \
		|| { tail -20 build/layout/eritau_core.log; exit 1; }
	grep '^magic drc: 0$$' build/layout/eritau_core.log
