# kudu-quad build

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_DIR := build/logic

.PHONY: all deps decoder test-logic

all: decoder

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

# Every test of the project
test: test-logic test-measure

# Main job: the whole circuit at typical and 5.4 GHz
quad: deps decoder
	signoff sim signoff/kudu_quad.toml quad --corner typ --at freq_ghz=5.4 --samples 0

# Gamma table of a bare link inverter: every corner, the three test frequencies (codes 0, 4, 7)
# and the drive of link A (0.3) and link B (0.16)
gamma-table: decoder
	mkdir -p build
	signoff sim signoff/kudu_quad.toml gm_eff --corner typ,slow_cold,slow_hot,fast_cold \
	    --at freq_ghz=4.9,5.4,5.9 --at amp=0.3,0.16 -j 2 --out build/gamma | grep '^gm_eff' | tee build/gamma_table.txt
