# ============================================================================
# Makefile: LUMAS build, demo and tests
# ============================================================================
#   demo        -3 dBFS sine on transistors at tt; codes and build/demo/codes.png
#   test        the CI check: unit tests, layout, then `signoff run` on each
#               configuration in signoff/ (SIGNOFF OPEN or PASS to pass)
#   rtl         build/lumas_cosim.vvp for benches/ctrl_cosim.inc
#   rtl-test    tests/ctrl_tb.sv
#   post-test   tests of the post scripts and tools
#   layout      build/layout/lumas_core.gds (the drawn core; never committed)
#   layout-png  doc/img/lumas_core_layout.png from that GDS
#   crossings   the crossed corners, outside CI (doc/crossings.md)

RTL := rtl/lumas_ctrl.sv
# the kit's tools' Python, which has the klayout module
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps demo-deps rtl rtl-test post-test layout layout-png crossings demo test clean

rtl: build/lumas_cosim.vvp

build/lumas_cosim.vvp: $(RTL) rtl/lumas_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o build/lumas_cosim.vvp rtl/lumas_ctrl.sv rtl/lumas_cosim.sv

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

demo: demo-deps rtl
	signoff sim signoff/lumas.toml sine --corner tt --out build/demo
	python3 tools/plot_codes.py build/demo/spec/sine/tt build/demo/codes.png

post-test: deps
	python3 tests/test_post.py
	python3 tests/test_tools.py

layout: build/layout/lumas_core.gds

build/layout/lumas_core.gds: layout/lumas_core.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/lumas_core.py build/layout/lumas_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py build/layout/lumas_core.gds doc/img/lumas_core_layout.png

crossings: rtl
	signoff run signoff/crossings/crossings.toml

test: deps rtl rtl-test post-test layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
