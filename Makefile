CONFIG := signoff/preamp.toml
BENCHES := supply gain noise thd highpass psrr cmfb_loop diff_loop cmfb_sweep leakage ripple range_change system startup
PYTHON ?= python3

.PHONY: all views layout picture typical check signoff test pending clean logic flow

all: views typical

include rtl/rules.mk

views: phasegen build/bench/edges.inc layout

# INPUT STAGE LAYOUT
# Magic runs in the build folder, where the generated device cells land.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: build/inamp/inamp.gds

build/inamp/inamp.gds: layout/inamp.tcl
	rm -rf build/inamp
	mkdir -p build/inamp
	cd build/inamp && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/inamp.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { cat build/inamp/magic.log; exit 1; }

picture: doc/inamp.png

doc/inamp.png: build/inamp/inamp.gds doc/plot_layout.py
	$(KLAYOUT_PYTHON) doc/plot_layout.py $< inamp $@

# Breakpoints for the clocked benches, up to the longest of them.
build/bench/edges.inc: bench/edges.py
	mkdir -p build/bench
	$(PYTHON) bench/edges.py --stop 6e-4 $@

# TYPICAL CORNER
# Each bench once at tt, mismatch samples left out; the figures and row verdicts are kept.
typical: views
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench > build/typical/$$bench.log 2>&1; \
	  grep -E "^($$bench |row )" build/typical/$$bench.log || { cat build/typical/$$bench.log; exit 1; }; \
	done

# PHASE GENERATOR
# The testbench in Icarus around the model, and the OpenROAD flow to a routed layout, as sign-off
# runs them.
logic flow:
	signoff sim $(CONFIG) $@ --corner tt --samples 0 -j 1 --out build/$@

# SIGN-OFF AND TESTS
# The two configurations run side by side, as in CI, and each log is printed when both are done.
check: views
	@status=0; \
	signoff run $(CONFIG) > build/signoff_preamp.log 2>&1 & preamp=$$!; \
	signoff run -j 2 signoff/inamp.toml > build/signoff_inamp.log 2>&1 & inamp=$$!; \
	wait $$preamp || status=$$?; \
	wait $$inamp || status=$$?; \
	cat build/signoff_preamp.log build/signoff_inamp.log; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

signoff: views
	signoff run $(CONFIG)
	signoff run signoff/inamp.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: views
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# CROSSINGS
# Each block's shortest benches at the corners of bench/crossings.toml, outside CI. Every run is
# kept, failures too, and doc/crossings.md is written from signoff's own tables and summaries.
# psrr runs two mismatch samples, since its rows are differential and read 180 dB without them.
CROSSING_CONFIG := bench/crossings.toml
CROSSING_CORNERS := ss_cold_high ss_hot_high ff_hot_low ff_cold_low sf_cold_low sf_hot_high \
  fs_cold_low fs_hot_high ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := cmfb_sweep leakage psrr cmfb_loop diff_loop bias_loop noise gain supply thd
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

.PHONY: crossings crossing-runs
crossings: views
	$(MAKE) --no-print-directory -k -j $(or $(CROSSING_JOBS),6) crossing-runs || true
	$(PYTHON) bench/crossings_table.py --config $(CROSSING_CONFIG) --runs build/crossings \
	  --corners "$(CROSSING_CORNERS)" --benches "$(CROSSING_BENCHES)" > doc/crossings.md

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log: views
	@mkdir -p $(dir $@)
	signoff sim $(CROSSING_CONFIG) $(notdir $*) -j 1 --corner $(patsubst %/,%,$(dir $*)) \
	  --samples $(if $(filter psrr,$(notdir $*)),2,0) \
	  --out build/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

# DATASHEET
# The table and curves of doc/datasheet.md from one sign-off run's own outputs, by default those
# of the last `make check`. KLayout's Python draws the curves, because matplotlib is not installed.
RUN ?= build/signoff/preamp
STAGE_RUN ?= $(dir $(RUN))inamp
RUN_KIND ?= sign-off run
THD_SWEEP ?= build/model/thd_sweep.csv

.PHONY: datasheet
datasheet:
	$(KLAYOUT_PYTHON) doc/datasheet.py --run $(RUN) --stage-run $(STAGE_RUN) --readme README.md --kind "$(RUN_KIND)" --thd $(THD_SWEEP)

# REAL-NUMBER MODEL
# The model bench once at each corner, then the sweeps on its parameters, outside CI. The bench
# runs again when a circuit, bench or model source changes.
MODEL_CORNERS ?= tt slow_cold fast_hot
MODEL_SOURCES := $(filter-out model/sweep.py,$(wildcard spice/*.sp bench/fixture.inc bench/model_*.sp model/*.py model/*.sv)) \
  rtl/phasegen.sv
MODEL_LOGS := $(foreach corner,$(MODEL_CORNERS),build/model/$(corner).log)

.PHONY: model-runs model-thd model-switching
model-runs: $(MODEL_LOGS)

build/model/%.log: $(MODEL_SOURCES) | views
	@mkdir -p build/model
	signoff sim $(CONFIG) model -j 1 --corner $* --samples 0 --out build/model/$* > $@.part 2>&1; \
	  grep -q "^trim_code = " build/model/$*/spec/model/$*/command.log || { cat $@.part; exit 1; }
	mv $@.part $@
	@grep "^row " $@

model-thd: model-runs
	$(PYTHON) model/sweep.py thd --runs build/model --corners "$(MODEL_CORNERS)" --csv build/model/thd_sweep.csv

model-switching: model-runs
	$(PYTHON) model/sweep.py switching --runs build/model --corners "$(MODEL_CORNERS)"
