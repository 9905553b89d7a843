# Top-level targets of the 400 MHz active-inductor VCO

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
RUN := PATH=$(CURDIR)/$(BIN):$$PATH

.PHONY: all venv tables test model sim layout layout-plot flow check signoff pending crossings static static-note model-sweep calibration-sweep lock-scan datasheet-runs plots clean

all: check

# PYTHON ENVIRONMENT
$(BIN)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(BIN)/.installed

# SIZING TABLES
tables: venv
	$(RUN) python sizing/gmid.py build
	$(RUN) python sizing/gmid.py summary

# TESTS
test: venv
	$(RUN) python -m pytest -q tests

# VERILOG-A MODEL
model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p $(@D)
	openvaf $< -o $@

# WHOLE VCO AT TYPICAL
# The main configuration lists the drawn core, so the run needs its layout.
sim: venv layout
	$(RUN) signoff sim signoff/vco.toml function --corner tt

# CORE LAYOUT
# Magic's generators draw the device cells under build/layout/cells, the script places and wires them.
layout: venv
	$(RUN) python layout/vco_core.py --out build/layout/vco_core.gds

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/vco_core.gds -rd png=doc/vco_core_layout.png

# CALIBRATION COUNTER THROUGH THE STOCK FLOW
flow:
	bash benches/calibration_flow.sh

# SIGN-OFF
# Both configurations run even when the first fails, and the exit status is that of both.
signoff: venv layout
	@echo "== signoff run signoff/vco.toml"; \
	$(RUN) signoff run signoff/vco.toml; status=$$?; \
	echo "== signoff run signoff/vco_core.toml"; \
	$(RUN) signoff run signoff/vco_core.toml || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending

# ONCE-ONLY CROSSING RUNS
# Results go into the design notes by hand; this is not part of CI.
crossings: venv
	$(RUN) signoff sim sweeps/crossings.toml tuning startup \
	  --corner ss_cold_1v62_rc_low,ss_cold_1v98_rc_low,ss_cold_1v98_rc_high,ff_hot_1v62_rc_low,ff_hot_1v98_rc_high \
	  --out build/crossings

# ONCE-ONLY STATIC TUNING RUN
# Bands 0, 4 and 7, each fine level from its own operating point on the extracted core; not part
# of CI. static-note compares a tuning and a model bench run when their --out folders are given,
# for example STATIC_TUNING=build/sweeps/corners STATIC_MODEL=build/sweeps/corners.
STATIC_SIM := signoff sim sweeps/static.toml static --corner tt,ss_cold,ff_hot -j 3 --out build/static
STATIC_COMPARE := $(if $(STATIC_TUNING),--tuning $(STATIC_TUNING)) $(if $(STATIC_MODEL),--model $(STATIC_MODEL))

STATIC_NOTE := python scripts/static_table.py build/static --command "$(STATIC_SIM)" $(STATIC_COMPARE)
STATIC_PLOT := python scripts/static_plot.py build/static

static: venv layout
	$(RUN) $(STATIC_SIM)
	$(RUN) $(STATIC_NOTE)
	$(RUN) $(STATIC_PLOT)

static-note: venv
	$(RUN) $(STATIC_NOTE)
	$(RUN) $(STATIC_PLOT)

# DATASHEET RUNS, LONG SWEEPS AND PLOTS
# Not part of CI. Results are written into doc/ and doc/plots/, misses included.
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

datasheet-runs: venv layout
	$(RUN) signoff sim signoff/vco.toml model tuning --corner $(ALL_CORNERS) --out build/sweeps/corners
	$(RUN) signoff sim signoff/vco.toml mismatch --corner tt --out build/sweeps/mismatch

model-sweep: venv
	$(RUN) python sweeps/model_sweep.py build/sweeps/corners/spec

calibration-sweep: venv
	$(RUN) python sweeps/calibration_sweep.py build/sweeps/corners/spec/model/tt/model_fit.json

lock-scan: venv
	$(RUN) python scripts/lock_scan.py build/sweeps/corners

plots: venv
	$(RUN) python scripts/datasheet_plots.py --model build/sweeps/corners/spec \
	  --tuning build/sweeps/corners/spec --mismatch build/sweeps/mismatch/spec

clean:
	rm -rf build
