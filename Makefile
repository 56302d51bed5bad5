PYTHON ?= python3
VENV := build/venv

# python with the klayout module, for the layout plots
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
export PYTHON_EXE
CONFIG := signoff/sar_adc.toml

.PHONY: all setup check check-all layout model-binary tables adc model margin schematic plots flow area crossings test unit signoff pending clean

all: test

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

layout: setup
	$(VENV)/bin/python layout/cdac.py
	$(VENV)/bin/python layout/preamp.py
	$(VENV)/bin/python layout/latch.py

tables:
	$(PYTHON) tables/sweep.py

# the sequencer with the real-number model, built once; every model run only runs it, after
# checking the digest of its sources that the build leaves beside it
MODEL_SOURCES := rtl/sar_logic.sv model/sar_model.sv benches/model_tb.sv
MODEL_DIGEST := build/model/sources.sha256

model-binary: $(MODEL_DIGEST)

# the Verilator runtime is built at -O2 (its own default is -Os) and linked with the model by
# LTO, because its event scheduler takes most of a run's time
$(MODEL_DIGEST): $(MODEL_SOURCES)
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
	  -Mdir build/model/obj -o ../model_tb -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2" \
	  -CFLAGS -flto -LDFLAGS -flto=1 $(MODEL_SOURCES) > build/model/build.log 2>&1 \
	  || { tail -30 build/model/build.log; exit 1; }
	cat $(MODEL_SOURCES) | sha256sum > $@

ADC_OUT := build/signoff/adc_tt

# the tools that make adc and make test call, checked before anything runs
ADC_TOOLS := signoff ngspice iverilog vvp verilator magic netgen
TEST_TOOLS := $(ADC_TOOLS) yosys openroad klayout

check:
	@scripts/check_setup.sh $(ADC_TOOLS)

check-all:
	@scripts/check_setup.sh $(TEST_TOOLS)

# signoff sim prints nothing until its runs end, so the runs' logs are followed meanwhile
adc: check layout model-binary
	@scripts/run_adc.sh $(CONFIG) $(ADC_OUT) $(PYTHON)

# one run of the real-number model at tt, without mismatch samples
model: layout model-binary
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt

# the model's 20 seeds at each corner with the unit mismatch of the kit's libs.ref models
# (2.8 %/sqrt(area)) in place of the 0.41 % that signoff loads; a missed row does not stop it
MARGIN_OUT := build/margin
margin: layout model-binary
	-signoff sim $(CONFIG) model --corner tt,ss,ff --samples 20 --at mim_mismatch_pct=2.8 -j 8 --out $(MARGIN_OUT)
	@echo "table: $(MARGIN_OUT)/spec/table.md"

# the transistor benches with the capacitor array as its schematic, for the datasheet's
# schematic column; a missed row does not stop it
schematic: layout model-binary
	-signoff sim $(CONFIG) adc comparator comparator_noise bootstrap dac_settling --corner tt,ss,ff --samples 0 --schematic -j 8 --out build/schematic

# the sequencer through the stock OpenROAD flow, with its slack, area and power
flow:
	bash flow/run.sh build/flow

# area of the macro: the drawn array, the logic from the flow, the other blocks estimated
area: layout
	$(VENV)/bin/python -m signet_sar.area --gds build/gds/cdac.gds --flow-report build/flow/logs/sky130hd/sar_logic/base/6_report.json

# the datasheet's tables and curves from the last sign-off run (make signoff)
plots: setup
	$(VENV)/bin/python doc/characteristics.py --write doc/datasheet.md
	$(VENV)/bin/python doc/plots.py worst build/signoff/sar_adc/spec
	$(VENV)/bin/python doc/plots.py conversion build/signoff/sar_adc/spec/adc/tt_start_0
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON_EXE) layout/plot_comparator.py

CROSSINGS := ss_cold_passives_low,ss_cold_passives_high,ff_hot_low_supply_passives_high,ff_hot_low_supply_passives_low,tt_passives_high,tt_passives_low
CROSSING_ADC ?= ff_hot_low_supply_passives_high

# each block's short benches at the crossings of the ranges, then the converter at the worst one;
# a missed row does not stop the second step, and both tables are kept
crossings: layout model-binary
	-signoff sim benches/crossings.toml comparator comparator_noise bootstrap bootstrap_powerup dac_settling --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings/blocks
	-signoff sim benches/crossings.toml adc --corner $(CROSSING_ADC) --samples 0 --at start=0 -j 2 --out build/crossings/adc
	@echo "tables: build/crossings/blocks/spec/table.md build/crossings/adc/spec/table.md"

unit: setup
	$(VENV)/bin/python -m pytest -q tests

-include tests/logic/logic.mk

# every configuration in signoff/ but the limits files it includes; the drawn blocks first,
# because every bench of the converter simulates their extraction
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout model-binary
	@scripts/signoff_all.sh $(CONFIGS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: check-all unit logic-bench logic-synth signoff pending

clean:
	rm -rf build
