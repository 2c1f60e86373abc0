# kiln-gate build: logic first, then the column, the stimulus and the tests

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v
CELL_UDP := $(STDCELL)/verilog/sg13g2_udp.v

LOGIC := build/logic
RTL := rtl/kiln_always_on.sv rtl/kiln_switched.sv rtl/kiln_control.sv

.PHONY: crossings all setup logic-cosim logic-netlist logic-bench logic-reset logic-test clean column stimulus test

all: logic-cosim logic-netlist

# logic

# Icarus cannot parse the kit's whole cell file (edge paths with ifnone), so the cells the
# RTL instantiates are cut out of it.
KIT_CELLS := sg13g2_lgcp_1 sg13g2_inv_1

$(LOGIC)/kit_cells.v: $(CELL_VERILOG)
	@mkdir -p $(LOGIC)
	{ echo '`timescale 1ns/10ps'; for cell in $(KIT_CELLS); do \
	    awk "/^module $$cell /,/^endmodule/" $<; done; } > $@

$(LOGIC)/sg13g2_stdcell.spice: $(CELL_SPICE)
	@mkdir -p $(LOGIC)
	ln -sf $< $@

# The co-simulated build runs at a 1 ns precision. ngspice can step back by up to one time
# point after Icarus has moved on, and Icarus's shim reports any step back longer than its
# precision as an error, so a coarse precision keeps those benign step-backs quiet.
COSIM_SOURCES := $(addprefix $(LOGIC)/cosim/,$(notdir $(RTL)) kit_cells.v sg13g2_udp.v)

$(LOGIC)/cosim/%.sv: rtl/%.sv
	@mkdir -p $(LOGIC)/cosim
	sed 's#^`timescale .*#`timescale 1ns/1ns#' $< > $@

$(LOGIC)/cosim/kit_cells.v: $(LOGIC)/kit_cells.v
$(LOGIC)/cosim/sg13g2_udp.v: $(CELL_UDP)
$(LOGIC)/cosim/kit_cells.v $(LOGIC)/cosim/sg13g2_udp.v:
	@mkdir -p $(LOGIC)/cosim
	sed 's#^`timescale .*#`timescale 1ns/1ns#' $< > $@

$(LOGIC)/kiln_control.vvp: $(COSIM_SOURCES)
	iverilog -g2012 -s kiln_control -o $@ $^

logic-cosim: $(LOGIC)/kiln_control.vvp $(LOGIC)/sg13g2_stdcell.spice

# each power domain is synthesised as its own block
$(LOGIC)/%_cells.v: rtl/%.sv tools/logic_synth.tcl
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(LOGIC) TOP=$* yosys -q -l $(LOGIC)/yosys_$*.log -c tools/logic_synth.tcl

$(LOGIC)/kiln_logic_ao.sp: $(LOGIC)/kiln_always_on_cells.v tools/verilog_to_spice.py $(LOGIC)/sg13g2_stdcell.spice
	python3 tools/verilog_to_spice.py $< $(CELL_SPICE) $@ --module kiln_always_on --subckt kiln_logic_ao

$(LOGIC)/kiln_logic_sw.sp: $(LOGIC)/kiln_switched_cells.v tools/verilog_to_spice.py $(LOGIC)/sg13g2_stdcell.spice
	python3 tools/verilog_to_spice.py $< $(CELL_SPICE) $@ --module kiln_switched --subckt kiln_logic_sw

logic-netlist: $(LOGIC)/kiln_logic_ao.sp $(LOGIC)/kiln_logic_sw.sp

TB_SOURCES := $(RTL) $(LOGIC)/kit_cells.v $(CELL_UDP)

$(LOGIC)/kiln_control_tb.vvp: tests/logic/kiln_control_tb.sv $(TB_SOURCES)
	iverilog -g2012 -s kiln_control_tb -o $@ $< $(TB_SOURCES)

$(LOGIC)/kiln_control_reset_tb.vvp: tests/logic/kiln_control_reset_tb.sv $(TB_SOURCES)
	iverilog -g2012 -s kiln_control_reset_tb -o $@ $< $(TB_SOURCES)

logic-bench: $(LOGIC)/kiln_control_tb.vvp
	vvp -n $<

