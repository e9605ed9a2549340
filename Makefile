RTL := rtl/phase_gen.sv rtl/phase_gen_cosim.sv
RTL_TESTS := tb_tokens tb_reset tb_interleave
RTL_RUNS := $(RTL_TESTS) cosim_smoke

.PHONY: all rtl stress-probes test test-rtl test-measure channel check clean

CELLS := circuit/core.sp circuit/sampler.sp circuit/bootstrap.sp circuit/driver.sp circuit/wells.sp
CONFIGS := $(wildcard signoff/*.toml)

all: rtl stress-probes layout

# the ngspice decks load this path
rtl: build/rtl/phase_gen_cosim.vvp

build/rtl/phase_gen_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

build/rtl/tb_%.vvp: tests/rtl/tb_%.sv rtl/phase_gen.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/phase_gen.sv $<

# A run passes only on its own PASS line with no failure, error or d_cosim
# mismatch in its log, so a crash or a timeout is a miss as well.
test-rtl: rtl $(RTL_TESTS:%=build/rtl/%.vvp)
	@for test in $(RTL_TESTS); do \
	    timeout 300 vvp -n build/rtl/$$test.vvp > build/rtl/$$test.log 2>&1 \
	        || echo "FAIL $$test: vvp exit status $$?" >> build/rtl/$$test.log; \
	done
	@timeout 300 ngspice -b tests/rtl/cosim_smoke.sp > build/rtl/cosim_smoke.log 2>&1 \
	    || echo "FAIL cosim_smoke: ngspice exit status $$?" >> build/rtl/cosim_smoke.log
	@misses=; \
	for run in $(RTL_RUNS); do \
	    grep -h -e "^PASS" -e "^FAIL" -e mismatched build/rtl/$$run.log; \
	    grep -q "^PASS $$run:" build/rtl/$$run.log \
	        && ! grep -qi -e fail -e error -e fatal -e mismatched build/rtl/$$run.log \
	        || misses="$$misses $$run"; \
	done; \
	if [ -n "$$misses" ]; then echo "test-rtl misses:$$misses"; exit 1; fi; \
	echo "test-rtl passed: $(RTL_RUNS)"

# terminal probes of every transistor in the stress deck, generated from the netlists
stress-probes: build/stress/probes.ctl

build/stress/probes.ctl: bench/stress.sp bench/fixture.sp bench/stress_probes.py circuit/channel.sp circuit/share.sp circuit/taps.sp $(CELLS)
	@mkdir -p $(@D)
	python3 bench/stress_probes.py $(CELLS) --deck bench/stress.sp \
	    --output $@ --save-output build/stress/save.ctl

test-measure:
	python3 -m pytest -q tests

test: test-rtl test-measure

# whole channel at the typical corner, figures printed
channel: all
	signoff sim signoff/channel.toml channel --corner tt

# The configurations run side by side; each log is printed when its run ends. signoff runs a
# configuration's rows in the specification's order, so the ten response runs take ten slots
# first, and it gives each planted fault the configuration's slots divided by the number of
# faults once every bench has ended. The channel takes six slots more than the machine has
# cores, so that four lanes beside the response runs carry the noise, model, power and all
# three channel runs (in run T, with three lanes, the ff_hot channel run waited 67 minutes for
# a response slot and set the end), and each of its five faults gets two. The drawn core,
# whose runs are short, takes one. Each whole-channel ngspice run holds 1.2 to 1.9 GB, so
# about fifteen runs at once is what 23 GB carries
NPROC := $(shell nproc)
JOBS_channel := $(shell expr $(NPROC) + 6)
JOBS_core := 1

check: all test
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    case $$name in channel) jobs=$(JOBS_channel) ;; core) jobs=$(JOBS_core) ;; *) jobs=$(NPROC) ;; esac; \
	    { signoff run $$config -j $$jobs > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    cat build/check/$$name.log; \
	    test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || { echo "check: $$config failed"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build/rtl build/stress build/flow

# benches outside CI, from a configuration kept out of signoff/
EXTRA := bench/extra.toml
TAP_CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ss_hot,ff_cold,ff_hot_low_vdd,ss_cold_rescap_low,ff_hot_rescap_high

.PHONY: tap-breakdown crossings

# HD2 and HD3 of every tap's own 16-frame record, three runs at once
tap-breakdown: rtl
	@status=0; \
	signoff sim $(EXTRA) taps --corner $(TAP_CORNERS) -j 3 || status=$$?; \
	for corner in $$(echo $(TAP_CORNERS) | tr , ' '); do \
	    table=build/signoff/extra.sim.taps/spec/taps/$$corner/post.log; \
	    echo "taps at $$corner"; \
	    cat $$table || status=1; \
	done; \
	exit $$status

# core SFDR and bootstrap drive at the crossings, one line per bench and corner
crossings:
	signoff sim $(EXTRA) core boost --corner $(CROSSINGS) -j 3

# the core's layout from Magic's device generators; always redrawn, as it takes a second
.PHONY: layout layout-png
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null

layout-png: layout
	klayout -zz -r layout/core_png.py

# the phase generator's routed flow, its cells for the power bench and its phase delays
.PHONY: flow phase-cells phase-delays

flow:
	flow/run.sh build/flow

phase-cells: flow
	python3 flow/cells.py --routed build/flow/results/sky130hd/phase_gen/base/6_final.v \
	    --output bench/phase_gen_cells.sp --command "make phase-cells"

phase-delays:
	python3 flow/flow.py --work build/flow --delays build/flow/phase_delays.inc
	{ echo "* generated by 'make phase-delays' from the routed phase generator, do not edit"; \
	    cat build/flow/phase_delays.inc; } > bench/phase_delays.inc

# terminal stress of every transistor in the power bench at ff_hot, on the routed generator with
# its wiring lumped per net and at the tolerances at which the integrator converges; it runs for
# hours outside CI and writes under build/ only, as the extracted netlist is never committed.
# signoff also judges the power row at ff_hot and stops make on a miss there, after the run has
# written every stress line; generator-stress-report then reads them
ROUTED := build/flow/results/sky130hd/phase_gen/base
GENERATOR_STRESS ?= build/generator_stress
.PHONY: generator-stress generator-stress-report

$(ROUTED)/6_final.spef:
	flow/run.sh build/flow

generator-stress: $(ROUTED)/6_final.spef
	@mkdir -p $(GENERATOR_STRESS)
	python3 flow/cells.py --routed $(ROUTED)/6_final.v --spef $(ROUTED)/6_final.spef \
	    --output $(GENERATOR_STRESS)/phase_gen_wired.sp --command "make generator-stress"
	python3 flow/generator_stress.py compose --work $(GENERATOR_STRESS) \
	    --netlist $(GENERATOR_STRESS)/phase_gen_wired.sp
	python3 bench/stress_probes.py circuit/core.sp --deck $(GENERATOR_STRESS)/power.sp \
	    --output $(GENERATOR_STRESS)/probes.ctl --save-output $(GENERATOR_STRESS)/save.ctl
	signoff sim $(GENERATOR_STRESS)/channel.toml power --corner ff_hot --out $(GENERATOR_STRESS)/run
	$(MAKE) generator-stress-report

generator-stress-report:
	python3 flow/generator_stress.py report $(GENERATOR_STRESS)/run/spec/power/ff_hot/run.log \
	    --probes $(GENERATOR_STRESS)/probes.ctl

# model records outside CI: SFDR against amplitude and a long spectrum, from the tt fit
.PHONY: model-sweep
model-sweep: all
	@mkdir -p build/model
	signoff sim signoff/channel.toml model --corner tt --out build/model/fit
	python3 model/model_sweep.py build/model/fit/spec/model/tt/model_params.txt \
	    --count 500 --spectrum build/model/spectrum_tt.csv | tee build/model/sweep_tt.txt

# datasheet curves from the last signoff run of the channel and the model sweep; RUN names
# that run on every plot
RUN ?= the last signoff run
SPEC ?= build/signoff/channel/spec
SWEEP_RUN ?= make model-sweep
.PHONY: plots
plots:
	@test -x build/venv-plots/bin/python3 || { /usr/bin/python3 -m venv build/venv-plots && \
	    build/venv-plots/bin/pip install -q -r doc/requirements.txt; }
	build/venv-plots/bin/python3 doc/plots.py --run $(SPEC) --label "$(RUN)" \
	    --sweep build/model/sweep_tt.txt --sweep-label "$(SWEEP_RUN)"
