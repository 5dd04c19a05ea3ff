# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of lubin-edge
# ------------------------------------------------------------------------------

PYTHON      ?= python3
PYTHON_EXE  ?= /opt/eda/bin/python3
NGSPICE_SRC := /usr/local/share/ngspice/scripts/src
COSIM       := build/cosim/lubin_ctrl_cosim.so
LINE_OSDI   := build/model/lubin_line.osdi
RTL         := rtl/lubin_clock_gate.sv rtl/lubin_sync.sv rtl/lubin_gear.sv \
               rtl/lubin_steps.sv rtl/lubin_table.sv rtl/lubin_search.sv rtl/lubin_ctrl.sv
ASAP7_LIB   ?= /opt/orfs/flow/platforms/asap7/lib/NLDM

.PHONY: all cosim model test synth reset-test tables line-fit signoff loop-tt plots steps fine-line-records \
        crossings wire-loads detector-records detector-contributions worst-seed-loop flow \
        layout-plot clean

all: cosim model build/synth/lubin_ctrl.v

# ------------------------------------------------------------------------------
# Controller under d_cosim
# ------------------------------------------------------------------------------
# vlnggen's shim selects port bits with a plain int shift, which aliases bits
# from 32 up and does not compile for the wrapper's 308-bit output. A copy that
# reads and writes bits through accessors for any width is built in its place,
# and the build stops if any plain shift is left.

SHIM        := build/cosim/src/verilator_shim.cpp

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/lubin_ctrl_cosim.sv rtl/verilator_shim.patch
	rm -rf build/cosim
	mkdir -p build/cosim/src
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp build/cosim/src/
	patch -s -F 0 -r - -o $(SHIM) $(NGSPICE_SRC)/verilator_shim.cpp rtl/verilator_shim.patch
	test "$$(grep -c 'port_bit(topp->name' $(SHIM))" -eq 6
	! grep -n '(1 << ' $(SHIM)
	ln -sf ../../rtl/lubin_ctrl_cosim.sv build/cosim/lubin_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv $(addprefix ../../,$(RTL)) lubin_ctrl_cosim.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# ------------------------------------------------------------------------------
# Behavioural line
# ------------------------------------------------------------------------------

model: $(LINE_OSDI)

$(LINE_OSDI): model/lubin_line.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Controller synthesis and reset test
# ------------------------------------------------------------------------------
# Synthesis maps onto the slow-corner LVT Liberty of the kit's stock flow and
# keeps out the cells that the flow marks dont_use, so the count matches the
# cells that the flow will place. Two-input muxes are mapped onto AO22 before
# the final ABC run, because the kit has no mux cell (rtl/asap7_mux2_map.v).
# The clock gates come from rtl/asap7_clock_gate.v, which puts the kit's ICG
# cell in place of the behavioural latch and gate.

SYNTH_RTL   := rtl/asap7_clock_gate.v $(filter-out rtl/lubin_clock_gate.sv,$(RTL))
SYNTH_LIBS  := $(addprefix $(ASAP7_LIB)/, \
                 asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz \
                 asap7sc7p5t_AO_LVT_SS_nldm_211120.lib.gz \
                 asap7sc7p5t_OA_LVT_SS_nldm_211120.lib.gz \
                 asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz \
                 asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib)
SYNTH_MAP   := $(addprefix -liberty ,$(SYNTH_LIBS)) \
               -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
SYNTH_GATES := AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX
SYNTH_ABC   := +strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;&get,-n;&dch,-f;&nf,-R,1000;&put

# cells, flops and clock gates of the mapped controller
synth: build/synth/lubin_ctrl.v
	@awk '/Number of cells:/ && !n {n = $$NF} / cells$$/ && !n {n = $$1} \
	  /\$$mem/ {m += $$1} /DFF[A-Z]*x[0-9]+_ASAP7/ {f += $$1} /ICGx[0-9]+_ASAP7/ {g += $$1} \
	  /Chip area/ && !a {a = $$NF} \
	  END {if (n == "" || a == "" || m) exit 1; print "cells = " n; print "flops = " f + 0; \
	       print "clock_gates = " g + 0; print "area_um2 = " a}' build/synth/stat.txt

