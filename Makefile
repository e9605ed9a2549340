RTL := rtl/phase_gen.sv rtl/phase_gen_cosim.sv
RTL_TESTS := tb_tokens tb_reset tb_interleave
RTL_RUNS := $(RTL_TESTS) cosim_smoke

.PHONY: all rtl stress-probes test test-rtl test-measure channel check clean

CELLS := circuit/core.sp circuit/sampler.sp circuit/bootstrap.sp circuit/driver.sp circuit/wells.sp
CONFIGS := $(wildcard signoff/*.toml)

all: rtl stress-probes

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
