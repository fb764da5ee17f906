PYTHON ?= python3
CONFIG := signoff/lerbti.toml

.PHONY: all deps cosim sensor test signoff wake trigger clean

all: cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

cosim: build/lerbti_ctrl_cosim.vvp

build/lerbti_ctrl_cosim.vvp: benches/lerbti_ctrl_cosim.sv rtl/lerbti_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lerbti_ctrl_cosim -o $@ $^

sensor: deps cosim
	signoff sim $(CONFIG) sensor --corner tt

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

wake: deps cosim
	signoff sim $(CONFIG) wake --corner ss_cold

trigger: deps
	signoff sim $(CONFIG) trigger --corner ss_cold,ff_hot