build/synth/lubin_ctrl.v: $(SYNTH_RTL) rtl/asap7_mux2_map.v
	mkdir -p build/synth
	yosys -l build/synth/yosys.log -q -p "$(foreach lib,$(SYNTH_LIBS),read_liberty -lib $(lib);) \
	  read_slang $(SYNTH_RTL) --top lubin_ctrl; \
	  synth -top lubin_ctrl -flatten; opt -full; share -aggressive; opt -full; \
	  dfflibmap $(SYNTH_MAP); abc -g $(SYNTH_GATES); \
	  techmap -map rtl/asap7_mux2_map.v; opt_merge; \
	  abc $(SYNTH_MAP) -script \"$(SYNTH_ABC)\"; opt_clean; \
	  tee -q -o build/synth/stat.txt stat $(addprefix -liberty ,$(SYNTH_LIBS)); \
	  write_verilog -noattr $@"

# controller through the kit's stock OpenROAD flow, as the flow bench runs it
# under sign-off, in build/flow; about 18 minutes on two threads
flow:
	$(PYTHON) benches/flow.py

# picture of the routed controller from the last make flow, or from the GDS
# named by LAYOUT_GDS (sign-off's is under
# build/signoff/lubin_edge/spec/flow/tt_0p700v_25c/work/results); the klayout
# module is in $(PYTHON_EXE)
LAYOUT_GDS  ?=

layout-plot:
	$(PYTHON_EXE) tools/layout_plot.py $(LAYOUT_GDS) --out doc/plots/controller_layout.png

reset-test:
	mkdir -p build/reset
	iverilog -g2012 -o build/reset/lubin_reset_tb.vvp -s lubin_reset_tb \
	  $(RTL) benches/logic/lubin_reset_tb.sv 2> build/reset/iverilog.log \
	  || { cat build/reset/iverilog.log; exit 1; }
	vvp -n build/reset/lubin_reset_tb.vvp | tee build/reset/run.log
	grep -q '^unknown_outputs = [0-9]' build/reset/run.log

# ------------------------------------------------------------------------------
# Tests and tables
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) tools/device_tables.py --out tables

# fast- and slow-corner line laws of the logic bench, from transistor line
# tables; 11 to 14 minutes a corner on three threads
line-fit:
	$(PYTHON) tools/line_fit.py --corners ff ss

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: all
	signoff run signoff/lubin_edge.toml -j $(shell nproc)

loop-tt: all
	signoff sim signoff/lubin_edge.toml loop --corner tt_0p700v_25c

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# plots reads the loop, line and jitter runs that the last whole sign-off
# left, and needs matplotlib. The jitter figure is drawn by a second call, so
# the other figures are already written when a jitter run is missing.
SPEC_RUNS   = build/signoff/lubin_edge/spec

plots:
	$(PYTHON) tools/plots.py $(SPEC_RUNS)/loop/*_* --line $(SPEC_RUNS)/line/*_* --out doc/plots
	$(PYTHON) tools/plots.py --jitter $(SPEC_RUNS)/jitter/*_* --out doc/plots

# behavioural loop, then the lines, the detectors and the whole top as
# transistors, at tt; about 45 minutes on two threads
steps: all
	$(PYTHON) tools/step_decks.py --run

# fine line delay law, duty-capture pairs, power, supply sensitivity, code
# changes and mismatch at tt, ss and ff, written to doc/records/fine_line.md;
# 146 CPU-minutes in the run of 2026-12-23 09:34, 23 minutes with RECORD_JOBS=7
RECORD_JOBS ?= 3
fine-line-records:
	$(PYTHON) benches/blocks/fine_line_records.py -j $(RECORD_JOBS)

# detector thresholds at tt, ss and ff over three tile loads, written to
# doc/records/detector.md; about 8 minutes on two threads
detector-records:
	$(PYTHON) benches/blocks/detector_records.py

# offset shift of each detector device alone at +15 mV, with the root sum of
# squares beside the mismatch bench's 40 seeds, at ss; about 9 CPU-minutes in
# the run of 2026-12-24 22:04
detector-contributions:
	$(PYTHON) tools/detector_contributions.py --corner ss

# transistor loop at tt with the worst seed of the fine line records, written
# to doc/records/worst_seed_loop.md; 24 CPU-minutes in the run of 2026-12-23 10:06
worst-seed-loop: all
	$(PYTHON) tools/worst_seed_loop.py

# line, detector and divider benches at the four crossings, written to
# doc/records/crossings.md; about 67 CPU-minutes in the runs of 2026-12-23 14:50
crossings: all
	$(PYTHON) tools/corner_runs.py crossings -j 4

# line, detector and loop benches at ss with the wire loads as drawn and
# doubled, written to doc/records/wire_loads.md; about 80 CPU-minutes in the runs of
# 2026-12-23 14:50
wire-loads: all
	$(PYTHON) tools/corner_runs.py wire-loads -j 6

clean:
	rm -rf build
