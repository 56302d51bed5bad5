LOGIC_BUILD := build/logic

LOGIC_SYNTH := read_slang rtl/sar_logic.sv; synth -top sar_logic; check -assert;
LOGIC_SYNTH += select -assert-none t:$$_DLATCH* t:$$_SR* t:$$dlatch t:$$adlatch t:$$sr;
LOGIC_SYNTH += tee -q -o $(LOGIC_BUILD)/synth.stat stat

.PHONY: logic-bench logic-synth

logic-bench:
	tests/logic/run.sh

# generic synthesis, failing on any latch or check warning
logic-synth:
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -p '$(LOGIC_SYNTH)'
	awk '$$2 == "cells" { print "cells = " $$1; exit }' $(LOGIC_BUILD)/synth.stat