logic-reset: $(LOGIC)/kiln_control_reset_tb.vvp
	vvp -n $<

logic-test:
	python3 -m pytest -q tests/test_verilog_to_spice.py

clean:
	rm -rf build/logic

# column

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

setup:
	bash tools/setup.sh

# the column capturing and reading two patterns at the typical corner
column: setup all
	signoff sim signoff/kiln_gate.toml column --corner tt --samples 0

stimulus: tools/column_stimulus.py
	python3 tools/column_stimulus.py
	python3 tools/column_stimulus.py --hits-after 4.6 4.9 --deck tests/cases/column_stimulus_arm_photons.sp

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold ff_hot_low ss_hot_low ff_cold_high ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := pixel dead_time sense_amp sampler gate_gen power_switch

crossings: setup all layout
	@for corner in $(CROSSINGS); do \
	    signoff sim tools/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	        --out build/crossings/$$corner || exit 1; \
	done

# sign-off of every configuration, then the Python tests; the open items are printed either way.
# The configurations run side by side, each into its own log, printed once both are done, so the
# strip's short run fills cores that the column's last benches leave idle.
test: setup all
	@status=0; mkdir -p build/test; \
	for config in $(SIGNOFF_CONFIGS); do \
	    log=build/test/$$(basename $$config .toml); rm -f $$log.log $$log.status; \
	    { signoff run $$config > $$log.log 2>&1; echo $$? > $$log.status; } & \
	done; wait; \
	for config in $(SIGNOFF_CONFIGS); do \
	    log=build/test/$$(basename $$config .toml); cat $$log.log; \
	    [ "$$(cat $$log.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	python3 -m pytest -q tests || status=1; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; \
	exit $$status

# layout

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout strip-plot

build/gds/kiln_strip.gds: tools/draw_strip.py | setup
	$(LAYOUT_PYTHON) tools/draw_strip.py --out $@

layout: build/gds/kiln_strip.gds

# doc/strip_layout.png is committed; remake it after a change to the layout
strip-plot: tools/draw_strip.py
	$(LAYOUT_PYTHON) tools/draw_strip.py --out build/gds/kiln_strip.gds --plot doc/strip_layout.png

# the column and the sign-off simulate the extracted strip
column test: layout

# datasheet figures, outside CI: the window edge's jitter estimate at every corner, the sense
# amplifier's untrimmed offset under mismatch, and the plots drawn from the last sign-off run
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
OFFSET_CORNERS := tt ss_cold ff_hot
OFFSET_JOBS ?= 2
PLOT_ENV := build/plotenv

.PHONY: jitter offset plots margin-mismatch

# gate_delay_margin_mismatch with all eight samples, on the configuration's draw and on a second
# one; the sign-off runs four. Each run's table stays in build/margin.
MARGIN_SEEDS := default 4242

margin-mismatch: setup all layout
	@mkdir -p build/margin; status=0; for seed in $(MARGIN_SEEDS); do \
	    flag=$$( [ $$seed = default ] || echo "--seed $$seed" ); \
	    signoff sim signoff/kiln_gate.toml trim --corner ss_cold,ff_hot --samples 8 $$flag \
	        --out build/margin/$$seed -j 4 > build/margin/$$seed.log 2>&1 || status=1; \
	    cat build/margin/$$seed.log; \
	done; exit $$status

jitter: setup all
	@for corner in $(CORNERS); do \
	    signoff sim signoff/kiln_gate.toml jitter --corner $$corner --samples 0 \
	        --out build/jitter/$$corner -j 1 || exit 1; \
	done

offset: setup all layout
	@for corner in $(OFFSET_CORNERS); do \
	    signoff sim signoff/kiln_gate.toml sense_amp --corner $$corner --samples 30 \
	        --out build/offset/$$corner -j $(OFFSET_JOBS) || exit 1; \
	done

# matplotlib serves the plots alone, so it lives in a virtual environment of its own
$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib

plots: $(PLOT_ENV)/bin/python
	$(PLOT_ENV)/bin/python tools/plots.py --run build/signoff/kiln_gate --out doc

# the control logic's two parts through the kit's OpenROAD flow, timed at slow and fast
.PHONY: logic-flow

logic-flow:
	SIGNOFF_DIR=build/logic_flow/make bash tools/logic_flow.sh
