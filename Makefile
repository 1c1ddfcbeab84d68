# HOIST build and sign-off

# Python packages in a virtual environment of the build, installed once
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
export PYTHON

.PHONY: all layout rings centroids signoff ota-schematic resolution converter converter-schematic settle-schematic test clean loop study-review study-switch study-ota study-ota-point study-ota-settle study-accumulator-settle study-reset-switch study-droop study-settle-step study-settle-step-schematic study-noise-cost datasheet model model-cards study-model-settle model-compare model-conversion model-cards-check

all: layout rings centroids signoff resolution datasheet

# Take the system's python3 only to make the environment, since a Debian Python refuses a plain pip install
$(INSTALLED): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Layouts, netlists and benches
layout: $(INSTALLED)
	$(PYTHON) -m hoist.build

# Own guard ring check on every built cell
rings: layout
	$(PYTHON) -m hoist.checks.ring build/gds/*.gds

# Own centroid check on every matched cell, on the OTA's pair and load, and on Cs, Cf, the pair and the load placed in
# the accumulator, sides as GATE/DRAIN or TOP/BOTTOM
centroids: layout
	$(PYTHON) -m hoist.checks.centroid build/gds/diffpair_s.gds ga/da gb/db
	$(PYTHON) -m hoist.checks.centroid build/gds/diffpair_m.gds ga/da gb/db
	$(PYTHON) -m hoist.checks.centroid build/gds/diffpair_l.gds ga/da gb/db
	$(PYTHON) -m hoist.checks.centroid build/gds/diffpair_xl.gds ga/da gb/db
	$(PYTHON) -m hoist.checks.centroid build/gds/mirror_s.gds in/in in/out --ratio 1:1
	$(PYTHON) -m hoist.checks.centroid build/gds/mirror_m.gds in/in in/out --ratio 1:4
	$(PYTHON) -m hoist.checks.centroid build/gds/mirror_l.gds in/in in/out --ratio 1:8
	$(PYTHON) -m hoist.checks.centroid build/gds/mirror_p_s.gds in/in in/out --ratio 1:1
	$(PYTHON) -m hoist.checks.centroid build/gds/mirror_p_m.gds in/in in/out --ratio 1:4
	$(PYTHON) -m hoist.checks.centroid build/gds/mirror_p_l.gds in/in in/out --ratio 1:8
	$(PYTHON) -m hoist.checks.centroid build/gds/cap_array_s.gds ta/ba tb/bb --kind mim
	$(PYTHON) -m hoist.checks.centroid build/gds/cap_array_m.gds ta/ba tb/bb --kind mim --ratio 1:2
	$(PYTHON) -m hoist.checks.centroid build/gds/cap_array_l.gds ta/ba tb/bb --kind mim --ratio 1:2
	$(PYTHON) -m hoist.checks.centroid build/gds/ota.gds inn/d1 inp/n1
	$(PYTHON) -m hoist.checks.centroid build/gds/ota.gds d1/d1 d1/n1
	$(PYTHON) -m hoist.checks.centroid build/gds/accumulator.gds top/bottom sum/out --kind mim --ratio 1:2
	$(PYTHON) -m hoist.checks.centroid build/gds/accumulator.gds sum/d1 vcm/n1
	$(PYTHON) -m hoist.checks.centroid build/gds/accumulator.gds d1/d1 d1/n1

signoff: layout
	signoff run signoff/primitives.toml
	signoff run signoff/accumulator.toml

# Every OTA bench with the OTA on its schematic and the networks on their extraction
ota-schematic: layout
	signoff sim signoff/accumulator.toml ac swing loop offset psrr noise -D ota_layout= --out build/signoff/ota_schematic

# Converter resolution from the noise bench of the last accumulator sign-off
resolution: $(INSTALLED)
	$(PYTHON) -m hoist.loop.measured build/signoff/accumulator

# Converter offset and INL from the settle and ac benches of the last accumulator sign-off
converter: $(INSTALLED)
	$(PYTHON) -m hoist.loop.converter build/signoff/accumulator

# The same with the settle figures of the accumulator on its schematic, from make settle-schematic
converter-schematic: $(INSTALLED)
	$(PYTHON) -m hoist.loop.converter build/signoff/accumulator build/signoff/settle_schematic

# Settle figures of the accumulator's behavioural model, from make study-model-settle, against the transistor level
# of the last accumulator sign-off
model-compare: $(INSTALLED)
	$(PYTHON) -m hoist.model_compare build/signoff/accumulator build/study/model_settle

# Accumulator datasheet from the last accumulator sign-off and the layout it judged, into build/datasheet or OUT
OUT ?= build/datasheet
datasheet: $(INSTALLED)
	$(PYTHON) -m hoist.datasheet build/signoff/accumulator $(OUT)

# Settle bench with the accumulator and every cell inside it on the schematic
settle-schematic: layout
	signoff sim signoff/accumulator.toml settle --schematic --out build/signoff/settle_schematic

# Tests over every core this run may use, one worker each; the tests that share a module fixture go to one worker
# together, and the costliest go out first (tests/conftest.py)
test: $(INSTALLED)
	$(PYTHON) -m pytest -v -n auto --dist loadgroup --no-loadscope-reorder tests

clean:
	rm -rf build

# Loop model tables
loop: $(INSTALLED)
	$(PYTHON) -m hoist.loop

# Study runs behind the design review table, the switch sizes, the OTA topology, the OTA's design and the reset switch
study-review: $(INSTALLED)
	studies/run.sh review

study-switch: $(INSTALLED)
	studies/run.sh switch_sizing

study-ota: $(INSTALLED)
	studies/run.sh ota_topology

study-ota-point: $(INSTALLED)
	studies/run.sh ota_point

study-ota-settle: $(INSTALLED)
	studies/run.sh ota_settle

study-reset-switch: $(INSTALLED)
	studies/run.sh reset_switch

# Settle bench with the accumulator on its schematic and its cells on the last sign-off's extraction
study-accumulator-settle: layout
	studies/run.sh accumulator_settle

# Current into the virtual ground from each element of the accumulator on the last sign-off's extraction
study-droop: $(INSTALLED)
	studies/run.sh droop

# Settle bench at 0.5, 1, 1.5 and 2 ns maximum steps on the last sign-off's extraction of the accumulator
study-settle-step: layout
	studies/run.sh settle_step

# Noise bench as built, at 50 points a decade as it was, and at 25 points with the default path to each operating point,
# on the last sign-off's extraction of the OTA and its networks
study-noise-cost: layout
	studies/run.sh noise_cost

# Settle bench at 0.5 and 1 ns maximum steps on the accumulator's schematic
study-settle-step-schematic: layout
	studies/run.sh settle_step_schematic

# Behavioural accumulator compiled by OpenVAF, failing when openvaf is missing or refuses the model
model: build/model/accumulator.osdi

build/model/accumulator.osdi: models/accumulator.va
	@command -v openvaf > /dev/null || { echo "model: openvaf is not on PATH"; exit 1; }
	mkdir -p build/model
	openvaf $< -o $@

# Model cards of every corner from the last accumulator sign-off, into CARDS; the committed cards are those of
# make model-cards CARDS=models on a run whose commit COMMIT names
CARDS ?= build/model/cards
model-cards: $(INSTALLED)
	$(PYTHON) -m hoist.model_cards build/signoff/accumulator $(CARDS) $(if $(COMMIT),--commit $(COMMIT))

# Committed cards against those of the last accumulator sign-off
model-cards-check: $(INSTALLED)
	$(PYTHON) -m hoist.model_cards --check models $(CARDS)

# Settle bench on the behavioural accumulator with the card of each corner from CARDS, on the bench that make layout
# wrote. It builds no layout, since a layout written after a sign-off is no longer the one that the datasheet names.
study-model-settle: $(INSTALLED) model
	CARDS=$(CARDS) studies/run.sh model_settle

# First-order conversion of 128 cycles on the behavioural accumulator at tt and ff_hot with the cards from CARDS, its
# codes held to the loop model of the last accumulator sign-off
model-conversion: $(INSTALLED) model
	CARDS=$(CARDS) studies/run.sh model_conversion
	$(PYTHON) -m hoist.model_conversion build/signoff/accumulator build/study/model_conversion
