# ============================================================================
# Makefile: LUMAS build, demo and tests
# ============================================================================
#   demo        16 conversions of a -3 dBFS sine on transistors at tt (about 3
#               minutes), printed beside the model's codes for the same inputs;
#               the model's spectrum, shaper on and off; build/demo/*.png. The
#               model's parameters: doc/params_tt.txt (committed)
#   sine-demo   -3 dBFS sine, 8 + 128 conversions on transistors at tt (about
#               25 minutes); codes and build/sine-demo/codes.png
#   test        the CI check: unit tests, layout, then `signoff run` on each
#               configuration in signoff/ (SIGNOFF OPEN or PASS to pass)
#   rtl         build/lumas_cosim.vvp for benches/ctrl_cosim.inc
#   rtl-test    tests/ctrl_tb.sv
#   model       the real-number model around the controller: build/model/
#               lumas_model (Verilator, long records) and lumas_model.vvp
#               (Icarus), for benches/model.py
#   post-test   tests of the post scripts, tools and layout/draw.py's kit import
#   layout      build/layout/lumas_*.gds, one a drawn block (never committed)
#   layout-png  doc/img/CELL_layout.png from each block's GDS, and the
#               arrays' placement (doc/img/lumas_cdac_placement.png)
#   crossings   the crossed corners, outside CI (doc/crossings.md)
#   plots       the datasheet's model curves from the last `make test` run
#               (build/signoff/lumas; RUN names it, CORNER picks the corner)
#   model-vs-sine  the model fed that run's transistor sine inputs at CORNER,
#               with its error spectra (doc/img/model_vs_sine.png), outside CI
#   sine-agreement  the model against the transistor sine run, code for
#               code, at every corner, its state forced from the transistor
#               codes and free (tools/model_vs_sine.py); after `signoff run`
#   flow        the controller through ORFS on ihp-sg13g2 (doc/flow.md)
#   logic-test  the logic bench and reset test (tests/logic.sh)

RTL := rtl/lumas_ctrl.sv
# the kit's tools' Python, which has the klayout module
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps demo-deps rtl model rtl-test logic-test post-test layout layout-png crossings plots model-vs-sine sine-agreement flow demo sine-demo test clean

rtl: build/lumas_cosim.vvp

build/lumas_cosim.vvp: $(RTL) rtl/lumas_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o build/lumas_cosim.vvp rtl/lumas_ctrl.sv rtl/lumas_cosim.sv

MODEL := rtl/lumas_ctrl.sv model/lumas_analog.sv model/lumas_model_tb.sv

model: build/model/lumas_model build/model/lumas_model.vvp

build/model/lumas_model.vvp: $(MODEL)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL)

# no -march=native: the binary runs where CI builds it
build/model/lumas_model: $(MODEL)
	@mkdir -p build/model
	verilator --binary --timing -j 1 -O2 --timescale 1ns/1ps --top-module lumas_model_tb \
	  -Mdir build/model/obj -o ../lumas_model $(MODEL) > build/model/verilator.log

build/ctrl_tb.vvp: $(RTL) tests/ctrl_tb.sv
	@mkdir -p build
	iverilog -g2012 -o build/ctrl_tb.vvp rtl/lumas_ctrl.sv tests/ctrl_tb.sv

rtl-test: build/ctrl_tb.vvp
	@vvp -n build/ctrl_tb.vvp | tee build/ctrl_tb.log
	@tail -n 1 build/ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# the Python packages that the scripts import (post scripts: numpy; the
# demo's plot: matplotlib)
deps:
	python3 -m pip install -q --disable-pip-version-check numpy

demo-deps: deps
	python3 -m pip install -q --disable-pip-version-check matplotlib

# the short deck (benches/demo.sp, no row: `signoff run` leaves it out), then
# the model on its sampled inputs and the model's spectra
demo: demo-deps rtl model layout
	signoff sim signoff/lumas.toml demo --corner tt --out build/demo
	python3 tools/demo.py build/demo/spec/demo/tt doc/params_tt.txt build/demo

sine-demo: demo-deps rtl layout
	signoff sim signoff/lumas.toml sine --corner tt --out build/sine-demo
	python3 tools/plot_codes.py build/sine-demo/spec/sine/tt build/sine-demo/codes.png

post-test: deps
	python3 tests/test_post.py
	python3 tests/test_tools.py
	python3 tests/test_model.py
	python3 tests/test_demo.py
	python3 tests/test_vs_sine.py
	python3 tests/test_layout.py

# one script a drawn block (layout/lumas_*.py), layout/draw.py's primitives
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/lumas_*.py))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/$*.py $@

layout-png: layout demo-deps
	for c in $(LAYOUTS); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$c.gds doc/img/$${c}_layout.png || exit 1; done
	python3 layout/plot_arrays.py layout/lumas_cdac.py doc/img/lumas_cdac_placement.png

crossings: rtl layout
	signoff run signoff/crossings/crossings.toml

RUN ?= the last make test run
CORNER ?= tt
plots: demo-deps model
	python3 tools/plot_model.py build/signoff/lumas $(CORNER) "$(RUN)"

model-vs-sine: demo-deps model
	python3 tools/model_vs_sine.py build/signoff/lumas $(CORNER) --plot "$(RUN)"

# the sine bench's corners (row convert_corners); a missing or garbled
# record at any of them fails
SINE_CORNERS := tt ss_cold ff_hot
sine-agreement: model
	python3 tools/model_vs_sine.py build/signoff/lumas $(SINE_CORNERS)

flow:
	bash flow/run.sh

logic-test:
	@mkdir -p build
	bash tests/logic.sh | tee build/logic.log
	@tail -n 1 build/logic.log | grep -qx 'failures = 0'

test: deps rtl model rtl-test post-test layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== the model against the sine run (signoff/lumas.toml's output)"
	@$(MAKE) --no-print-directory sine-agreement

clean:
	rm -rf build
