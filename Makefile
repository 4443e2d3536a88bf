# ----------------------------------------------------------------------------
# Makefile    Builds, tests and sweeps of the maaduct macro
# ----------------------------------------------------------------------------

SIGNOFF   ?= signoff
PYTHON    ?= python3
IVERILOG  ?= iverilog
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL       := rtl/tuning_logic.sv rtl/tuning_logic_cosim.sv

.PHONY: all rtl logic-reset test signoff efficiency timing corners mismatch forced-codes powerup-pd-high pd-toggle clean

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

build/logic/tuning_acquisition.vvp: $(RTL) tests/logic/tuning_acquisition_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/tuning_logic.sv tests/logic/tuning_acquisition_tb.sv

# Prints the logic figures for the sign-off
logic-reset: build/logic/tuning_reset.vvp build/logic/tuning_acquisition.vvp
	vvp -n build/logic/tuning_reset.vvp
	vvp -n build/logic/tuning_acquisition.vvp

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The configurations run side by side, so the drawn pair's short runs do not
# add to the wall time of the whole-macro runs. Each log is printed whole.
RUN_CONFIGS = status=0; pids=""; mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & \
	  pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$${entry\#*:}.toml"; \
	  cat build/logs/$${entry\#*:}.log; \
	done; \
	exit $$status

test: rtl layout
	$(PYTHON) -m pytest -q tests
	$(RUN_CONFIGS)

signoff: rtl layout
	$(RUN_CONFIGS)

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

# Efficiency and reverse charge under mismatch, 5 fixed-seed samples at tt
mismatch: rtl
	$(SIGNOFF) sim -j 3 sweeps/mismatch.toml efficiency --corner tt --out build/work/mismatch

# Rise code at each end of its range, fall code mid-range
forced-codes: rtl
	$(SIGNOFF) sim -j 3 sweeps/forced_codes.toml forced_codes --corner tt,ss_cold,ff_hot --at rcode=1,8 \
		--out build/work/forced_codes

# First power-up with PD high at the corners that CI leaves out
powerup-pd-high: rtl
	$(SIGNOFF) sim signoff/maaduct.toml powerup --corner ss_cold,ff_hot --at pd_cycles=60

# PD pulse in each acquisition phase at tt: first fall search, rise steps,
# second fall search and tracking, found from a logic trace at tt
pd-toggle: rtl
	$(SIGNOFF) sim -j 4 sweeps/pd_toggle.toml pd_toggle --corner tt --at toggle_cycle=50,64,100,150 \
		--out build/work/pd_toggle

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGIC     ?= magic
MAGICRC   ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-figure

# Comparator pair from the kit's generators, into build/layout
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_pair.tcl < /dev/null

# Picture of the pair for the documents, doc/figures/comparator_pair_layout.png
layout-figure: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/comparator_pair.gds doc/figures/comparator_pair_layout.png

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossings outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings

CROSSING_BENCHES := comparator fall_reach clock drive_path bias ldo power_control powerdown
CROSSING_RUNS    := build/work/crossings
CROSSING_SIM     := $(SIGNOFF) sim -j 2 --samples 0

# Slow and fast at 85 C and 3.0 V, then passives against transistors. Every
# run goes ahead after a miss, and the target fails at the end if any missed.
crossings: rtl
	status=0; \
	$(CROSSING_SIM) signoff/maaduct.toml $(CROSSING_BENCHES) --corner ss_cold --at temp=85 \
	  --out $(CROSSING_RUNS)/ss_hot_3v0 || status=1; \
	$(CROSSING_SIM) signoff/maaduct.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=3.0 \
	  --out $(CROSSING_RUNS)/ff_hot_3v0 || status=1; \
	$(CROSSING_SIM) sweeps/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_low_rc \
	  --out $(CROSSING_RUNS)/ss_cold_low_rc || status=1; \
	$(CROSSING_SIM) sweeps/crossings.toml $(CROSSING_BENCHES) --corner ff_hot_high_rc \
	  --out $(CROSSING_RUNS)/ff_hot_high_rc || status=1; \
	exit $$status
