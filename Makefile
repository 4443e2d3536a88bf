# ----------------------------------------------------------------------------
# Makefile    Builds, tests and sweeps of the maaduct macro
# ----------------------------------------------------------------------------

SIGNOFF   ?= signoff
PYTHON    ?= python3
IVERILOG  ?= iverilog
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL       := rtl/tuning_logic.sv rtl/tuning_logic_cosim.sv

.PHONY: all rtl logic-reset test signoff efficiency timing corners powerup-pd-high clean

all: rtl

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/tuning_logic.vvp

build/rtl/tuning_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

build/logic/tuning_reset.vvp: $(RTL) tests/logic/tuning_reset_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/tuning_logic.sv tests/logic/tuning_reset_tb.sv

# Prints unknown_outputs for the sign-off
logic-reset: build/logic/tuning_reset.vvp
	vvp -n $<

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Main job: the efficiency testbench at the typical corner
efficiency: rtl
	$(SIGNOFF) sim signoff/maaduct.toml efficiency --corner tt

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

timing: rtl
	$(SIGNOFF) sim signoff/maaduct.toml timing --corner tt

corners: rtl
	for corner in tt ss_cold ff_hot; do \
	  for bench in comparator clock drive_path bias ldo power_control safe_state; do \
	    $(SIGNOFF) sim signoff/maaduct.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# First power-up with PD high at the corners that CI leaves out
powerup-pd-high: rtl
	$(SIGNOFF) sim signoff/maaduct.toml powerup --corner ss_cold,ff_hot --at pd_cycles=60

clean:
	rm -rf build
