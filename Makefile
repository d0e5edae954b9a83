# Pitskim column readout

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pitskim.toml

RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all rtl column test unit signoff characteristics plots clean

all: rtl

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_logic_cosim -o $@ $(RTL)

# Runs the whole column at typical and prints the calibrated result.
column: rtl
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: rtl
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

test: unit signoff

# Datasheet table, from the values of the last signoff run
characteristics:
	$(PYTHON) doc/characteristics.py

# Datasheet plots; they need matplotlib
plots: rtl
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) dac --corner tt --samples 30
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
