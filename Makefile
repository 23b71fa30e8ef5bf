PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin
export PATH := $(BIN):$(PATH)

BENCHES := op sp ground stages noise startup detector iip3
JOBS ?= $(words $(BENCHES))

.PHONY: all typical $(BENCHES:%=typical-%) test venv curve budget crossings rfmode compression detector-spot touchstone model-sweep ground gate-resistance datasheet signoff layout layout-png clean

all: typical

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

# every bench once at tt, JOBS at a time, then the table and the Touchstone file
typical: venv layout
	@mkdir -p build
	@$(MAKE) --no-print-directory -j$(JOBS) $(BENCHES:%=typical-%)
	$(BIN)/python scripts/typical.py $(BENCHES)

# the last run's folder is removed first, so that a run failing early leaves no
# old figures for the table
$(BENCHES:%=typical-%): typical-%:
	@rm -rf build/signoff/lna.sim.$*
	signoff sim signoff/lna.toml $* --corner tt --samples 0 > build/$*.tt.txt 2>&1 || true

test: venv
	$(BIN)/python -m pytest -q tests

# conversion curve of the detector, committed with its generator
curve: venv layout
	$(BIN)/python scripts/detector_curve.py

# capacitance and gm budget of the core, from its named devices
budget: venv
	signoff sim signoff/lna.toml op_budget --corner tt --schematic

# sp, noise and op where the specification's ranges cross outside the locked corners
crossings: venv layout
	$(BIN)/python scripts/crossings.py

# s21 and noise figure at tt with rfmode=1 on the inverter and follower, in a copy
rfmode: venv
	$(BIN)/python scripts/rfmode.py

# s21 and noise figure at tt and ss_hot with the drawn gate resistance at the inverter and follower gates, in a copy
gate-resistance: venv
	$(BIN)/python scripts/gate_resistance.py

# input 1 dB compression at 4 GHz and tt, from a power sweep of one tone
compression: venv layout
	$(BIN)/python scripts/compression.py

# detector read of the gain at tt, -40 and 105 C, through the curve taken at 27 C
detector-spot: venv layout
	$(BIN)/python scripts/detector_spot.py

# s-parameters at every locked corner, as build/touchstone/lna_CORNER.s2p
touchstone: venv layout
	$(BIN)/python scripts/touchstone.py

# model against supply and temperature at every corner, build/model/sweep.csv
model-sweep: venv layout
	$(BIN)/python scripts/model_sweep.py

# largest inductance in each ground bond, vss and vsso together, for which k stays above 1 and |delta|
# below 1, in both modes with 1 to 3 nH in each supply bond, by corner
ground: venv layout
	$(BIN)/python scripts/ground.py

# datasheet plots and out-of-band table, sp and noise at five corners and the model sweep
datasheet: venv layout
	$(BIN)/python scripts/datasheet.py

signoff: venv layout
	signoff run signoff/lna_core.toml
	signoff run signoff/lna_detector.toml
	signoff run signoff/lna.toml

# drawn core and detector: build/lna_core.gds and build/lna_detector.gds from the kit's PCells, and their pictures
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/lna_core.py
	$(KLAYOUT) -r layout/lna_detector.py

layout-png: layout
	$(KLAYOUT) -rd cell=lna_core -rd width=1200 -r layout/picture.py
	$(KLAYOUT) -rd cell=lna_detector -rd width=800 -r layout/picture.py

clean:
	rm -rf build
