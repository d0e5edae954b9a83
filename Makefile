# Pitskim column readout

PYTHON ?= python3
# The layout needs the klayout module, which the kit's Python has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/pitskim.toml

RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all rtl column crossed layout layout-plots test unit signoff characteristics plots clean

all: rtl

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_logic_cosim -o $@ $(RTL)

# Runs the whole column at typical and prints the calibrated result.
column: rtl layout
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0

# Run every bench once at the four crossed corners, outside sign-off. BENCHES and CROSSINGS
# narrow it, for example make crossed BENCHES="inl noise" CROSSINGS=fast_cold
crossed: rtl layout
	$(PYTHON) benches/crossed.py $(BENCHES) $(addprefix --corner ,$(CROSSINGS))

# Draws ctia_core and sample_hold into build/gds
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds

layout-plots: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds doc

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: rtl layout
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
plots: rtl layout
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) dac --corner tt --samples 30
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
