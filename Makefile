# livlo build, tests and sign-off

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test check signoff loop loop-transistors loop-classb-slow bench pending clean

all: rtl

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/livlo_logic.vvp rtl/*.sv
	yosys -q -p 'read_slang rtl/*.sv --top livlo_logic; synth -top livlo_logic; stat' > build/rtl/synth.log

test: rtl
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

# closed loop at the typical corner
loop: rtl
	signoff sim signoff/livlo.toml loop --corner tt

# whole loop on transistors at tt, from a phase error to a settled hold
# It runs for hours, so a copy of the configuration multiplies the bench's time-out by 8.
loop-transistors: rtl
	{ echo 'patience = 8'; cat signoff/livlo.toml; } > build/loop-transistors.toml
	signoff sim build/loop-transistors.toml loop --corner tt -D loop_form=--all-transistors --out build/loop-transistors

# Class-B at start code 8 on transistors at slow, twelve reference cycles, outside CI
loop-classb-slow: rtl
	mkdir -p build/loop
	{ echo 'patience = 2'; cat signoff/livlo.toml; } > build/loop/classb-slow.toml
	signoff sim build/loop/classb-slow.toml loop --corner slow -D loop_form=--classb --out build/loop/classb-slow

bench:
	signoff sim signoff/livlo.toml $(BENCH) --corner $(CORNER)

signoff: rtl
	for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
