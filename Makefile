PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CONFIG = signoff/duccalmix.toml

.PHONY: all rtl layout test check main clean

all: rtl layout

rtl: build/offset_search.vvp

build/offset_search.vvp: rtl/offset_search.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# The kit's PCells need the klayout module, which $(PYTHON_EXE) has.
layout: build/layout/gilbert_core.gds

build/layout/gilbert_core.gds: layout/gilbert_core.py
	mkdir -p build/layout
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/gilbert_core.py $@

test: rtl
	$(PYTHON) -m unittest discover -s tests -v
	$(PYTHON) scripts/stress_deck.py --check

# Tests first, then the whole sign-off; SIGNOFF FAIL exits non-zero.
check: test layout
	signoff run $(CONFIG)
	signoff run signoff/gilbert_core.toml

# The whole macro at tt, 3.3 V, 27 C: calibration from reset, then conversion.
main: rtl
	signoff sim $(CONFIG) calibration conversion --corner tt --samples 0 --at vdd=3.3 --at temp=27

clean:
	rm -rf build
