# Marnow build

COSIM := build/cosim
RTL   := logic/sar_cosim.sv logic/sar.sv

.PHONY: all cosim link test check skew loads crossings clean

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: cosim

cosim: $(COSIM)/sar_cosim.so

# vlnggen names its output after a .v source and finds none among .sv files,
# so it leaves .so and _obj_dir in the folder it runs in, and we rename the
# library. It exits with 0 after a failed compile, so the rename is the check.
# Flags from the caller's environment are dropped to keep the build as shipped.
# --x-initial-edge makes a reset that is low from time zero act before the
# first clock edge, as it would in an event-driven simulator.
$(COSIM)/sar_cosim.so: $(RTL) Makefile
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && env -u MAKEFLAGS -u MFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u OBJCACHE \
	    ngspice vlnggen -- --x-initial-edge --top-module sar_cosim $(abspath $(RTL))
	mv $(COSIM)/.so $@

clean:
	rm -rf build

# main job: the link bench at the typical corner
link: cosim
	signoff sim signoff/marnow.toml link --corner tt

# unit tests of the measurement package
test:
	python3 -m pytest -q tests

# everything CI runs: build, tests, sign-off of every configuration, the trim figures of
# signoff/marnow_conditions.toml (calibrated and best code, swing at codes 0 and 15; the sweep on
# settled taps where sweep_delay is given), its swing at
# the strong end and its swing with repeated bits at half the load, open items
CONDITIONS := build/signoff/marnow_conditions/spec
check: cosim layout test
	set -e; for config in $(CONFIGS); do signoff run $$config; done
	@for run in ss_hot tt_power_up_1 ss_cold_power_up_1 tt_sweep_delay_16 ss_cold_sweep_delay_16 \
	    ff_hot_sweep_delay_16 ff_cold ss_cold_cline_0.5 tt_cline_0.5 ff_hot_cline_0.5; do \
	  echo "trim bench, $$run (signoff/marnow_conditions.toml):"; cat $(CONDITIONS)/trim/$$run/post.log || exit 1; done
	@echo "swing bench, ff_cold (signoff/marnow_conditions.toml):"
	@grep -E '^(cal_code|swing_one_mv|swing_zero_mv) ' $(CONDITIONS)/swing/ff_cold/run.log
	@echo "swing bench, tt, half the load, repeated bits (signoff/marnow_conditions.toml):"
	@grep -E '^(cal_code|swing_(one|zero)_m(ax|in)_mv) ' $(CONDITIONS)/swing/tt_cline_0.5_repeat_1/run.log
	@echo "signoff/pending:"
	@cat signoff/pending

# trim with half and twice the nominal line capacitance, for the end codes' swing; results go in doc/runs
loads: cosim
	signoff sim signoff/marnow.toml trim --corner tt --at cline=0.5,2

# trim at both ends of the stated clock skew between the macros; results go in doc/runs
skew: cosim
	signoff sim signoff/marnow.toml trim --corner tt --at skew_ns=-0.5,0.5

# each block's shortest bench at the corner crossings, outside CI; results go in doc/runs
CROSSINGS := ss_hot ff_low_hot ss_cold_fast_rc
crossings: cosim
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim crossing/marnow_crossing.toml detector --corner $$corner || status=1; \
	  signoff sim crossing/marnow_crossing.toml equalize --corner $$corner --at cline=2 || status=1; \
	  signoff sim crossing/marnow_crossing.toml calcomp --corner $$corner --at cline=2 || status=1; \
	  signoff sim crossing/marnow_crossing.toml rx_offset --corner $$corner || status=1; \
	done; exit $$status

# drawn core cells into build/layout/CELL.gds, from the kit's device generators in Magic
.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl < /dev/null
