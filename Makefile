# ------------------------------------------------------------------
# Makefile  builds and checks of rodapc
# ------------------------------------------------------------------

IVERILOG   ?= iverilog
VVP        ?= vvp
RTL_TESTS  := reset r7 long_burst step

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
# Whole project
# ------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all plots setup test stimulus transmitter

setup:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
		-r requirements.txt

all: rtl
	python3 -m measure.stimulus --check
	python3 benches/mon_deck.py --check

stimulus:
	python3 -m measure.stimulus

transmitter: setup rtl
	signoff sim signoff/rodapc.toml apc --corner tt

# Figures of the documents, from the folder that make transmitter leaves.
plots:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
		"matplotlib>=3.7"
	python3 doc/plots.py

# Sign-off runs even when a unit test fails, so that one run shows both.
test: all
	@status=0; \
	python3 -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status
