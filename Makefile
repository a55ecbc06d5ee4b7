# Cumbra build and test

ROOT := $(abspath .)
BUILD := $(ROOT)/build
COSIM := $(BUILD)/cosim/sequencer_cosim.so
GDS := $(BUILD)/gds/opamp.gds
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tools cosim gds tt unit test tone crossings flow logic datasheet clean

all: cosim gds

# check the tools before anything runs
tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/ngspice" || { echo "error: no sky130A ngspice models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v verilator >/dev/null || { echo "error: verilator is not on PATH (ngspice vlnggen needs it)" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH (the sndr bench runs the model in Icarus)" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }

# build the sequencer's co-simulation library
cosim: $(COSIM)

$(COSIM): rtl/sequencer.sv rtl/sequencer_cosim.sv | tools
	@echo "building $@"
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	ln -s $(ROOT)/rtl/sequencer_cosim.sv $(BUILD)/cosim/sequencer_cosim.v
	ln -s $(ROOT)/rtl/sequencer.sv $(BUILD)/cosim/sequencer.sv
	cd $(BUILD)/cosim && ngspice vlnggen sequencer_cosim.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log >&2; exit 1; }
	@test -f $@ || { echo "error: vlnggen wrote no $@" >&2; exit 1; }

# draw the op-amp with KLayout's Python module, or with KLayout itself
gds: $(GDS)

$(GDS): layout/opamp.py
	@mkdir -p $(dir $@)
	@if $(PYTHON_EXE) -c "import klayout.db" 2>/dev/null; then \
		echo "$(PYTHON_EXE) layout/opamp.py $@"; \
		$(PYTHON_EXE) layout/opamp.py $@; \
	elif command -v klayout >/dev/null; then \
		echo "klayout -zz -rd gds=$@ -r layout/opamp.py"; \
		klayout -zz -rd gds=$@ -r layout/opamp.py; \
	else \
		echo "error: klayout is missing; install KLayout, or set PYTHON_EXE to a Python that has the klayout module" >&2; \
		exit 1; \
	fi

# run the whole circuit at the typical corner
tt: tools cosim gds
	signoff sim signoff/cumbra.toml mod --corner tt
	signoff sim signoff/cumbra.toml wake --corner tt
	signoff sim signoff/cumbra.toml pd --corner tt

# run the whole modulator on transistors with a -3 dBFS tone, the three corners side by side
tone: tools cosim gds
	signoff sim signoff/cumbra.toml tone --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(BUILD)/tone

# run each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_hot,ff_cold,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := opamp_loop bias_corners startup clkgen comparator refsw sw_ron tgate_ron bsw_ron integ pm lin

crossings: tools cosim gds
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 --out $(BUILD)/crossings

# take the sequencer through the stock OpenROAD flow and print its figures
flow:
	bash flow/run.sh

# run the benches behind the datasheet's plots at the three corners, then draw them
DATASHEET_BENCHES := integ opamp_loop wake sndr

datasheet: tools cosim gds
	rm -rf $(BUILD)/datasheet
	signoff sim signoff/cumbra.toml $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j 6 --out $(BUILD)/datasheet \
		|| echo "datasheet: some rows miss (signoff/pending); the plots read whatever ran"
	python3 doc/plots.py $(BUILD)/datasheet

# run the sequencer's self-checking bench around the model and its reset test in Icarus
logic:
	bash logic/run.sh

# test the SNDR measurement and the shipped netlists
unit:
	@python3 -c "import numpy" 2>/dev/null || { echo "error: python3 has no numpy" >&2; exit 1; }
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# sign off every configuration, then list what is still open
test: tools cosim gds unit
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config 2>&1 | tee $(BUILD)/$$name.signoff.log; \
		verdict=$$(tail -n 1 $(BUILD)/$$name.signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "error: $$config ended with: $$verdict" >&2; status=1 ;; \
		esac; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
