PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/sar_adc.toml

.PHONY: all setup tables adc test unit signoff pending clean

all: test

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tables:
	$(PYTHON) tables/sweep.py

adc:
	signoff sim $(CONFIG) adc --corner tt --samples 0 --at start=0 --out build/signoff/adc_tt

unit: setup
	$(VENV)/bin/python -m pytest -q tests

-include tests/logic/logic.mk

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit logic-bench logic-synth signoff pending

clean:
	rm -rf build
