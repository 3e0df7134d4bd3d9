# ------------------------------------------------------------------
# Makefile  builds and checks of rodapc
# ------------------------------------------------------------------

IVERILOG   ?= iverilog
VVP        ?= vvp
RTL_TESTS  := reset r7 long_burst step frozen eol fast

.PHONY: rtl test-rtl

# ------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------

rtl: build/rtl/apc_ctrl.vvp

build/rtl/apc_ctrl.vvp: rtl/apc_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

build/rtl/apc_ctrl_%_tb.vvp: tests/rtl/apc_ctrl_%_tb.sv tests/rtl/apc_ctrl_harness.svh rtl/apc_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -I tests/rtl -o $@ rtl/apc_ctrl.sv $<

test-rtl: $(RTL_TESTS:%=build/rtl/apc_ctrl_%_tb.vvp)
	@status=0; \
	for test in $(RTL_TESTS); do \
		echo "apc_ctrl_$${test}_tb"; \
		$(VVP) -n build/rtl/apc_ctrl_$${test}_tb.vvp || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# Drawn output core
# ------------------------------------------------------------------

PYTHON     ?= python3

.PHONY: layout layout-plot

layout: build/extracted/ld_core.merged.spice

build/layout/ld_core.gds: layout/ld_core.py
	mkdir -p $(@D)
	$(PYTHON) layout/ld_core.py $@

# Magic's extraction is finger by finger. The benches simulate one
# device for each set of parallel fingers, which runs several times faster.
build/extracted/ld_core.merged.spice: build/layout/ld_core.gds spice/ld_core.sp layout/extract.toml layout/merge.py
	signoff extract layout/extract.toml ld_core --to build/extracted/magic
	$(PYTHON) layout/merge.py build/extracted/magic/ld_core.spice $@

layout-plot: build/layout/ld_core.gds
	$(PYTHON) layout/plot.py build/layout/ld_core.gds doc/ld_core_layout.png

# ------------------------------------------------------------------
# Whole project
# ------------------------------------------------------------------

CONFIGS := signoff/rodapc.toml signoff/ld_core.toml
PIP     := python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: all plots setup test stimulus transmitter

setup:
	$(PIP) -r requirements.txt

all: rtl layout
	python3 -m measure.stimulus --check
	python3 -m measure.burst --check
	python3 benches/mon_deck.py --check

stimulus:
	python3 -m measure.stimulus

transmitter: setup rtl layout
	signoff sim signoff/rodapc.toml apc --corner tt

# Figures of the documents, from the folders that make test, make
# spread-record and make dac-record leave.
plots:
	$(PIP) "matplotlib>=3.7"
	python3 doc/plots.py

# Sign-off runs even when a unit test fails, so that one run shows both.
# The unit tests and the drawn core's configuration run beside the
# transmitter's, whose closed-loop runs are the longest, and their logs
# are printed after it.
test: setup all
	@status=0; \
	python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/ld_core.toml -j 2 > build/ld_core.signoff.log 2>&1 & core=$$!; \
	signoff run signoff/rodapc.toml || status=1; \
	wait $$tests || status=1; \
	wait $$core || status=1; \
	cat build/pytest.log; \
	cat build/ld_core.signoff.log; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------

CROSSINGS := slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives

.PHONY: crossings stopped-clock apc-mon-open apc-ibias-absent apc-fast apc-240 spread-record \
        dac-record noise-record pattern-record

# Each block's shortest bench at the four crossings of the ranges. The
# thr bench runs only with samples, so two are drawn where a row has samples.
crossings: rtl layout
	signoff sim benches/crossings.toml eye burst mon mon240 latch thr stability reach --corner $(CROSSINGS) \
		--samples 2 --out build/signoff/crossings
	signoff sim benches/core_crossings.toml core --corner $(CROSSINGS) \
		--out build/signoff/core_crossings

stopped-clock:
	signoff sim benches/records.toml stopped_clock --corner tt,ss_cold,ff_hot

# DAC transfer from operating points at every code, for the datasheet.
dac-record: layout
	signoff sim benches/records.toml dac --corner tt,ss_cold,ff_hot -j 3 \
		--out build/signoff/dac_record

# Spread at the ends of the reference span, for the datasheet.
spread-record:
	signoff sim signoff/rodapc.toml thr --corner tt --samples 30 --at iref=60u,240u -j 2 \
		--out build/signoff/spread_record

# Light and VX at the ends of an isolated one and a run of seven at
# 240 uA, which separates the output stage's own pattern from the
# monitor's settling.
pattern-record: layout
	signoff sim benches/records.toml pattern --corner tt,ss_cold,ff_hot \
		--out build/signoff/pattern_record

# Input-referred noise of the monitor path at the ends and middle of
# the reference span, for the datasheet.
noise-record:
	signoff sim benches/records.toml noise --corner tt --at iref=60u,120u,240u \
		--out build/signoff/noise_record

# Closed-loop runs with an input fault. signoff sim exits 1 because the
# apc rows get no figure, so the bench's own output is checked instead.
apc-mon-open: rtl layout
	-APC_INPUT_FAULT=mon_open signoff sim signoff/rodapc.toml apc --corner tt \
		--out build/signoff/apc_mon_open
	test $$(grep -cE '^(final_code|sat_hi|sat_lo) = [0-9]+$$' \
		build/signoff/apc_mon_open/spec/apc/tt/command.log) -eq 3

apc-ibias-absent: rtl layout
	-APC_INPUT_FAULT=ibias_absent signoff sim signoff/rodapc.toml apc --corner tt \
		--out build/signoff/apc_ibias_absent
	test $$(grep -cE '^(final_code|sat_hi|sat_lo) = [0-9]+$$' \
		build/signoff/apc_ibias_absent/spec/apc/tt/command.log) -eq 3

# Closed loop at tt with FAST high from a load of code 0: the search in a
# first burst of 1,024 bits, then two bursts of the loop. signoff sim exits
# 1 here too, so the bench's own figures are checked.
apc-fast: rtl layout
	-APC_FAST_START=1 signoff sim signoff/rodapc.toml apc --corner tt \
		--out build/signoff/apc_fast
	test $$(grep -cE '^(search_steps|search_code|final_code|eol) = [0-9]+$$' \
		build/signoff/apc_fast/spec/apc/tt/command.log) -eq 4

# Closed loop at 240 uA with PRE 9 at the two crossings with the least
# reach of full scale. The code must settle below 127 with SAT_HI and EOL
# low at the end of each run.
apc-240: rtl layout
	APC_REFERENCE_UA=240 signoff sim benches/crossings.toml apc \
		--corner fast_hot_low,slow_fast_passives --samples 0 -j 2 --out build/signoff/apc_240
	for corner in fast_hot_low slow_fast_passives; do \
		test $$(grep -cE '^(sat_hi|eol) = 0$$' build/signoff/apc_240/spec/apc/$$corner/command.log) -eq 2 \
			|| exit 1; \
	done

include model/model.mk flow/flow.mk
