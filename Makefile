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

build/stress/probes.ctl: bench/stress.sp bench/fixture.sp bench/stress_probes.py circuit/channel.sp circuit/share.sp $(CELLS)
	@mkdir -p $(@D)
	python3 bench/stress_probes.py $(CELLS) --deck bench/stress.sp \
	    --output $@ --save-output build/stress/save.ctl

test-measure:
	python3 -m pytest -q tests

test: test-rtl test-measure

# whole channel at the typical corner, figures printed
channel: all
	signoff sim signoff/channel.toml channel --corner tt

check: all test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build/rtl build/stress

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
