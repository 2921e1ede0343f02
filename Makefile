#-------------------------------------------------------------------------------
# Makefile   build, test and sign off guerun
#-------------------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/guerun.toml

.PHONY: all setup rtl netlists test conversion trimmed signoff check clean

all: rtl

setup:
	bash .ci/setup

rtl: build/rtl/guerun_ctrl

build/rtl/guerun_ctrl: rtl/guerun_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# regenerated netlists must equal the committed ones
netlists:
	$(PYTHON) analog/gr_integrator_array.py
	$(PYTHON) benches/gain_deck.py
	git diff --exit-code -- analog/gr_integrator.spice benches/gain.sp

test: rtl
	$(PYTHON) -m pytest -q tests

conversion: rtl
	signoff sim $(CONFIG) conversion --corner typical

trimmed: rtl
	signoff sim $(CONFIG) trimmed --corner typical

signoff: rtl
	signoff run $(CONFIG)

check: netlists test signoff

clean:
	rm -rf build
