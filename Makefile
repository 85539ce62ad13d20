PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG = signoff/duccalmix.toml

.PHONY: all rtl test check main clean

all: rtl

rtl: build/offset_search.vvp

build/offset_search.vvp: rtl/offset_search.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m unittest discover -s tests -v
	$(PYTHON) scripts/stress_deck.py --check
	$(PYTHON) scripts/stability_deck.py --check

# Tests first, then the whole sign-off; SIGNOFF FAIL exits non-zero.
check: test
	signoff run $(CONFIG)

# The whole macro at tt, 3.3 V, 27 C: calibration from reset, then conversion.
main: rtl
	signoff sim $(CONFIG) calibration conversion --corner tt --samples 0 --at vdd=3.3 --at temp=27

clean:
	rm -rf build
