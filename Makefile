# kudu-quad build

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_DIR := build/logic

.PHONY: all deps decoder test-logic layout layout-png rules test-rules

all: decoder layout

# Debian packages that the build, tests and plots use; installs only what is missing
PACKAGES := tcl tcllib patch gawk gnuplot-nox
deps:
	@missing=""; for package in $(PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "installing$$missing"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null; \
	fi

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Drawn core, GDS with EXTBlock over the rppd bodies
# Magic's exit status does not report a failed script, so the script deletes its GDS on failure.
layout:
	rm -f build/layout/kq_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kq_core.tcl </dev/null
	test -s build/layout/kq_core.gds

# Picture of the core for the notes
layout-png: layout
	$(PYTHON_EXE) layout/kq_render.py build/layout/kq_core.gds doc/kq_core_layout.png 1400

# The project's own checks of LU.b and the wide-line spacing on the drawn core
rules: layout
	$(PYTHON_EXE) scripts/kq_rules.py build/layout/kq_core.gds

# Tests of the rule checks and of the phase-net balance bench
test-rules:
	$(PYTHON_EXE) tests/rules/kq_rules_test.py
	$(PYTHON_EXE) tests/rules/kq_balance_test.py

# Band decoder gate netlist
decoder: $(LOGIC_DIR)/kq_band_decoder.v $(LOGIC_DIR)/kq_band_decoder.spice

$(LOGIC_DIR)/kq_band_decoder.v $(LOGIC_DIR)/kq_band_decoder.json &: rtl/kq_band_decoder.sv rtl/kq_band_decoder_synth.tcl
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp KQ_LOGIC_DIR=$(LOGIC_DIR) yosys -q -l $(LOGIC_DIR)/synth.log -c rtl/kq_band_decoder_synth.tcl
	sed -n '/cells$$/,/^$$/p' $(LOGIC_DIR)/cells.txt

$(LOGIC_DIR)/kq_band_decoder.spice: $(LOGIC_DIR)/kq_band_decoder.json rtl/kq_netlist_spice.tcl
	tclsh rtl/kq_netlist_spice.tcl $< $(STDCELL_SPICE) $@

# Logic and band table tests
test-logic: deps decoder
	tclsh tests/logic_tests.tcl

# Measurement script tests
.PHONY: test test-measure quad gamma-table
test-measure: deps
	tclsh tests/measure/run.tcl

# The band decoder through the stock OpenROAD flow, with its slacks at the slow and fast corners
.PHONY: flow test-flow
flow: deps decoder
	flow/kq_flow.sh

# Tests of the slack script on the routed decoder: constraints that leave outputs untimed must fail
test-flow: flow
	tests/flow/run.sh

# Tests of the model, its parameter extraction and the signed comparison
.PHONY: test-model logic-bench model-sweep model-lo-amplitude
test-model: deps
	tclsh tests/model/run.tcl

# The logic bench and the reset test of the model, with the decoder's RTL and gate netlist
logic-bench: deps decoder
	benches/logic/kq_logic.sh

# Held figure: the model over the whole band at typical, 10 MHz apart, from model bench runs
# at one frequency inside each band code (16 whole-circuit runs); outside CI, results in the
# design notes
SWEEP_DIR := build/model_sweep
model-sweep: deps decoder
	rm -rf $(SWEEP_DIR)
	signoff sim signoff/kudu_quad.toml model --corner typ \
	    --at freq_ghz=4.935,5.042,5.185,5.328,5.471,5.614,5.757,5.864 -j 8 --out $(SWEEP_DIR)/runs \
	    | grep '^model'
	tclsh scripts/kq_model_sweep.tcl $(SWEEP_DIR)/runs/spec/model $(SWEEP_DIR) | tee $(SWEEP_DIR)/worst.txt
	gnuplot -e "datafile='$(SWEEP_DIR)/sweep.txt'; outfile='doc/plots/model_sweep_typ.png'" scripts/kq_model_sweep.gp

# Held figure: phase against LO amplitude from the model, at one settled point of each corner.
# The model bench runs at 0.28, 0.34, 0.4, 0.48 and 0.56 V peak-to-peak per side (20 points,
# 40 whole-circuit runs); the model is made of the 0.28, 0.4 and 0.56 V sets and checked at
# 0.34 and 0.48 V, whose parameters it does not read. Outside CI; results in the design notes.
LO_DIR := build/model_lo
LO_VPP := 0.28,0.34,0.4,0.48,0.56
LO_FIT := 0.28,0.4,0.56
LO_POINTS := typ:5.4 slow_cold:4.9 slow_hot:5.4 fast_cold:5.9
LO_JOBS ?= 4
model-lo-amplitude: deps decoder
	rm -rf $(LO_DIR)
	mkdir -p $(LO_DIR)/logs
	for point in $(LO_POINTS); do \
	    corner=$${point%%:*}; freq=$${point##*:}; \
	    signoff sim signoff/kudu_quad.toml model --corner $$corner --at freq_ghz=$$freq \
	        --at lo_vpp=$(LO_VPP) -j $(LO_JOBS) --out $(LO_DIR)/runs/$$corner > $(LO_DIR)/logs/$$corner.log 2>&1; \
	    echo "$$corner $$freq GHz: signoff sim exit $$? (a run that did not settle has no figures)"; \
	done
	tclsh scripts/kq_model_lo_amplitude.tcl $(LO_DIR)/runs $(LO_DIR) $(LO_FIT) | tee $(LO_DIR)/result.txt
	gnuplot -e "dir='$(LO_DIR)'; outfile='doc/plots/model_lo_amplitude.png'" scripts/kq_model_lo_amplitude.gp

# Every test of the project
test: test-logic test-measure test-model test-rules rules test-flow

# Main job: the whole circuit at typical and 5.4 GHz
quad: deps decoder
	signoff sim signoff/kudu_quad.toml quad --corner typ --at freq_ghz=5.4 --samples 0

# Datasheet curves from the last sign-off run
.PHONY: plots
plots: deps
	tclsh scripts/kq_plots.tcl build/signoff/kudu_quad/spec doc/plots

# Crossing runs: quad and startup at 5.9 GHz at the six corners that the locked ones leave out
# Outside CI; the results are recorded in the design notes, failures too.
.PHONY: crossings
crossings: decoder
	signoff run benches/kq_crossings.toml -j 4

# Gamma table of the link inverter pairs in the whole circuit: every corner and the three
# test frequencies (codes 0, 4, 7)
gamma-table: decoder
	mkdir -p build
	signoff sim signoff/kudu_quad.toml gm_eff --corner typ,slow_cold,slow_hot,fast_cold \
	    --at freq_ghz=4.9,5.4,5.9 -j 2 --out build/gamma | grep '^gm_eff' | tee build/gamma_table.txt
