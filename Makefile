# ==============================================================================
# Makefile : PWDC8 build, conversion and sign-off
# ==============================================================================
PYTHON   ?= python3
KITV     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
export PDK_ROOT ?= /opt/pdk
export TMPDIR   ?= /tmp

LOGIC_PORTS := clk pd rst_n convert decision rate_0 rate_1 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 \
               valid overflow busy waiting window deint strobe phi_a phi_b reset_switch auto_zero

.PHONY: all setup gmid sizes synth cosim model layout flow flow-image check test signoff crossed conversion end-codes chip chip-wake clean

all: setup gmid synth cosim model layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# The tools come with the machine, and a missing one stops the build. The
# Python packages that the code imports are installed from PyPI when missing,
# into whichever environment $(PYTHON) runs in.
PYTHON_PACKAGES := pytest gdstk matplotlib

setup:
	@for tool in ngspice yosys iverilog klayout signoff; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "Error: $$tool is not installed" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "Error: no ihp-sg13g2 kit under $(PDK_ROOT)" >&2; exit 1; }
	@missing=""; for package in $(PYTHON_PACKAGES); do \
	    $(PYTHON) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
	    echo "pip install$$missing"; \
	    PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check $$missing || exit 1; fi

# ------------------------------------------------------------------------------
# gm/ID tables and sizing
# ------------------------------------------------------------------------------
gmid: build/gmid/typical.json build/gmid/slow_cold.json build/gmid/fast_hot.json

build/gmid/%.json: design/gmid.py design/spicerun.py
	$(PYTHON) design/gmid.py --corner $*

sizes: gmid
	for script in design/size_*.py; do $(PYTHON) $$script || exit 1; done

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
synth: build/synth/pwdc_logic.sp

build/synth/pwdc_logic.sp: rtl/pwdc_control.sv synth/synth.tcl tools/netlist_spice.py
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c synth/synth.tcl
	$(PYTHON) tools/netlist_spice.py build/synth/pwdc_sequencer.json build/synth/pwdc_always_on.json \
	    -o $@ --wrap pwdc_logic $(LOGIC_PORTS) --supply pwdc_sequencer=VDDD_SW pwdc_always_on=VDDD

cosim: build/rtl/pwdc_control.vvp

build/rtl/pwdc_control.vvp: rtl/pwdc_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pwdc_control -o $@ rtl/pwdc_control.sv $(KITV)/sg13g2_stdcell.v $(KITV)/sg13g2_udp.v \
	    2> build/rtl/iverilog.log || (cat build/rtl/iverilog.log; exit 1)

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
model: build/model/pwdc_model.vvp

build/model/pwdc_model.vvp: model/pwdc_model.sv model/pwdc_model_tb.sv rtl/pwdc_control.sv
	mkdir -p build/model
	iverilog -g2012 -s pwdc_model_tb -o $@ model/pwdc_model_tb.sv model/pwdc_model.sv rtl/pwdc_control.sv \
	    $(KITV)/sg13g2_stdcell.v $(KITV)/sg13g2_udp.v 2> build/model/iverilog.log || (cat build/model/iverilog.log; exit 1)

# ------------------------------------------------------------------------------
# Logic flow
# ------------------------------------------------------------------------------
flow:
	flow/run_flow.sh

flow-image: flow
	QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/routed_image.tcl

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: build/layout/integrator_core.gds

build/layout/integrator_core.gds: layout/integrator_core.py layout/pcells.py | setup
	$(PYTHON) layout/integrator_core.py --out $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
check: all
	$(PYTHON) -m pytest -q tests

conversion: all
	signoff sim signoff/pwdc.toml conversion --corner typical --at duty=0.5

# Whole IP with the logic as transistors, at typical: one conversion (two to
# three CPU-hours), and the wake-up from three starting states.
chip: all
	$(PYTHON) tools/chip_run.py benches/chip.sp build/chip

chip-wake: all
	$(PYTHON) tools/chip_wake.py build/chip_wake


# Codes 1, 2, 254 and 255 at each corner from 0.1 ns pulse edges, four runs
# at a time with make -j4. Each run's summary, a failure too, goes into
# doc/end_codes.txt under the commit. A run left out with make -o is
# recorded as not run.
END_CODES   := 1 2 254 255
END_CORNERS := typical slow_cold fast_hot
END_RUNS    := $(foreach corner,$(END_CORNERS),$(foreach code,$(END_CODES),$(corner)_code_$(code)))

end-codes: all $(foreach run,$(END_RUNS),build/end_codes/$(run).txt)
	{ echo "End-code conversions, 0.1 ns pulse edges, integrator core from its layout where one is built"; \
	  echo "Commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches tools || echo ' with local changes'), make end-codes"; \
	  for corner in $(END_CORNERS); do for code in $(END_CODES); do echo; echo "$$corner, code $$code, duty $$code/256:"; \
	    if [ -f build/end_codes/$${corner}_code_$$code.txt ]; then cat build/end_codes/$${corner}_code_$$code.txt; \
	    else echo "not run"; fi; done; done; } > doc/end_codes.txt

build/end_codes/%.txt:
	mkdir -p build/end_codes
	signoff sim signoff/pwdc.toml conversion --corner $(word 1,$(subst _code_, ,$*)) \
	    --at duty=$$($(PYTHON) -c "print($(word 2,$(subst _code_, ,$*))/256)") --at edge=0.1n \
	    --out build/end_codes/$* > $@.log 2>&1; echo "exit status $$?, ended $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $@.log; mv $@.log $@

# Every configuration in signoff/ but the locked limits, on eight workers.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j 8 || status=1; done; exit $$status

# Short benches at crossed corners, outside CI
crossed: all
	signoff run runs/crossed.toml -j 4

test: check signoff

clean:
	rm -rf build spec
