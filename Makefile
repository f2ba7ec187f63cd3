# Gyrex builds and benches

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
CONFIG := signoff/gyrex.toml
CORNER ?= typical
BENCHES := osc buffer mux loop model logic reset flow bias pfd pump offset ring walk prescaler divider comparator powerdown mux_sync
LOGIC_MODULES := gyrex_fb_counter gyrex_sequencer gyrex_lock_detector gyrex_drift_monitor gyrex_registers gyrex_control

.PHONY: all kit loop loop-corners test unit signoff pending venv plots dev-swap logic-synth crossings layout extracted \
	layout-picture logic-picture walk-trnoise package corner-file datasheet $(addprefix bench-,$(BENCHES))

all: loop

venv: $(VENV)/.done

# the kit comes from PDK_ROOT alone, with no fallback path
kit:
	@[ -n "$$PDK_ROOT" ] || { echo "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@[ -d "$$PDK_ROOT/ihp-sg13g2" ] || { echo "PDK_ROOT=$$PDK_ROOT holds no ihp-sg13g2 kit" >&2; exit 1; }

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job: the closed loop on transistors at typical
# signoff sim exits non-zero while any row of the bench is open, so the job passes on its own lock row.
loop: venv extracted
	@mkdir -p build
	signoff sim $(CONFIG) loop --corner $(CORNER) | tee build/loop.$(CORNER).log
	@grep -q "row lock_$(if $(filter typical,$(CORNER)),typical,every_corner), met" build/loop.$(CORNER).log

# the same run at every corner, three at a time, with its figures written to doc/loop_corners.md
# signoff sim exits non-zero while a row of the bench is open, so the table, which needs every figure, judges the runs.
LOOP_CORNERS := typical slow fast
LOOP_RUN ?= make loop-corners on $(shell git describe --always --dirty)

loop-corners: venv extracted
	$(MAKE) -j3 $(foreach corner,$(LOOP_CORNERS),build/loop_corners/$(corner).log)
	$(VENV)/bin/python doc/loop_table.py --run "$(LOOP_RUN)" \
		$(foreach corner,$(LOOP_CORNERS),build/loop_corners/$(corner)/spec) > doc/loop_corners.md.part
	mv doc/loop_corners.md.part doc/loop_corners.md

build/loop_corners/%.log: $(wildcard circuits/*.spice model/*.py) $(CONFIG) | kit
	@mkdir -p build/loop_corners
	@start=$$(date +%s); \
	signoff sim $(CONFIG) loop --corner $* -j 1 --out build/loop_corners/$* > $@.part 2>&1; \
	status=$$?; echo "exit $$status after $$(( $$(date +%s) - start )) s" >> $@.part; mv $@.part $@

# The unit tests take a core for about 3 minutes, so they run beside the signoff runs rather than ahead of them.
test: logic-synth package layout
	$(MAKE) -j2 unit signoff
	$(MAKE) pending

unit: kit venv
	$(VENV)/bin/python -m pytest -q tests

# the model package on its own: a fresh venv with the package's requirements, a copy of model/ and nothing else,
# no ngspice on the path, and the README's example run in it
PACKAGE := build/package

package:
	rm -rf $(PACKAGE)
	$(PYTHON) -m venv $(PACKAGE)/venv
	$(PACKAGE)/venv/bin/pip install --quiet --disable-pip-version-check -r model/requirements.txt
	mkdir -p $(PACKAGE)/site
	cp -r model $(PACKAGE)/site/
	rm -rf $(PACKAGE)/site/model/__pycache__
	awk '/^```python$$/ {inside = 1; next} /^```$$/ {if (inside) exit} inside' README.md > $(PACKAGE)/example.py
	@[ -s $(PACKAGE)/example.py ] || { echo "package: README.md has no python example" >&2; exit 1; }
	cd $(PACKAGE) && env -i PATH=$(CURDIR)/$(PACKAGE)/venv/bin venv/bin/python -c \
		"import shutil, sys; sys.exit('ngspice is on the path' if shutil.which('ngspice') else 0)"
	cd $(PACKAGE) && env -i PATH=$(CURDIR)/$(PACKAGE)/venv/bin PYTHONPATH=site venv/bin/python example.py

# the package's committed fits at typical, slow and fast, from one model bench run, three corners at once
# signoff sim exits non-zero while a row of the bench is open, so corner_file judges the run instead: it writes
# no corner file unless every corner's fit.json is there and loads.
CORNER_FILE_COMMAND := signoff sim $(CONFIG) model --corner typical,slow,fast -j 3

corner-file: venv extracted
	@mkdir -p build
	@start=$$(date +%s); \
	$(CORNER_FILE_COMMAND) --out build/corner_file 2>&1 | tee build/corner_file.log; \
	echo "# $(CORNER_FILE_COMMAND) took $$(( $$(date +%s) - start )) s" | tee -a build/corner_file.log
	$(VENV)/bin/python -m benches.corner_file \
		$(foreach corner,typical slow fast,build/corner_file/spec/model/$(corner)/fit/fit.json) \
		--run "$(CORNER_FILE_COMMAND) on $(shell git describe --always --dirty)"

# each logic module synthesised alone, failing on any latch, loop or error
logic-synth:
	@mkdir -p build/synth
	@for module in $(LOGIC_MODULES); do \
	    yosys -q -l build/synth/$$module.log -p "read_slang $(wildcard rtl/*.sv) --top $$module; \
	        synth -top $$module; \
	        select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$_SR_*; \
	        check -assert" || exit 1; \
	    echo "$$module: synthesised, no latch"; \
	done

# the drawn ring core
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.py | kit
	@mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$@ -r $<

# the ring core's extraction with each transistor's fingers merged, which every bench of gyrex.toml simulates
extracted: build/extracted/ring_core_merged.spice

build/extracted/ring_core_merged.spice: build/layout/ring_core.gds layout/merge_fingers.py | kit
	signoff extract signoff/ring_core.toml ring_core
	python3 layout/merge_fingers.py build/extracted/ring_core.spice $@

# the committed picture in doc/, remade by hand after a change to the drawing
layout-picture: build/layout/ring_core.gds | kit
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$< \
		-rd png=doc/ring_core_layout.png -r layout/render.py

# the routed control logic, drawn from a run of the flow bench into build/flow
ROUTED_GDS := build/flow/flow/results/ihp-sg13g2/gyrex_control/base/6_final.gds

logic-picture: venv | kit
	$(VENV)/bin/python -m flow.bench --cores 4
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(ROUTED_GDS) \
		-rd png=doc/logic_routed.png -rd size=560x560 -r layout/render.py

# every configuration in signoff/, whole
signoff: kit venv layout extracted
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

$(addprefix bench-,$(BENCHES)): bench-%: venv extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the walk bench once with ngspice's own trnoise in place of the seeded source, outside CI
# trnoise cannot be seeded, so its figures differ from run to run and gate nothing.
walk-trnoise: venv extracted
	@mkdir -p build
	WALK_SOURCE=trnoise signoff sim $(CONFIG) walk --corner typical --out build/walk_trnoise \
		| tee build/walk_trnoise.log
	@grep -q "^# trnoise" build/walk_trnoise/spec/walk/typical/command.log
	@grep "slope_ratio" build/walk_trnoise/spec/walk/typical/command.log

plots: venv
	$(VENV)/bin/python doc/plots.py

# the datasheet's figure tables from one whole signoff run, RUN naming it
DATASHEET_RUN ?= $(error give DATASHEET_RUN, the name of the run whose build/signoff folders are read)
datasheet: venv
	$(VENV)/bin/python doc/datasheet.py --run "$(DATASHEET_RUN)" --gyrex build/signoff/gyrex \
		--ring-core build/signoff/ring_core

# development only: the loop with behavioural blocks, TRANSISTORS=pfd,charge_pump swaps those in
dev-swap: venv
	$(VENV)/bin/python dev/swap.py --transistors "$(TRANSISTORS)"

# every bench once at the crossings of the specification's ranges, outside CI, three runs at a time
# A run that misses a row still leaves its log, so the sweep goes on and the summary fails at the end.
CROSSINGS_CONFIG := sweeps/crossings.toml
CROSSINGS := slow_cold fast_hot slow_best_passives fast_worst_passives
CROSSINGS_BENCHES := bias pfd pump ring prescaler divider comparator osc buffer loop
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: venv extracted
	$(MAKE) -j3 $(CROSSINGS_RUNS)
	@grep -H "^exit" $(CROSSINGS_RUNS)
	@! grep -l "^exit [^0]" $(CROSSINGS_RUNS)

build/crossings/%.log: $(CROSSINGS_CONFIG) $(wildcard circuits/*.spice benches/*.sp model/*.py)
	@mkdir -p build/crossings
	@start=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) -j 1 \
		--out build/crossings/$* > $@.part 2>&1; \
	status=$$?; echo "exit $$status after $$(( $$(date +%s) - start )) s" >> $@.part; mv $@.part $@
