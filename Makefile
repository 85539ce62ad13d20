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

# Tests first, then the whole sign-off; SIGNOFF FAIL exits non-zero.
check: test
	signoff run $(CONFIG)

main: rtl
	signoff sim $(CONFIG) conversion --corner tt

clean:
	rm -rf build
