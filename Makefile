# HOIST build and sign-off

PYTHON ?= python3

.PHONY: all layout rings signoff test clean loop study-review study-switch

all: layout rings signoff

# Layouts, netlists and benches
layout:
	$(PYTHON) -m hoist.build

# Own guard ring check on every built cell
rings: layout
	$(PYTHON) -m hoist.checks.ring build/gds/*.gds

signoff: layout
	signoff run signoff/primitives.toml

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build

# Loop model tables
loop:
	$(PYTHON) -m hoist.loop

# Study runs behind the design review table and the switch sizes
study-review:
	studies/run.sh review

study-switch:
	studies/run.sh switch_sizing
