# agilerelockmdll: build, benches and sign-off.
#   make lock    the main job: one closed-loop transistor run at typical, N = 10 (figures and lock transient);
#                it fails only when the run could not run, not when a row misses
#   make test    build everything from source, the project's own tests, then signoff run, whole
#   make injection  the injection transfer bench at typical, N = 10 (docs/plots/injection_tt.png)
#   make bands   the transistor band bench at typical (tuning curves); CORNER=ss for another corner
#   make bench-BLOCK   one block's own bench at typical (ring tspc count dac bias buf, and the block checks bank and
#                dacfilter that catch the planted circuit faults); CORNER=ss for another; bench-bank measures the
#                drawn band bank on the drawn ring's extraction; make bench-bank-drawn the same in signoff/ring.toml
#   make behavioural   the loop on behavioural stand-ins; REAL="count tspc" takes those blocks as transistors
#   make model   the model bench (block simulations, then the time-step model) at typical; CORNER=ss for another
#   make logic   the logic bench: the RTL (cocotb, Icarus) closed around the model's plant; make model-params
#                writes its parameter file
#   make layout  the ring's layout (layout/ring.py, klayout.db): build/gds/mdll_ring.gds and docs/plots/ring_layout.png
#   make extracted  the drawn ring's extraction, parallel fingers merged (build/extracted/mdll_ring.merged.spice):
#                the ring's netlist in every bench of both configurations; make layout-check the drawn ring's sign-off
#                alone (signoff/ring.toml; ONLY=drc,lvs for some checks)
#   make flow    the stock OpenROAD flow (sky130hd) on the logic, through its bench (slack, violations, derate)
#   make codestep  the code-step bench (DAC code steps open loop, the ring's period from the edge) at typical, N = 10
#   make agree   the agreement bench (the model against the transistors on a DAC code kick, N = 10) at typical
#   make datasheet  docs/datasheet.md from the last whole signoff run of both configurations (build/signoff/mdll, ring)
#   make duty    the duty bench (stretch row duty): the free ring through the output buffer, 20 mismatch samples
#                at typical (two at a time); CORNER=ss for another
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c
export OMP_NUM_THREADS := 1
PYTHON ?= python3
# the Python that holds the klayout module (the environment sets it)
PYTHON_EXE ?= python3
CORNER ?= tt
CONFIG := signoff/mdll.toml
# The logic, every module of mdll_ctrl (one module a file); the wrapper rtl/mdll_wrap.v goes first to vlnggen.
RTL := rtl/mdll_integrator.sv rtl/mdll_dsm.sv rtl/mdll_sync.sv rtl/mdll_rst_sync.sv rtl/mdll_graycnt.sv \
       rtl/mdll_watchdog.sv rtl/mdll_lockdet.sv rtl/mdll_bandsearch.sv rtl/mdll_regs.sv rtl/mdll_winwatch.sv \
       rtl/mdll_ctrl.sv
COSIM := build/cosim/mdll_wrap.so
BLOCKS := ring tspc count dac bias buf bank dacfilter

.PHONY: codestep layout extracted layout-check datasheet duty flow print-rtl all cosim rtl-test reset-test lint synth unit test lock bands model model-params plant-measured model-replay model-study logic agree injection behavioural signoff pending $(addprefix bench-,$(BLOCKS)) bench-bank-drawn clean

all: cosim

# The logic for d_cosim: Verilator through ngspice's vlnggen, which names the library after the first .v file.
$(COSIM): rtl/mdll_wrap.v $(RTL)
	rm -rf build/cosim/mdll_wrap_obj_dir $(COSIM) && mkdir -p build/cosim
	(cd build/cosim && ngspice vlnggen ../../rtl/mdll_wrap.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1) || { tail -30 build/cosim/vlnggen.log; exit 1; }
	test -s $(COSIM)

cosim: $(COSIM)

# The logic's self-checking Icarus tests: the integrator and the delta-sigma, the small modules
# (synchronisers, gray counter, lock detector, watchdog, band search), and the whole of mdll_ctrl around
# a behavioural ring. Each prints "N passed, M failed" and ends with $$fatal on a failure.
RTL_TESTS := tb_integ_dsm tb_units tb_ctrl
rtl-test:
	mkdir -p build/rtl_tests
	for tb in $(RTL_TESTS); do
	  iverilog -g2012 -Wall -Wno-timescale -o build/rtl_tests/$$tb tests/rtl/$$tb.sv $(RTL) 2> build/rtl_tests/$$tb.log || { cat build/rtl_tests/$$tb.log; exit 1; }
	  echo "--- $$tb"
	  vvp -n build/rtl_tests/$$tb | tee build/rtl_tests/$$tb.out
	  grep -q " passed, 0 failed" build/rtl_tests/$$tb.out
	done

