# agilerelockmdll: build, benches and sign-off.
#   make lock    the main job: one closed-loop transistor run at typical, N = 10 (figures and lock transient)
#   make test    build everything from source, the project's own tests, then signoff run, whole
#   make bands   the transistor band bench at typical (tuning curves); CORNER=ss for another corner
#   make bench-BLOCK   one block's own bench at typical (ring tspc count dac bias buf); CORNER=ss for another
#   make behavioural   the loop on behavioural stand-ins; REAL="count tspc" takes those blocks as transistors
#   make model   the model bench (block simulations, then the time-step model) at typical; CORNER=ss for another
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c
export OMP_NUM_THREADS := 1
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/mdll.toml
RTL := rtl/mdll_integrator.sv rtl/mdll_dsm.sv rtl/mdll_ctrl.sv
COSIM := build/cosim/mdll_wrap.so
BLOCKS := ring tspc count dac bias buf

.PHONY: all cosim rtl-test unit test lock bands model behavioural signoff pending $(addprefix bench-,$(BLOCKS)) clean

all: cosim

# The logic for d_cosim: Verilator through ngspice's vlnggen, which names the library after the first .v file.
$(COSIM): rtl/mdll_wrap.v $(RTL)
	rm -rf build/cosim/mdll_wrap_obj_dir $(COSIM) && mkdir -p build/cosim
	(cd build/cosim && ngspice vlnggen ../../rtl/mdll_wrap.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1) || { tail -30 build/cosim/vlnggen.log; exit 1; }
	test -s $(COSIM)

cosim: $(COSIM)

# The logic's self-checking Icarus test of the integrator, the delta-sigma and the sequencer.
rtl-test:
	mkdir -p build/rtl_tests
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl_tests/tb_integ_dsm tests/rtl/tb_integ_dsm.sv $(RTL)
	vvp -n build/rtl_tests/tb_integ_dsm

# The measurements' unit tests.
unit:
	$(PYTHON) -m pytest -q tests

# signoff's verdict is its last line; SIGNOFF OPEN means that everything failing is on signoff/pending.
signoff: cosim
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	echo "--- signoff/pending (open items, printed by every run)"
	cat signoff/pending
	verdict=$$(tail -n 1 build/signoff.log)
	echo "verdict: $$verdict"
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1;; esac

test: cosim rtl-test unit signoff

lock: cosim
	mkdir -p docs/plots
	signoff sim $(CONFIG) loop --corner tt --at nsel=10
	cp "$$(find build/signoff/mdll.sim.loop -name loop_n10.png -newer $(COSIM) | head -1)" docs/plots/lock_tt_n10.png

bands:
	mkdir -p docs/plots
	signoff sim $(CONFIG) bands --corner $(CORNER) -j 2
	for t in -40 125; do cp "$$(find build/signoff/mdll.sim.bands -path "*$(CORNER)_temp_$$t*" -name bands.png | head -1)" docs/plots/bands_$(CORNER)_$${t}C.png; done

$(addprefix bench-,$(BLOCKS)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

behavioural: cosim
	REAL="$(REAL)" NSEL="$(or $(NSEL),10)" $(PYTHON) benches/loop_behavioural.py

pending:
	cat signoff/pending

clean:
	rm -rf build
