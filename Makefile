# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of lubin-edge
# ------------------------------------------------------------------------------

PYTHON      ?= python3
NGSPICE_SRC := /usr/local/share/ngspice/scripts/src
COSIM       := build/cosim/lubin_ctrl_cosim.so
LINE_OSDI   := build/model/lubin_line.osdi
RTL         := rtl/lubin_gear.sv rtl/lubin_ctrl.sv

.PHONY: all cosim model test tables signoff loop-tt plots steps clean

all: cosim model

# ------------------------------------------------------------------------------
# Controller under d_cosim
# ------------------------------------------------------------------------------
# vlnggen's shim selects port bits with a plain int shift, so bits from 32 up
# alias onto the low ones. A copy with a 64-bit shift is built in its place.

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/lubin_ctrl_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim/src
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp build/cosim/src/
	sed 's/(1 << /(1ULL << /' $(NGSPICE_SRC)/verilator_shim.cpp > build/cosim/src/verilator_shim.cpp
	grep -q '1ULL << ' build/cosim/src/verilator_shim.cpp
	ln -sf ../../rtl/lubin_ctrl_cosim.sv build/cosim/lubin_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv ../../rtl/lubin_gear.sv ../../rtl/lubin_ctrl.sv lubin_ctrl_cosim.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# ------------------------------------------------------------------------------
# Behavioural line
# ------------------------------------------------------------------------------

model: $(LINE_OSDI)

$(LINE_OSDI): model/lubin_line.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests and tables
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) tools/device_tables.py --out tables

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: all
	signoff run signoff/lubin_edge.toml -j 8

loop-tt: all
	signoff sim signoff/lubin_edge.toml loop --corner tt_0p700v_25c

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# plots reads the loop runs that the last whole sign-off left; matplotlib is
# needed here only.

plots:
	$(PYTHON) tools/plots.py build/signoff/lubin_edge/spec/loop/*_* --out doc/plots

# behavioural loop, then the lines, the detectors and the whole top as
# transistors, at tt; about 45 minutes on two threads
steps: all
	$(PYTHON) tools/step_decks.py --run

clean:
	rm -rf build