# The Icarus reset test of the whole logic: prints exactly one line, reset_x = N (unknown output bits).
reset-test:
	@mkdir -p build/rtl_tests
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl_tests/tb_reset tests/rtl/tb_reset.sv $(RTL) 2> build/rtl_tests/tb_reset.log || { cat build/rtl_tests/tb_reset.log >&2; exit 1; }
	vvp -n build/rtl_tests/tb_reset

# Verilator lint (-Wall) of the logic and of the co-simulation wrapper.
lint:
	verilator --lint-only -Wall --top-module mdll_ctrl $(RTL)
	verilator --lint-only -Wall --top-module mdll_wrap rtl/mdll_wrap.v $(RTL)

# Generic Yosys synthesis of mdll_ctrl (read_slang is built in): shows it synthesises, no latches;
# the cell count is in build/synth/stat.txt.
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL); synth -top mdll_ctrl; check -assert; tee -o build/synth/stat.txt stat"
	if grep -qi "latch" build/synth/stat.txt; then echo "latches inferred"; exit 1; fi
	grep -E "cells$$|cells *$$" build/synth/stat.txt | head -1 || true

# The measurements' unit tests.
unit:
	$(PYTHON) -m pytest -q tests

# signoff's verdict is its last line; SIGNOFF OPEN means that everything failing is on signoff/pending.
# Both configurations, whole: the IP's (signoff/mdll.toml) and the drawn ring's (signoff/ring.toml).
# The ring's GDS (signoff/ring.toml's layout) is built first: it is never committed.
layout: build/gds/mdll_ring.gds

build/gds/mdll_ring.gds: layout/ring.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ring.py build/gds/mdll_ring.gds

# The drawn ring's netlist that every bench simulates (signoff/mdll.toml's and signoff/ring.toml's `extracted`):
# Magic's extraction (signoff extract, which also matches it against the schematic) with its parallel fingers merged
# into one device each (scripts/merge_parallel.py): the same figures at half the time a time point (docs/ci.md,
# What 3600 s needs).
EXTRACTED := build/extracted/mdll_ring.merged.spice
$(EXTRACTED): build/gds/mdll_ring.gds circuits/mdll_ring.sp circuits/mdll_mux.sp circuits/mdll_stage.sp circuits/mdll_band.sp scripts/merge_parallel.py
	mkdir -p build/extracted
	signoff extract signoff/ring.toml mdll_ring -D merged=
	$(PYTHON) scripts/merge_parallel.py build/extracted/mdll_ring.spice $@

extracted: $(EXTRACTED)

# The drawn ring's sign-off alone (signoff/ring.toml): drc, lvs, pex and the ring bench on the extracted netlist.
# ONLY=drc,lvs for the drawn checks alone.
layout-check: extracted
	signoff run signoff/ring.toml $(if $(ONLY),--only $(ONLY),)

