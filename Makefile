# Laitro build

PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := dco_stage dco_band_bit dco_dac_unit dco_output \
         divider_cell divider_retime divider_modulus \
         dtc bbpd pfd bias clock_buffer reference_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test loop clean

all: netlists

netlists: $(NETLISTS)

# xschem keeps its settings under HOME, which CI leaves empty. The kit's MIM symbol writes no mult, while the
# kit's models divide the mismatch by its square root, so every device gets mult equal to its m afterwards.
build/netlist/%.spice: xschem/%.sch bench/netlist_mult.py
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/netlist) $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }
	$(PYTHON) -m bench.netlist_mult $@

test: all
	$(PYTHON) -m pytest -q tests

# The long targets print a line as each ngspice run starts and ends, with its corner and CPU
loop: all
	$(PYTHON) -m bench.follow signoff sim signoff/laitro.toml loop --corner tt

clean:
	rm -rf build

# logic
RTL := $(wildcard rtl/*.sv)
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

.PHONY: cosim lint synth-check

all: cosim

cosim: build/cosim/laitro_cosim.so

# The installed shim reads output bits with an int shift, so bits 32 and up of
# the 54-bit output vector come back as bits 0 and up. vlnggen takes the shim
# from the working folder first, so we build from a copy that shifts 64 bits.
build/cosim/laitro_cosim.so: $(RTL) rtl/cosim/laitro_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim/src
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp build/cosim/src/
	sed 's/(1 << /(1ULL << /' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp >build/cosim/src/verilator_shim.cpp
	cd build/cosim && ngspice -- vlnggen -Wall --top-module laitro_cosim \
	  $(abspath $(RTL) rtl/cosim/laitro_cosim.sv) >vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

lint:
	verilator --lint-only -Wall --top-module laitro_logic $(RTL)
	verilator --lint-only -Wall --top-module laitro_cosim $(RTL) rtl/cosim/laitro_cosim.sv
	verilator --lint-only -Wall --top-module laitro_cosim_settling $(RTL) model/settling/divider_fit.sv \
	  model/settling/laitro_cosim_settling.sv

# LMS residual gain error from the exact k on the five LMS channels of the first-cut corner
LMS_CHANNELS := 9p95 8p0625 9p3 9p5 9p7

.PHONY: logic-lms

logic-lms: build/model/Vlaitro_model
	@mkdir -p build/logic-lms
	@for run in $(LMS_CHANNELS); do \
	  build/model/Vlaitro_model +corner=tests/cases/model_corner_first_cut.txt +run=tests/cases/rtl_lms_$$run.txt \
	    +csv=build/logic-lms/$$run.csv >build/logic-lms/$$run.txt 2>&1 || { cat build/logic-lms/$$run.txt; exit 1; }; \
	  printf '%s ' $$run; grep 'lms_gain_error_pct\|first_lock_cycle' build/logic-lms/$$run.txt | tr '\n' ' '; echo; \
	done

# The logic around the behavioural loop of tests/rtl/loop_tb.sv, one line of figures a case
.PHONY: logic-loop

logic-loop:
	@mkdir -p build/logic-loop
	@iverilog -g2012 -o build/logic-loop/loop_tb.vvp tests/rtl/loop_tb.sv $(RTL) 2>build/logic-loop/iverilog.log \
	  || { cat build/logic-loop/iverilog.log; exit 1; }
	@grep -v '^#' tests/rtl/loop_cases.txt | while read name args; do \
	  vvp -n build/logic-loop/loop_tb.vvp $$args >build/logic-loop/$$name.txt || exit 1; \
	  printf '%s ' $$name; grep 'first_lock_cycle\|lock_losses\|relock_cycle\|cal_fail_cycle\|^k =\|^band =\|search_band\|search_end\|band_step\|worst_after_lock' \
	    build/logic-loop/$$name.txt | sed 's/ = /=/' | tr '\n' ' '; echo; \
	done

SYNTH_CHECK := read_slang $(RTL); synth -top laitro_logic; check -assert; \
  select -assert-none t:$$_DLATCH* t:$$dlatch*; tee -o build/synth-check.stat stat

synth-check:
	mkdir -p build
	yosys -q -l build/synth-check.log -p '$(SYNTH_CHECK)'
	cat build/synth-check.stat

# model
MODEL_SOURCES := model/laitro_model_pkg.sv model/laitro_model.sv
MODEL_CASES := tests/cases
MODEL_CORNER := $(MODEL_CASES)/model_corner_first_cut.txt
MODEL_RUNS := build/model/runs

.PHONY: model model-runs

all: model

model: build/model/Vlaitro_model

# Tests and benches start builds of their own, so each build has its own folder and the
# binary is swapped in whole
build/model/Vlaitro_model: $(MODEL_SOURCES) $(wildcard rtl/*.sv)
	@mkdir -p build/model
	@work=build/model/obj.$$$$; \
	verilator --binary --timing -Wno-fatal --build-jobs 1 --top-module laitro_model -Mdir $$work \
	  -o Vlaitro_model $(MODEL_SOURCES) $(wildcard rtl/*.sv) >$$work.log 2>&1 \
	  || { cat $$work.log; rm -rf $$work $$work.log; exit 1; }; \
	cp $$work/Vlaitro_model $@.$$$$ && mv -f $@.$$$$ $@; \
	mv -f $$work.log build/model/verilator.log; rm -rf $$work

# Every run stops make on a model assertion, which exits non-zero
model-runs: build/model/Vlaitro_model
	@mkdir -p $(MODEL_RUNS)
	@for run in loop 9p3 9p5 9p7; do \
	  echo "model run $$run"; \
	  build/model/Vlaitro_model +corner=$(MODEL_CORNER) +run=$(MODEL_CASES)/model_run_$$run.txt \
	    +csv=$(MODEL_RUNS)/$$run.csv >$(MODEL_RUNS)/$$run.txt 2>&1; \
	  status=$$?; grep ' = \|failed' $(MODEL_RUNS)/$$run.txt; \
	  test $$status -eq 0 || exit 1; \
	done

# Corner file of the logic bench, from the tt block benches of a blocks run
SIGNOFF_CONFIG ?= signoff/laitro.toml
SIGNOFF_NAME ?= laitro
BLOCKS_RUN = build/signoff/$(SIGNOFF_NAME).sim.blocks/spec/blocks
MODEL_BLOCKS := dco,dtc,divider,detectors

.PHONY: logic-corner channel-sweep

# signoff sim exits 1 on a part of the blocks, because the rows of the blocks left out go unmeasured.
# The corner file's writer then fails on any block result that is missing, the noise budget's included.
LOGIC_CORNER_BLOCKS := $(MODEL_BLOCKS),noise_budget

logic-corner: netlists build/model/Vlaitro_model
	-LAITRO_BLOCKS=$(LOGIC_CORNER_BLOCKS) signoff sim $(SIGNOFF_CONFIG) blocks --corner tt
	$(PYTHON) -m bench.model logic-corner $(BLOCKS_RUN)/tt $(MODEL_CASES)/logic_corner_tt.txt

# Cold starts over 8.0 to 10.0 in eighth-band steps at each corner, outside CI. Each corner's
# block run has its own folder, because a run empties the folder it is given. SWEEP_BLOCKS=no
# takes the block runs already in place, and SWEEP_FOLDERS names other tt, ss and ff block
# folders, for example those of a CI run.
SWEEP_BLOCKS ?= yes
SWEEP_RUNS := build/model/sweep_blocks
SWEEP_FOLDERS ?= $(foreach corner,tt ss ff,$(SWEEP_RUNS)/$(corner)/spec/blocks/$(corner))

channel-sweep: netlists build/model/Vlaitro_model
	test "$(SWEEP_BLOCKS)" = no || for corner in tt ss ff; do \
	  LAITRO_BLOCKS=$(MODEL_BLOCKS) $(PYTHON) -m bench.follow signoff sim $(SIGNOFF_CONFIG) blocks --corner $$corner \
	    --out $(SWEEP_RUNS)/$$corner; \
	done
	$(PYTHON) -m bench.model channel-sweep doc/notes/model-channel-sweep.md $(SWEEP_FOLDERS)

# settling run
SETTLING := model/settling/divider_fit.sv model/settling/laitro_cosim_settling.sv

all: build/cosim-settling/laitro_settling.so

# Built like the cosim library, from the same patched shim
build/cosim-settling/laitro_settling.so: $(RTL) $(SETTLING) build/cosim/laitro_cosim.so
	rm -rf build/cosim-settling
	mkdir -p build/cosim-settling
	cp -r build/cosim/src build/cosim-settling/src
	cd build/cosim-settling && ngspice -- vlnggen -Wall --top-module laitro_cosim_settling \
	  $(abspath $(RTL) $(SETTLING)) >vlnggen.log 2>&1
	@test -f build/cosim-settling/.so || { cat build/cosim-settling/vlnggen.log; exit 1; }
	mv build/cosim-settling/.so $@

# private sign-off configuration for one worker: its own run folders, and the crossings as extra corners
.PHONY: work-config

work-config:
	@test -n "$(WORKER)" || { echo "usage: make work-config WORKER=name"; exit 1; }
	@mkdir -p build/work
	sed '1s/^include = .*/&\nname = "laitro_$(WORKER)"/' signoff/laitro.toml >build/work/$(WORKER).toml
	cat bench/crossings.toml >>build/work/$(WORKER).toml
	signoff validate build/work/$(WORKER).toml

# each block's bench once at the crossings, outside CI; writes doc/crossings.md
.PHONY: crossings

crossings: all
	$(PYTHON) -m bench.follow $(PYTHON) -m bench.crossings

# The DTC bench alone at tt, then the model's worst spur with the curve it measured (the DTC curve fault's check)
.PHONY: dtc-curve-check

dtc-curve-check: netlists build/model/Vlaitro_model
	$(PYTHON) -m bench.dtc_curve_check

# The DCO's fastest band alone at ss against the highest-frequency row (the DCO keeper fault's check)
.PHONY: dco-fastest-check

dco-fastest-check: netlists
	$(PYTHON) -m bench.dco_fastest_check

# The model's cold start from reset on the logic bench's tt corner file, drawn into doc/plots/lock_from_reset.png.
# LOCK_RUNS names other runs' cold_start.csv files instead, for example those of a CI run's blocks bench.
.PHONY: lock-plot

LOCK_RUNS ?= tt=build/lock_plot/cold_start.csv

lock-plot: build/model/Vlaitro_model
	$(PYTHON) -c 'from bench import model; model.cold_start("$(MODEL_CASES)/logic_corner_tt.txt", "build/lock_plot")' >/dev/null
	$(PYTHON) doc/plots/lock_from_reset.py doc/plots/lock_from_reset.png $(LOCK_RUNS)

# The datasheet and the README's results table from a whole sign-off run, named by LABEL (the run's commit)
.PHONY: datasheet

DATASHEET_RUN ?= build/signoff/laitro

datasheet: netlists
	@test -n "$(LABEL)" || { echo "usage: make datasheet LABEL=commit [DATASHEET_RUN=folder]"; exit 1; }
	$(PYTHON) doc/datasheet.py $(LABEL) --run $(DATASHEET_RUN) --readme README.md

# The logic through the stock OpenROAD flow into build/flow, and the routed block's figures
.PHONY: flow

flow:
	$(PYTHON) -m bench.flow build/flow

# DTC layout from its script; the GDS and .mag stay in build/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

all: layout

layout: build/layout/dtc.gds

build/layout/dtc.gds: layout/dtc.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/magic.log 2>&1 </dev/null
	@grep -q 'Generating output for cell dtc' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
