# vioclk: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/vioclk.toml
SIM := build/signoff/vioclk.sim
PUMP_DIR := build/pump

.PHONY: setup main test pytest signoff pending loop-tt dco-tt model-tt ring-noise plots plots-corners datasheet-tables pump blocks crossings crossings-table wire2 wire2-table logic reset relock lint flow layout-plot clean

# set-up on a fresh machine: the tools that the README lists as given must be there; Icarus
# comes from Debian's packages where missing, and the Python packages from PyPI
GIVEN_TOOLS := ngspice signoff openroad yosys
setup:
	@for tool in $(GIVEN_TOOLS); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# main job: the transistor loop, the tuning curve and the model at tt, side by side, and their
# plots in build/main/plots. The benches run under names that no row judges, so the job runs to
# its end while rows are open and stops only where a run fails; `make test` gives the verdict.
MAIN := build/main
MAIN_RUN := $(MAIN)/spec
main: setup
	signoff sim $(CONFIG) loop_figures dco_figures model_figures --corner tt --out $(MAIN)
	$(MAKE) plots LOOP_RUN=$(MAIN_RUN)/loop_figures/tt DCO_RUN=$(MAIN_RUN)/dco_figures/tt \
		MODEL_RUN=$(MAIN_RUN)/model_figures/tt PLOTS=$(MAIN)/plots \
		PLOT_NAME="model bench at tt (make main, signoff sim $(CONFIG) model_figures --corner tt)"

model-tt:
	signoff sim $(CONFIG) model --corner tt

loop-tt:
	signoff sim $(CONFIG) loop --corner tt

dco-tt:
	signoff sim $(CONFIG) dco --corner tt

# tuning curve, lock transient and phase noise at tt from the single-bench runs above, or from
# the folders given
LOOP_RUN ?= $(SIM).loop/spec/loop/tt
DCO_RUN ?= $(SIM).dco/spec/dco/tt
MODEL_RUN ?= $(SIM).model/spec/model/tt
PLOTS ?= build/plots
PLOT_NAME ?= model bench at tt (signoff sim $(CONFIG) model --corner tt)
plots:
	mkdir -p $(PLOTS)
	$(PYTHON) sim/plots.py --loop $(LOOP_RUN) --dco $(DCO_RUN) --noise $(MODEL_RUN)/phase_noise.csv \
		--run "$(PLOT_NAME)" --out $(PLOTS)

# the datasheet's plots from a whole signoff run: tuning at every corner, lock and phase noise at tt
RUN ?= build/signoff/vioclk
plots-corners:
	$(PYTHON) sim/plots.py --loop $(RUN)/spec/loop/tt --dco $(RUN)/spec/dco/tt $(RUN)/spec/dco/ss \
		$(RUN)/spec/dco/ff --noise $(RUN)/spec/model/tt/phase_noise.csv --run "$(RUN_NAME)" --out doc/plots

# the datasheet's tables of every row at every corner and of each bench's CPU minutes, from a
# whole signoff run; RUN_NAME is how the tables name that run
datasheet-tables:
	$(PYTHON) sim/results.py --run $(RUN) --name "$(RUN_NAME)" --markdown

# pump transfer (output current against differential input) at tt
pump:
	$(PYTHON) sim/pump.py $(PUMP_DIR)

# hand decks of every block at one corner
CORNER ?= tt
blocks:
	$(PYTHON) sim/blocks/run.py $(CORNER) $(DECKS)

# shortest hand deck of each block at the crossings of the corners, JOBS crossings at a time;
# not part of CI. CROSSINGS=ss_cold picks one, and crossings-table reprints the last results.
JOBS ?= 2
crossings: setup
	$(PYTHON) sim/blocks/crossings.py run --jobs $(JOBS) $(CROSSINGS)

crossings-table:
	$(PYTHON) sim/blocks/crossings.py table $(CROSSINGS)

# every bench with corners rerun with all wire loads doubled (--at wscale=2), and the change of
# every margin against the last signoff run in doc/wire2_table.rst; not part of CI.
# WIRE2_BENCHES="loop dco" runs some of them and WIRE2_JOBS=4 four at a time; wire2-table
# rebuilds the table from earlier runs, against the figures of WIRE2_BASE (a values.csv) if given.
wire2: setup
	$(PYTHON) sim/wire2.py $(if $(WIRE2_BENCHES),--benches $(WIRE2_BENCHES)) $(if $(WIRE2_JOBS),--jobs $(WIRE2_JOBS))

wire2-table:
	$(PYTHON) sim/wire2.py --no-run $(if $(WIRE2_BASE),--base $(WIRE2_BASE)) \
		$(if $(RUN_NAME),--base-name "$(RUN_NAME)")

# logic: self-checking bench around the real-number models, reset test, lint
logic:
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

# the logic through the stock OpenROAD flow, and the picture of its routed layout from that run
FLOW_RUN ?= $(SIM).flow/spec/flow/tt
PYTHON_EXE ?= $(PYTHON)
flow:
	signoff sim $(CONFIG) flow --corner tt

layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN)/flow/results/asap7/vioclk_logic/base/6_final.gds \
		doc/plots/logic_layout.png

# wake-up after standby, at the corner of its row
relock:
	signoff sim $(CONFIG) relock --corner ff --at temp=125

lint:
	verilator --lint-only -Wall -f rtl/files.f --top-module vioclk_logic

# transient check of the ring's phase noise at CORNER against the ISF estimate: the model bench
# gives the corner's netlist, header and fit, then the ring with its mirror and loads runs with
# seeded noise on the ring's devices, three white and three flicker seeds (about 12 and then 36
# CPU minutes at tt, two ngspice runs at a time); not part of CI
RING_NOISE_DIR ?= build/ring_noise
ring-noise: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(RING_NOISE_DIR)/model
	$(PYTHON) sim/ring_noise_check.py $(RING_NOISE_DIR)/model/spec/model/$(CORNER) $(RING_NOISE_DIR)/$(CORNER)

# tests: the measurements' own tests, the pending list, then sign-off whole
test: setup pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (rows not met yet):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
