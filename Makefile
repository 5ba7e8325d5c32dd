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

.PHONY: layout-png

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/eritau_core.gds

build/layout/eritau_core.gds: layout/eritau_core.tcl cells/eritau_core.spice cells/eritau_ota.spice \
		cells/eritau_tg.spice cells/eritau_tg_a.spice
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/eritau_core.log 2>&1 \
		|| { tail -20 build/layout/eritau_core.log; exit 1; }
	grep '^magic drc: 0$$' build/layout/eritau_core.log

layout-png: build/layout/eritau_core.gds
	klayout -zz -rd gds=$< -rd png=doc/eritau_core_layout.png -r layout/render.py


# crossings of the specification's ranges, outside CI

.PHONY: crossings

CROSSINGS = build/crossings
CROSSING_CORNERS = ss_1v62_0c ff_1v62_70c ss_1v62_70c ff_1v98_0c ss_rc_low ff_rc_high
CROSSING_RUN = signoff sim -j 1 --samples 0 --out $(CROSSINGS)/$$bench.$$corner sweeps/crossings.toml $$bench --corner $$corner

# the two lanes share no bench, so at most two simulations run at once and none runs twice at once
# a missed row or a failed run stays in its record and does not stop the others
crossings: layout
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)
	git rev-parse --short HEAD > $(CROSSINGS)/commit
	for lane in "convert_tau ota ladder" "loop comparator strobe startup"; do \
		( for bench in $$lane; do \
			for corner in $(CROSSING_CORNERS); do \
				/usr/bin/time -f "cpu_s = %U + %S" -o $(CROSSINGS)/$$bench.$$corner.time \
					$(CROSSING_RUN) > $(CROSSINGS)/$$bench.$$corner.txt 2>&1; \
				echo "exit status $$?" >> $(CROSSINGS)/$$bench.$$corner.txt; \
				cat $(CROSSINGS)/$$bench.$$corner/spec/$$bench/$$corner/run.log \
					$(CROSSINGS)/$$bench.$$corner/spec/$$bench/$$corner/command.log 2>/dev/null \
					| grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+.0-9]' > $(CROSSINGS)/$$bench.$$corner.figures; \
			done; \
		done ) & \
	done; wait
	grep -h '^row ' $(CROSSINGS)/*.*.txt | tee $(CROSSINGS)/rows.txt
	@echo 'runs that missed a row or failed:'
	@grep -L '^exit status 0$$' $(CROSSINGS)/*.*.txt || true