# Both configurations run at once, each whole, each with its own log: the drawn ring's (DRC, extraction and six
# short runs) beside the IP's, so that it adds little to CI's time, with -j 2 (its six ring runs at once, 0.64 GB
# each, left too little memory free beside the IP's runs: docs/ci.md). The IP's run gets SIGNOFF_JOBS
# (scripts/signoff_jobs.py): three times the cores, or fewer where the machine's memory (MemTotal, a capacity, not a
# load) holds fewer runs of 1.6 GB (a band run's two decks): 13 on this machine's 8 cores and 24 GB, where 24 runs
# at once thrashed (docs/failures/ci-memory-jobs.md). signoff starts that many of its specification runs at once, in
# the order of the locked limits' rows (the six band runs, the seven loop runs, the three model runs, the three
# agreement runs, then the duty samples, the logic bench and the flow), and the short runs fill the places as they
# free; every process has the same priority and no bench reads the machine's load (docs/ci.md, How the work is
# scheduled). Every run is simulated alone, one ngspice thread each: the
# parallelism changes only the wall time, never a figure.
# The report is printed whatever the verdicts: the IP's log as it runs, then the drawn ring's log, both verdict
# lines and signoff/pending; only then does the recipe exit, non-zero unless each verdict is SIGNOFF PASS or
# SIGNOFF OPEN (a missing or empty log is neither).
# (the cores this process may run on, as signoff itself counts them: nproc would read OMP_NUM_THREADS, set to 1
# above; an unreadable MemTotal leaves SIGNOFF_JOBS empty, and the recipe then fails before any run)
SIGNOFF_JOBS ?= $(shell $(PYTHON) scripts/signoff_jobs.py)
signoff: cosim layout extracted
	test -n "$(SIGNOFF_JOBS)" || { echo "SIGNOFF_JOBS is empty: scripts/signoff_jobs.py could not read the machine"; exit 1; }
	echo "SIGNOFF_JOBS = $(SIGNOFF_JOBS) (scripts/signoff_jobs.py)"
	mkdir -p build
	rm -f build/signoff_mdll.log build/signoff_ring.log
	start=$$(date +%s)
	signoff run signoff/ring.toml -j 2 > build/signoff_ring.log 2>&1 &
	ring=$$!
	mdll_status=0
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) 2>&1 | tee build/signoff_mdll.log || mdll_status=$$?
	echo "signoff run $(CONFIG): $$(( $$(date +%s) - start )) s (exit $$mdll_status)"
	ring_status=0
	wait $$ring || ring_status=$$?
	echo "--- signoff run signoff/ring.toml (beside the IP's; exit $$ring_status; $$(( $$(date +%s) - start )) s from the start)"
	cat build/signoff_ring.log || true
	status=0
	for name in mdll ring; do
	  verdict=$$(tail -n 1 build/signoff_$$name.log 2>/dev/null || true)
	  echo "verdict of signoff/$$name.toml: $${verdict:-(no verdict: the log is missing or empty)}"
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac
	done
	echo "--- signoff/pending (open items, printed by every run)"
	cat signoff/pending || status=1
	exit $$status

test: cosim lint rtl-test reset-test unit signoff

# The main job: the loop bench at tt, N = 10 into LOCK_RUN. Whatever its rows, the recipe then prints signoff's table
# of them (spec/table.md, signoff's status of each, with the row names), copies the run's plot to LOCK_PLOT and says
# which rows are not met (scripts/lock_report.py). It exits non-zero only when the run could not run: signoff's own
# error, no table, no figure read, a bench that says it failed, or no plot; a missed row alone exits 0.
LOCK_RUN ?= build/signoff/lock_tt_n10
LOCK_PLOT ?= docs/plots/lock_tt_n10.png
lock: cosim extracted
	status=0
	signoff sim $(CONFIG) loop --corner tt --at nsel=10 --out $(LOCK_RUN) || status=$$?
	echo "--- make lock: signoff sim exited with $$status; its rows and plot:"
	$(PYTHON) scripts/lock_report.py $(LOCK_RUN) --sim-status $$status --plot $(LOCK_PLOT)

# The injection's transfer (reference edge in, injected edge out, over the window) at N = 10; CORNER=ss for another
injection: extracted
	mkdir -p docs/plots
	signoff sim $(CONFIG) injection --corner $(CORNER) --at nsel=10
	cp "$$(find build/signoff/mdll.sim.injection -path "*$(CORNER)_nsel_10*" -name injection.png | head -1)" docs/plots/injection_$(CORNER).png

# The code-step bench (benches/codestep.py, docs/codestep.md): DAC code steps at a reference edge, open loop, N = 10,
# the ring's period and VCTRL from the edge; CORNER=ss for another
codestep: extracted
	signoff sim $(CONFIG) codestep --corner $(CORNER) --at nsel=10

bands: extracted
	mkdir -p docs/plots
	signoff sim $(CONFIG) bands --corner $(CORNER) -j 2
	for t in -40 125; do cp "$$(find build/signoff/mdll.sim.bands -path "*$(CORNER)_temp_$$t*" -name bands.png | head -1)" docs/plots/bands_$(CORNER)_$${t}C.png; done

$(addprefix bench-,$(BLOCKS)): bench-%: extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The drawn band bank (benches/bank.py) in the ring's own configuration (signoff/ring.toml)
bench-bank-drawn: extracted
	signoff sim signoff/ring.toml bank --corner $(CORNER)

model: extracted
	signoff sim $(CONFIG) model --corner $(CORNER)

# The logic bench's plant parameters: the model bench's block simulations at tt (bench model_params), written to
# tests/cases/model_params_tt.json with the command and commit in its first key. Commit the file it writes.
model-params: extracted
	rm -rf build/signoff/mdll.sim.model_params
	signoff sim $(CONFIG) model_params --corner tt
	$(PYTHON) scripts/model_params.py build/signoff/mdll.sim.model_params tests/cases/model_params_tt.json

