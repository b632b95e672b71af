XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS       := ota cmfb bias cap_bank bottom_switches comparator ladder
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
XSCHEM      := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
CTRL_RTL    := rtl/asscyc10_ctrl.sv rtl/asscyc10_combiner.sv rtl/asscyc10_clock_gate.sv
MODEL_SV    := model/asscyc10_analog_model.sv model/asscyc10_model.sv model/asscyc10_model_harness.sv

.PHONY: datasheet all netlists layout layout-png lvs-netlist logic logic-bench model unit rtl-tests gates-check gating-check test convert clean

all: netlists logic layout convert

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ra_core.gds build/lvs/ra_core.spice build/extracted/ra_core_merged.spice

build/layout/ra_core.gds: layout/ra_core.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ra_core.tcl > build/layout/ra_core.log 2>&1 || { tail build/layout/ra_core.log; exit 1; }
	@test -s $@ || { echo "no GDS in $@"; exit 1; }

# extraction of the drawn core that the benches simulate: Magic gives every finger its own
# instance, so parallel fingers are merged into one with m, which the kit's mismatch scales
build/extracted/ra_core_merged.spice: build/layout/ra_core.gds build/lvs/ra_core.spice python/merge_parallel.py
	signoff extract signoff/ra_core.toml ra_core
	python3 python/merge_parallel.py build/extracted/ra_core.spice $@

# picture of the drawn core for the documents, committed with its script
PYTHON_EXE  ?= python3

layout-png: doc/ra_core_layout.png

doc/ra_core_layout.png: build/layout/ra_core.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< $@

# netlist of the drawn core for LVS: the design netlists less their wiring estimates
# (capacitors named cwire), which the layout replaces
lvs-netlist: build/lvs/ra_core.spice

build/lvs/ra_core.spice: spice/ra_core.spice build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/cap_bank.spice
	@mkdir -p build/lvs
	grep -hiv '^cwire' $^ > $@

# control logic: synthesis, gate-level and register-transfer co-simulation builds
logic: build/synth/asscyc10_ctrl.v build/cosim/asscyc10_gates.vvp build/cosim/asscyc10_rtl.vvp model logic-bench

build/synth/asscyc10_ctrl.v build/synth/asscyc10_ctrl_gates.v &: flow/synth.tcl flow/clock_gate_map.v $(CTRL_RTL)
	@mkdir -p build/synth
	yosys -q -l build/synth/synth.log -c flow/synth.tcl

build/cosim/asscyc10_gates.vvp: build/synth/asscyc10_ctrl.v rtl/asscyc10_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -DACTIVITY -DRECORD -s asscyc10_cosim -o $@ $(CELL_MODELS) $^ 2>$@.log || { cat $@.log; exit 1; }

build/cosim/asscyc10_rtl.vvp: $(CTRL_RTL) rtl/asscyc10_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -DRECORD -s asscyc10_cosim -o $@ $^

# real-number model of the macro around the control logic
# The python runs the logic as elaborated by yosys, which Icarus simulates four times faster than
# the source, because the phase functions of the source cost a call each on every cycle. The
# source build stays for comparison.
model: build/model/asscyc10_model.vvp build/model/asscyc10_model_rtl.vvp

build/model/asscyc10_ctrl.v: $(CTRL_RTL)
	@mkdir -p build/model
	yosys -q -l build/model/elaborate.log -p 'read_slang $(CTRL_RTL) --top asscyc10_ctrl; hierarchy -check -top asscyc10_ctrl; proc; opt; techmap -map +/techmap.v t:$$bwmux; opt_clean; check -assert; write_verilog -noattr $@'

build/model/asscyc10_model.vvp: build/model/asscyc10_ctrl.v rtl/asscyc10_combiner.sv rtl/asscyc10_clock_gate.sv $(MODEL_SV)
	iverilog -g2012 -s asscyc10_model_harness -o $@ $^

build/model/asscyc10_model_rtl.vvp: $(CTRL_RTL) $(MODEL_SV)
	@mkdir -p build/model
	iverilog -g2012 -s asscyc10_model_harness -o $@ $^

# self-checking bench of the source around the model, and the reset test of source and gates
logic-bench: build/sim/logic_tb.vvp build/sim/logic_reset_tb.vvp

build/sim/logic_tb.vvp: $(CTRL_RTL) model/asscyc10_analog_model.sv tests/rtl/logic_tb.sv
	@mkdir -p build/sim
	iverilog -g2012 -s logic_tb -o $@ $^

build/sim/logic_reset_tb.vvp: build/synth/asscyc10_ctrl_gates.v $(CTRL_RTL) tests/rtl/logic_reset_tb.sv
	@mkdir -p build/sim
	iverilog -g2012 -s logic_reset_tb -o $@ $(CELL_MODELS) $^ 2>$@.log || { cat $@.log; exit 1; }

build/sim/ctrl_gates_tb.vvp: build/synth/asscyc10_ctrl_gates.v $(CTRL_RTL) tests/rtl/ctrl_gates_tb.sv
	@mkdir -p build/sim
	iverilog -g2012 -s ctrl_gates_tb -o $@ $(CELL_MODELS) $^ 2>$@.log || { cat $@.log; exit 1; }

build/sim/combiner_tb.vvp: rtl/asscyc10_combiner.sv rtl/asscyc10_clock_gate.sv tests/rtl/combiner_tb.sv
	@mkdir -p build/sim
	iverilog -g2012 -s combiner_tb -o $@ $^

build/sim/combiner_untrimmed_tb.vvp: rtl/asscyc10_combiner.sv rtl/asscyc10_clock_gate.sv tests/rtl/combiner_tb.sv
	@mkdir -p build/sim
	iverilog -g2012 -s combiner_tb -P combiner_tb.TRIM=0 -o $@ $^

build/sim/ctrl_gating_tb.vvp: $(CTRL_RTL) tests/cases/ungated/asscyc10_ctrl_ungated.sv \
		tests/cases/ungated/asscyc10_combiner_ungated.sv tests/rtl/ctrl_gating_tb.sv
	@mkdir -p build/sim
	iverilog -g2012 -s ctrl_gating_tb -o $@ $^

gates-check: build/sim/ctrl_gates_tb.vvp
	vvp -n $<

# the clock-gated logic against its ungated form, over conversions, a reset and idle starts
gating-check: build/sim/ctrl_gating_tb.vvp
	vvp -n $<

# the untrimmed case must miss the code-width bar, so it is expected to fail
rtl-tests: build/sim/combiner_tb.vvp build/sim/combiner_untrimmed_tb.vvp gates-check gating-check
	vvp -n build/sim/combiner_tb.vvp | tee build/sim/combiner.log
	grep -q '^code widths *within' build/sim/combiner.log
	vvp -n build/sim/combiner_untrimmed_tb.vvp | tee build/sim/combiner_untrimmed.log
	grep -q '^code widths *outside' build/sim/combiner_untrimmed.log

unit: logic
	python3 -m unittest discover -s tests -v

# results table and plots of the datasheet, from the last sign-off run (needs matplotlib)
RUN_NAME ?= the last sign-off run

datasheet: python/datasheet.py
	python3 python/datasheet.py build/signoff/asscyc10 "$(RUN_NAME)"

# a few inputs at typical, as a first look at the converter
convert: netlists logic
	python3 benches/convert.py

test: netlists logic layout unit rtl-tests
	bash .ci/signoff

clean:
	rm -rf build
