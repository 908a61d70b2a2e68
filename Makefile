PYTHON ?= python3
CONFIG := signoff/preamp.toml
CONFIGS = signoff/preamp.toml $(SIDE_CONFIGS)
SIDE_CONFIGS = signoff/crossed.toml $(LAYOUTS:%=signoff/%.toml)
SPEC_BENCHES := thd100 thd1k_g0 thd1k_g15p6 noise gain hp bandwidth power function stability startup

PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
LAYOUTS := ota cmfb prtrack pr_baseline
JOBS ?= 2
RUN ?=

.PHONY: all setup layout latchup extracted pictures typ curves wait guess rtl-bench flow datasheet test check clean

all: typ

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice 45 is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@test -x "$(PYTHON_EXE)" || { echo "KLayout's Python is not at $(PYTHON_EXE) (set PYTHON_EXE)"; exit 1; }
	@for tool in iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold the stock OpenROAD flow"; exit 1; }
	@mkdir -p build && touch $@

# The kit's PCells write modules into TMPDIR, so each script gets a folder of its own.
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/layout/tmp-$*
	cd layout && TMPDIR=../build/layout/tmp-$* $(PYTHON_EXE) $*.py ../$@

# LU.b on every part of each device, which the kit's deck judges on whole shapes only
latchup: layout
	$(PYTHON_EXE) layout/latchup.py $(LAYOUTS:%=build/layout/%.gds)

# Parallel fingers are joined after extraction, so each drawn device is one instance again.
extracted: $(LAYOUTS:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds circuits/%.spice layout/fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/fingers.py build/extracted/$*.spice $@

pictures: layout
	$(PYTHON_EXE) doc/layout_pictures.py $(LAYOUTS)

# Typical corner, every bench of the specification, mismatch samples left out
typ: setup extracted
	signoff sim $(CONFIG) $(SPEC_BENCHES) --corner typ --samples 0

# THD against output level for the datasheet. Its configuration stays out of signoff/, so CI
# never runs it, and its folder stays out of build/signoff/.
curves: setup extracted
	signoff sim benches/curves.toml thd100_levels thd1k_levels --corner typ --samples 0 -j $(JOBS) --out build/curves
	$(PYTHON) doc/thd_levels.py build/curves/spec/values.csv doc/thd_levels.csv \
		"signoff sim benches/curves.toml at commit $$(git describe --always --dirty)"

# Nodeset guesses of the high-pass deck, from its circuit's operating point at typ. Write them
# again after any change to a block, because hp falls back to gmin stepping where they are stale.
guess: setup extracted
	signoff sim benches/guess.toml hp_op --corner typ --samples 0 --out build/guess
	$(PYTHON) benches/nodeset.py build/guess/spec/hp_op/typ/hp_op.raw benches/hp_guess.inc

# Gain sequencer testbenches in Icarus
rtl-bench:
	sh tb/run_bench.sh build/rtl-bench

# Gain sequencer through the stock flow, with slack at both corners and the routing DRC count
flow:
	sh flow/run.sh

# Wait after a code change in direct mode, at slow_hot, nominal and with mismatch samples.
# Its configuration stays out of signoff/, so CI never runs it.
wait: setup extracted
	signoff sim benches/direct.toml direct_wait --corner slow_hot -j $(JOBS) --out build/wait

# Tables and plots from the last signoff run of every configuration. RUN names that run in print.
datasheet: setup
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="signoff run at commit abc1234"'; exit 1; }
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --records build/signoff/preamp --model build/signoff/preamp \
		$(CONFIGS:signoff/%.toml=build/signoff/%/spec/values.csv)

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and any that fails fails the target. The smaller ones run one
# after another beside the whole circuit's, on two cores, because its long benches and its
# faults leave cores idle. Each writes a log of its own, printed in order at the end.
check: test latchup extracted
	@mkdir -p build/check; status=0; \
	signoff run signoff/preamp.toml > build/check/preamp.log 2>&1 & whole=$$!; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config -j 2 > build/check/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$whole || status=1; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
