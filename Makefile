PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
IVERILOG ?= iverilog
CONFIG = signoff/duccalmix.toml
DRAWN = gilbert_core lo_limiter offset_comparator offset_dac bias
TOP = duccalmix_analog
GDS = $(DRAWN:%=build/layout/%.gds) build/layout/$(TOP).gds
SIMPLE = $(DRAWN:%=build/extracted/%.simple.spice)

.PHONY: all rtl layout logic test test-layout layout-rules layout-png check main flow model-params mismatch yield lo-feedthrough datasheet-runs datasheet-plots clean

all: rtl layout

rtl: build/offset_search.vvp

build/offset_search.vvp: rtl/offset_search.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# The kit's PCells need the klayout module, which $(PYTHON_EXE) has.
layout: $(GDS) $(SIMPLE) build/layout/$(TOP).lef build/extracted/$(TOP).simple.spice

build/layout/%.gds: layout/%.py layout/drawing.py
	mkdir -p build/layout
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/$*.py $@

# The bias and the DAC draw with the comparator's Board and Mos helpers.
build/layout/bias.gds build/layout/offset_dac.gds: layout/offset_comparator.py

# The analog top reads each block's GDS and places it.
build/layout/$(TOP).gds: layout/$(TOP).py layout/drawing.py $(DRAWN:%=build/layout/%.gds)
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/$(TOP).py $@

# The top's own simplified extraction, for its bench: HBTs inside the blocks take their selft
# back by their flat names.
TOP_SCHEMATICS = circuits/bias.sp circuits/lo_limiter.sp circuits/gilbert_core.sp circuits/rf_pair.sp \
  circuits/switching_quad.sp circuits/offset_dac.sp circuits/offset_comparator.sp

build/extracted/$(TOP).simple.spice: build/layout/$(TOP).gds circuits/$(TOP).sp $(TOP_SCHEMATICS) scripts/simplify_extraction.py
	signoff extract signoff/$(TOP).toml $(TOP) -D top_netlist= --to build/extracted/raw
	$(PYTHON) scripts/simplify_extraction.py build/extracted/raw/$(TOP).spice circuits/$(TOP).sp $@ \
	  $(TOP_SCHEMATICS:%=--include %)

build/layout/$(TOP).lef: build/layout/$(TOP).gds scripts/lef_abstract.py scripts/layout_rules.py
	$(PYTHON_EXE) scripts/lef_abstract.py $< $(TOP) $@

# The macro runs on each block's extraction with its MOS fingers merged, its shorted dummies
# dropped and the schematic's selft settings back on its HBTs: one device a finger made every
# macro run about a third slower, and extraction drops selft.
build/extracted/%.simple.spice: build/layout/%.gds circuits/%.sp scripts/simplify_extraction.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/simplify_extraction.py build/extracted/$*.spice circuits/$*.sp $@

# The layout tests need klayout, which only $(PYTHON_EXE) has.
LAYOUT_TESTS = tests/test_layout_rules.py tests/test_lef_abstract.py
PLAIN_TESTS = $(filter-out $(LAYOUT_TESTS),$(wildcard tests/test_*.py))

# Logic bench and reset test in Icarus
logic:
	sh model/logic_bench.sh

test: rtl logic test-layout
	$(PYTHON) -m unittest -v $(PLAIN_TESTS)
	$(PYTHON) scripts/stress_deck.py --check
	$(PYTHON) scripts/stability_deck.py --check

test-layout:
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) -m unittest -v $(LAYOUT_TESTS)

# LU.b and the wide-line spacing rules on every drawn block and the top
layout-rules: layout
	for cell in $(DRAWN) $(TOP); do \
	  echo "$$cell:"; $(PYTHON_EXE) scripts/layout_rules.py build/layout/$$cell.gds $$cell || exit 1; \
	done

layout-png: layout
	for cell in $(DRAWN) $(TOP); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds $$cell doc/$${cell}_layout.png || exit 1; \
	done

# Tests first, then the whole sign-off of every configuration against the release
# bars, so that an open row fails as well as SIGNOFF FAIL.
check: test layout-rules
	status=0; for config in $(DRAWN) $(TOP) duccalmix; do \
	  signoff run signoff/$$config.toml --release || status=1; \
	done; exit $$status

# The whole macro at tt, 3.3 V, 27 C: calibration from reset, then conversion.
main: rtl layout
	signoff sim $(CONFIG) calibration conversion --corner tt --samples 0 --at vdd=3.3 --at temp=27

# The register through the stock OpenROAD flow, with its work files in build/flow.
flow:
	$(PYTHON) flow/offset_search_flow.py

# MODEL RECORDS
# The model's parameters are fitted at each corner by the model bench, and the
# mismatch sigmas come from block runs with mismatch draws; both are committed,
# and the yield and LO-feedthrough records run the model over draws from them.
CORNERS = tt slow_cold fast_hot
MISMATCH_SAMPLES = 8

model-params: rtl layout
	rm -rf build/model-params
	mkdir -p build/model-params
	pids=""; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model-params/$$corner \
	    > build/model-params/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	$(PYTHON) model/records.py params build/model-params model/params

# A sample whose simulation stops, or a row missed at a corner that the configuration does not
# hold it at, makes signoff sim exit non-zero; records.py keeps a stopped sample as a failed draw
# and fails if fewer than 4 samples a bench finished.
mismatch: rtl layout
	rm -rf build/mismatch
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model_draw --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$corner || echo "mismatch: model_draw at $$corner exited non-zero"; \
	  signoff sim $(CONFIG) comparator --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/comparator_$$corner || echo "mismatch: comparator at $$corner exited non-zero"; \
	done
	$(PYTHON) model/records.py sigmas build/mismatch model/records/mismatch_sigmas.csv

yield:
	$(PYTHON) model/records.py yield --sigmas model/records/mismatch_sigmas.csv \
	  --work build/yield model/records/calibration_yield.csv

lo-feedthrough:
	$(PYTHON) model/records.py feedthrough --sigmas model/records/mismatch_sigmas.csv \
	  --work build/lo-feedthrough model/records/lo_feedthrough.csv

# DATASHEET
# The curves come from a whole signoff run of the macro (DATASHEET_RUN), the RF level
# sweep of datasheet-runs and the model records; the labels name the runs on each.
DATASHEET_RUN ?= build/signoff/duccalmix
DATASHEET_LABEL ?= local signoff run
SWEEP_LABEL ?= local make datasheet-runs

datasheet-runs: rtl layout
	rm -rf build/datasheet
	mkdir -p build/datasheet
	pids=""; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) compression_sweep --corner $$corner --samples 0 --out build/datasheet/$$corner \
	    > build/datasheet/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done

# matplotlib is only needed here, so it gets its own venv.
datasheet-plots:
	test -x build/venv-doc/bin/python || /usr/bin/python3 -m venv build/venv-doc
	build/venv-doc/bin/pip install -q -r requirements-doc.txt
	build/venv-doc/bin/python scripts/datasheet_plots.py --run $(DATASHEET_RUN) --sweeps build/datasheet \
	  --label "$(DATASHEET_LABEL)" --sweep-label "$(SWEEP_LABEL)"

clean:
	rm -rf build
