PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG = signoff/duccalmix.toml

.PHONY: all rtl test main signoff clean

all: rtl

rtl: build/offset_search.vvp

build/offset_search.vvp: rtl/offset_search.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m unittest discover -s tests -v

main: rtl
	signoff sim $(CONFIG) conversion --corner tt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
