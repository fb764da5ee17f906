PYTHON ?= python3
CONFIG := signoff/lerbti.toml

.PHONY: all cosim sensor test signoff wake trigger clean

all: cosim

cosim: build/lerbti_ctrl_cosim.vvp

build/lerbti_ctrl_cosim.vvp: benches/lerbti_ctrl_cosim.sv rtl/lerbti_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lerbti_ctrl_cosim -o $@ $^

sensor: cosim
	signoff sim $(CONFIG) sensor --corner tt

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
