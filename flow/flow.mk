# ------------------------------------------------------------------
# flow.mk  controller testbench slips and routed co-simulation
# ------------------------------------------------------------------

.PHONY: ctrl-slips routed-cosim

# ------------------------------------------------------------------
# Slips of the controller testbench
# ------------------------------------------------------------------

CTRL_SLIPS      := $(basename $(notdir $(wildcard tests/cases/ctrl_slips/*.patch)))
CTRL_SLIP_FILES := rtl/apc_ctrl.sv model/rodapc_model.sv model/typical.params \
                   benches/ctrl.sh benches/ctrl_tb.sv benches/ctrl_reset_tb.sv

# Each slip runs the testbench on a patched copy, and every check named
# on its "Caught by" line must print a failure.
build/ctrl_slips/%/caught: tests/cases/ctrl_slips/%.patch $(CTRL_SLIP_FILES)
	rm -rf $(@D)
	mkdir -p $(@D)/run
	tar cf - $(CTRL_SLIP_FILES) | tar xf - -C $(@D)
	patch -d $(@D) -p1 --quiet < $<
	cd $(@D) && SIGNOFF_DIR=run bash benches/ctrl.sh > run/output.txt 2>&1 || true
	@checks="$$(sed -n 's/^Caught by: //p' $<)"; \
	if [ -z "$$checks" ]; then echo "$*: no Caught by line"; exit 1; fi; \
	for check in $$checks; do \
		line="$$(grep "^check $$check: " $(@D)/run/output.txt || true)"; \
		case "$$line" in \
			*": fail "*) echo "$* caught by $$line" ;; \
			*) echo "$* NOT caught by $$check: $${line:-no result}"; exit 1 ;; \
		esac; \
	done
	touch $@

# Every listed check must be named by some slip.
ctrl-slips: $(CTRL_SLIPS:%=build/ctrl_slips/%/caught)
	@listed="$$(sed -n '/^checks=(/,/^)/p' benches/ctrl.sh | tr -d '()' | sed 's/checks=//')"; \
	named="$$(sed -n 's/^Caught by: //p' tests/cases/ctrl_slips/*.patch)"; \
	status=0; \
	for check in $$listed; do \
		case " $$(echo $$named) " in \
			*" $$check "*) ;; \
			*) echo "no slip for check $$check"; status=1 ;; \
		esac; \
	done; \
	exit $$status
	@echo "every check caught its slip"

# ------------------------------------------------------------------
# Closed loop with the routed controller
# ------------------------------------------------------------------

ROUTED_FOLDER ?= build/routed
ROUTED_NETLIST = $(ROUTED_FOLDER)/flow/results/sky130hd/apc_ctrl/base/6_final.v
CELL_MODELS    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ROUTED_SOURCES = $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(ROUTED_NETLIST)
ROUTED_FLAGS   = -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.3

# The stock flow does not see a change of its settings, so every run
# starts from an empty folder.
$(ROUTED_NETLIST): rtl/apc_ctrl.sv flow/run.sh flow/config.mk $(wildcard flow/*.sdc flow/*.tcl)
	rm -rf $(ROUTED_FOLDER)/flow
	SIGNOFF_DIR=$(ROUTED_FOLDER)/flow bash flow/run.sh

# The cells' functional views, with a clock-to-output of 300 ps on every
# flop so that the clock tree's zero-delay buffers cannot race the data.
# The wrapper restores the RTL's port order, which d_cosim follows.
$(ROUTED_FOLDER)/apc_ctrl_routed.vvp: $(ROUTED_NETLIST) flow/routed_wrapper.v
	iverilog $(ROUTED_FLAGS) -s apc_ctrl_routed -o $@ $(ROUTED_SOURCES) flow/routed_wrapper.v

# The same testbench as the ctrl bench, on the routed netlist
$(ROUTED_FOLDER)/ctrl/ctrl.log: $(ROUTED_NETLIST) benches/ctrl_tb.sv model/rodapc_model.sv
	mkdir -p $(@D)
	iverilog $(ROUTED_FLAGS) -s ctrl_tb -o $(@D)/ctrl.vvp $(ROUTED_SOURCES) \
	    model/rodapc_model.sv benches/ctrl_tb.sv
	vvp -n $(@D)/ctrl.vvp +params=model/typical.params > $@.part
	grep -q '^checks done, 0 failed$$' $@.part
	mv $@.part $@

routed-cosim: $(ROUTED_FOLDER)/apc_ctrl_routed.vvp $(ROUTED_FOLDER)/ctrl/ctrl.log
	APC_CONTROLLER=$(abspath $<) signoff sim signoff/rodapc.toml apc --corner tt \
	    --out $(ROUTED_FOLDER)/apc > $(ROUTED_FOLDER)/apc.txt 2>&1 \
	    || { cat $(ROUTED_FOLDER)/apc.txt; exit 1; }
	cat $(ROUTED_FOLDER)/apc.txt