# The measured plant (the "measured" section of tests/cases/model_params_tt.json): the injection bench's table
# (tests/cases/injection_table_tt_n10.json) and the fits of a transistor loop run at tt, N = 8 that records v(early)
# (its folder PLANT_RUN, made by `signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out
# build/signoff/loop2_tt_n8`; PLANT_NAME names it in the file) and the quantizer's flip of its N = 10 twin too
# (PLANT_RUN_N10, PLANT_NAME_N10), written by scripts/plant_measured.py into
# tests/cases/plant_measured_tt.json. Commit both files it writes.
REPLAY_N8 ?= build/signoff/loop_tt_n8
REPLAY_N10 ?= build/signoff/loop_tt_n10
PLANT_RUN ?= build/signoff/loop2_tt_n8
PLANT_NAME ?= signoff sim signoff/mdll.toml loop --corner tt --at nsel=8, commit $(shell git rev-parse --short HEAD)
PLANT_RUN_N10 ?= build/signoff/loop2_tt_n10
PLANT_NAME_N10 ?= signoff sim signoff/mdll.toml loop --corner tt --at nsel=10, commit $(shell git rev-parse --short HEAD)
plant-measured:
	$(PYTHON) scripts/plant_measured.py tests/cases/plant_measured_tt.json $(PLANT_RUN) "$(PLANT_NAME)" $(PLANT_RUN_N10) "$(PLANT_NAME_N10)"
	$(PYTHON) scripts/model_params.py --measured tests/cases/plant_measured_tt.json tests/cases/model_params_tt.json

# The model against the transistor loop runs at tt, N = 8 and 10 (REPLAY_N8, REPLAY_N10: loop bench run folders),
# started as the loop bench starts: both sides' figures and the cycle-by-cycle code and error (docs/model.md).
model-replay:
	$(PYTHON) scripts/loop_trace.py $(REPLAY_N8)
	$(PYTHON) scripts/loop_trace.py $(REPLAY_N10)
	$(PYTHON) -m model.replay $(REPLAY_N8) $(REPLAY_N10)

# What lock needs on the plant: the measured plant with its figures changed, 8 fixed-seed starts at N = 8, 9, 10
# (model/study.py; docs/model.md), and the model bench's cold start on the measured plant (--cold).
model-study:
	$(PYTHON) -m model.study
	$(PYTHON) -m model.study --cold

# The logic bench: the RTL (cocotb on Icarus) closed around the model's plant, then the reset test.
logic: extracted
	signoff sim $(CONFIG) logic

agree: cosim extracted
	mkdir -p docs/plots
	signoff sim $(CONFIG) agree --corner $(CORNER) --out build/signoff/agree_$(CORNER)
	cp build/signoff/agree_$(CORNER)/spec/agree/$(CORNER)/agree_n10.png docs/plots/agree_$(CORNER)_n10.png

duty: extracted
	signoff sim $(CONFIG) duty --corner $(CORNER) --samples 20 -j 2

behavioural: cosim
	REAL="$(REAL)" NSEL="$(or $(NSEL),10)" $(PYTHON) benches/loop_behavioural.py

# The stock OpenROAD flow on mdll_ctrl (flow/run.sh) through its bench: worst slack at the slow and fast corners,
# route DRC and antenna violations, the derate applied (docs/flow.md)
flow: extracted
	signoff sim $(CONFIG) flow

# The RTL list, for flow/run.sh
print-rtl:
	@echo $(RTL)

pending:
	cat signoff/pending

# The datasheet from the reports that signoff left in build/signoff/mdll and build/signoff/ring, at the current
# commit: it fails unless every input the reports list is this tree's (so the commit is the run's), and takes the
# verdict lines from build/signoff_NAME.log where `make signoff` kept them. DATASHEET_RUN names the command that made
# the run (default: make test, which CI runs). It writes docs/datasheet.md whole or not at all.
DATASHEET_RUN ?= make test
datasheet:
	commit=$$(git rev-parse --short HEAD)
	git diff --quiet HEAD -- || commit="$$commit with uncommitted changes"
	logs=()
	for name in mdll ring; do if [ -f build/signoff_$$name.log ]; then logs+=(--log build/signoff_$$name.log); fi; done
	$(PYTHON) scripts/datasheet.py --same-tree "$${logs[@]}" -o docs/datasheet.md \
	  build/signoff/mdll build/signoff/ring "$(DATASHEET_RUN)" "$$commit"
	echo "wrote docs/datasheet.md (run: $(DATASHEET_RUN), commit $$commit)"

clean:
	rm -rf build
