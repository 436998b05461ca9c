CONFIG := signoff/bandpass.toml
CORNER ?= typical
BENCH ?= centre
MAIN_BENCHES := centre tuning response tone supply
PYTHON ?= python3
PYTHON_EXE ?= python3
SETUP := build/setup.stamp
CROSSINGS := ss_cold_caplow ss_hot_caphigh ff_hot_lowv ff_cold_caphigh sf_lowv fs_lowv
CROSSING_BENCHES := follow rz centre response
MISMATCH_SAMPLES := 100
comma := ,
empty :=
space := $(empty) $(empty)
SOURCE = commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)

.PHONY: all setup layout layout-png bench test tables rx-sweep q-margin plots datasheet-plots crossings mismatch model-table lock-record lock-plot clean

all: $(SETUP)
	@for bench in $(MAIN_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

# SET-UP
$(SETUP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(SETUP)

# LAYOUT
layout: $(SETUP)
	$(PYTHON_EXE) layout/gyrator.py

layout-png: $(SETUP)
	$(PYTHON_EXE) layout/gyrator.py --png

# ONE BENCH AT ONE CORNER
bench: $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CI CHECK
# The pair-diffusion test reads the extraction of the drawn conveyors.
test: $(SETUP) layout
	signoff extract signoff/gyrator.toml
	$(PYTHON) -m pytest -q tests
	bash scripts/signoff_all.sh

# RESULTS TABLES
# From the last `signoff run` of both configurations, into the README and the datasheet.
tables: $(SETUP)
	$(PYTHON) scripts/results_tables.py --run build/signoff/bandpass --gyrator-run build/signoff/gyrator \
		--limits signoff/bandpass.limits.toml signoff/bandpass.toml signoff/gyrator.limits.toml \
		--source "$(SOURCE)" --readme README.md --datasheet doc/datasheet.md

# RX SWEEP
rx-sweep: $(SETUP)
	@mkdir -p build/rx_sweep
	for corner in slow fast; do \
		signoff sim $(CONFIG) follow --corner $$corner || exit 1; \
		cp build/signoff/bandpass.sim.follow/spec/follow/$$corner/rx_sweep.txt build/rx_sweep/$$corner.txt || exit 1; \
	done
	$(PYTHON) scripts/rx_sweep_table.py slow=build/rx_sweep/slow.txt fast=build/rx_sweep/fast.txt > doc/rx_sweep.md

# Q MARGIN
# The capacitors go into the extracted conveyors and gyrator, which every filter bench simulates.
Q_MARGIN_RUN := signoff sim sim/q_margin.toml response --corner crossing --out build/q_margin/run
q-margin: $(SETUP) layout
	@mkdir -p build/q_margin
	signoff extract signoff/gyrator.toml
	for cell in ccii ccii1 gyrator; do \
		$(PYTHON) scripts/q_margin.py cells $$cell build/extracted/$$cell.spice build/q_margin/$$cell.spice || exit 1; \
	done
	$(Q_MARGIN_RUN)
	$(PYTHON) scripts/q_margin.py report build/q_margin/run/spec/response/crossing/run.log \
		"ss, 0 C, 1.62 V, resistors and capacitors low" "make q-margin" "extracted conveyors and gyrator" > doc/q_margin.md

# RESPONSE PLOT
plots: $(SETUP) layout
	signoff sim $(CONFIG) response --corner typical --samples 0
	$(PYTHON) scripts/plot_response.py build/signoff/bandpass.sim.response/spec/response/typical doc/response.png

# DATASHEET CURVES
# MISMATCH_RUN may point at an older `make mismatch` folder, with MISMATCH_SOURCE naming its commit.
# The THD plot takes the model's curves from the runs of `make model-table`.
DATASHEET := build/datasheet
DATASHEET_CONFIG := sim/datasheet.toml
DATASHEET_SIM := signoff sim $(DATASHEET_CONFIG) --samples 0 -j 2
DATASHEET_PLOT = $(PYTHON) scripts/plot_datasheet.py --note "(make datasheet-plots) from $(1) on $(SOURCE)"
MISMATCH_RUN ?= build/mismatch
MISMATCH_SOURCE ?= $(SOURCE)
RMID_VALUES := 1,2.5k,5k,7.5k,10k,15k,20k
datasheet-plots: $(SETUP) layout
	rm -rf $(DATASHEET)
	$(DATASHEET_SIM) response step --corner typical --out $(DATASHEET)/typical
	$(DATASHEET_SIM) itune_sweep --corner typical,slow,fast --out $(DATASHEET)/sweep
	@# f0_nominal holds at typical alone, so signoff exits non-zero at slow; the plot checks every run.
	-$(DATASHEET_SIM) centre --corner typical,slow,fast --at rmid=$(RMID_VALUES) --out $(DATASHEET)/mid_rail
	$(DATASHEET_SIM) noise_spectrum --corner slow --at temp=70 --out $(DATASHEET)/noise
	$(DATASHEET_SIM) thd --corner typical,slow,fast --out $(DATASHEET)/thd
	$(call DATASHEET_PLOT,response and itune_sweep at typical) gain $(DATASHEET)/typical $(DATASHEET)/sweep doc/gain.png
	$(call DATASHEET_PLOT,itune_sweep at typical slow and fast) tuning $(DATASHEET)/sweep doc/tuning_f0.png doc/tuning_q.png
	$(call DATASHEET_PLOT,centre at typical slow and fast) mid-rail $(DATASHEET)/mid_rail doc/mid_rail.png --values $(RMID_VALUES)
	$(call DATASHEET_PLOT,noise_spectrum at slow and 70 C) noise $(DATASHEET)/noise slow doc/noise.png
	$(call DATASHEET_PLOT,thd at typical slow and fast) thd $(DATASHEET)/thd doc/thd.png --model $(MODEL_RUNS)/run
	$(call DATASHEET_PLOT,step at typical) step $(DATASHEET)/typical doc/step.png
	$(PYTHON) scripts/plot_datasheet.py --note "(make datasheet-plots) from centre, make mismatch on $(MISMATCH_SOURCE)" \
		histogram $(MISMATCH_RUN) doc/mismatch_f0.png --samples $(MISMATCH_SAMPLES)

# CROSSINGS
# One bench at one crossing per call. A failed run or a missed row is recorded in the table,
# and the gathering step then exits non-zero.
crossings: $(SETUP)
	rm -rf build/crossings
	@gyrator=; $(PYTHON) scripts/gather_runs.py has-bench signoff/gyrator.toml gyrator && gyrator=gyrator; \
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES) $$gyrator; do \
			config=sim/crossings.toml; \
			if [ $$bench = gyrator ]; then config=sim/gyrator_crossings.toml; fi; \
			folder=build/crossings/$$corner/$$bench; \
			mkdir -p $$folder; \
			echo "$$bench at $$corner"; \
			signoff sim $$config $$bench --corner $$corner --samples 0 -j 1 --out $$folder/run > $$folder/signoff.out 2>&1 || true; \
		done; \
	done
	$(PYTHON) scripts/gather_runs.py crossings build/crossings --corners sim/crossing_corners.toml \
		--gyrator signoff/gyrator.toml --source "$(SOURCE)" -o doc/crossings.md

# MISMATCH
mismatch: $(SETUP)
	rm -rf build/mismatch
	mkdir -p build/mismatch
	-signoff sim $(CONFIG) centre response --corner typical --samples $(MISMATCH_SAMPLES) -j 2 \
		--out build/mismatch/run > build/mismatch/signoff.out 2>&1
	$(PYTHON) scripts/gather_runs.py mismatch build/mismatch --samples $(MISMATCH_SAMPLES) \
		--source "$(SOURCE)" -o doc/mismatch.md

# WHOLE-LOOP RECORD
# The high range at the six crossings, the low range at the worst one, the outer Q codes and CLK
# for 36 and 44 kHz. The record lists a run that gave no figures, and the target then fails.
LOCK_RECORD := build/lock_record
lock-record: $(SETUP) layout
	rm -rf $(LOCK_RECORD)
	-signoff sim sim/lock_record.toml lock_high --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 -j 6 \
		--out $(LOCK_RECORD)/crossings > $(LOCK_RECORD).crossings.out 2>&1
	-signoff sim sim/lock_record.toml lock_low --corner ss_cold_caplow --samples 0 -j 1 \
		--out $(LOCK_RECORD)/low > $(LOCK_RECORD).low.out 2>&1
	-signoff sim sim/lock_record.toml lock_q00 lock_q11 lock_36k lock_44k --corner typical --samples 0 -j 4 \
		--out $(LOCK_RECORD)/typical > $(LOCK_RECORD).typical.out 2>&1
	$(PYTHON) scripts/lock_record.py $(LOCK_RECORD) --source "$(SOURCE)" -o doc/lock_record.md

# WHOLE-LOOP PLOT
lock-plot: $(SETUP) layout
	signoff sim $(CONFIG) lock_high --corner typical --samples 0 -j 1 --out build/lock_plot
	$(PYTHON) scripts/plot_lock.py build/lock_plot/spec/lock_high/typical/lock_wave.data doc/lock.png \
		--note "lock_high at typical (make lock-plot) on $(SOURCE)"

# MODEL TABLE
MODEL_RUNS := build/model_table
model-table: $(SETUP) layout
	rm -rf $(MODEL_RUNS)
	-signoff sim $(CONFIG) model --corner typical,slow,fast --samples 0 -j 3 --out $(MODEL_RUNS)/run
	-signoff sim $(CONFIG) model --corner slow --at temp=70 --samples 0 -j 1 --out $(MODEL_RUNS)/hot
	$(PYTHON) scripts/model_table.py --source "$(SOURCE)" --doc doc/model.md \
		Typical=$(MODEL_RUNS)/run/spec/model/typical/command.log \
		Slow=$(MODEL_RUNS)/run/spec/model/slow/command.log \
		Fast=$(MODEL_RUNS)/run/spec/model/fast/command.log \
		"Slow, 70 C=$(MODEL_RUNS)/hot/spec/model/slow_temp_70.0/command.log"

clean:
	rm -rf build
