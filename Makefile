PYTHON ?= python3
CONFIG := signoff/lerbti.toml
CORE_CONFIG := signoff/lerbti_core.toml
CROSSINGS := ss_1v7_100c,ff_1v9_0c,ff_1v7_100c,ss_1v7_0c_rc_low,ff_1v9_100c_rc_high
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps cosim layout png sensor test signoff wake trigger mismatch crossings ripple_rails clean flow

all: cosim layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

cosim: build/lerbti_ctrl_cosim.vvp

build/lerbti_ctrl_cosim.vvp: benches/lerbti_ctrl_cosim.sv rtl/lerbti_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lerbti_ctrl_cosim -o $@ $^

layout: build/layout/lerbti_core.gds

build/layout/lerbti_core.gds: layout/lerbti_core.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > build/layout/magic.log 2>&1 < /dev/null
	@grep -q "LAYOUT WRITTEN" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

png: doc/lerbti_core.png

doc/lerbti_core.png: build/layout/lerbti_core.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

sensor: deps cosim
	signoff sim $(CONFIG) sensor --corner tt

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

clean:
	rm -rf build

flow:
	bash flow/run.sh build/flow

# RECORDED RUNS OUTSIDE CI
wake: deps cosim
	signoff sim $(CONFIG) wake --corner ss_cold

trigger: deps
	signoff sim $(CONFIG) trigger --corner ss_cold,ff_hot

mismatch: deps
	signoff sim $(CONFIG) mismatch --corner tt --samples 20

ripple_rails: deps
	signoff sim $(CONFIG) ripple ripple_vdd ripple_vstr --corner tt,ff_hot

crossings: deps cosim
	signoff sim crossings/lerbti.toml trim trigger sensor ibias_step --corner $(CROSSINGS)
	signoff sim crossings/lerbti.toml power --corner ss_1v7_100c,ff_1v7_100c,ff_1v9_100c_rc_high
