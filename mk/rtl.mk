# ------------------------------------------------------------------------------
# rtl.mk  Controller build, testbench, synthesis and power
# ------------------------------------------------------------------------------

CTRL_RTL     := rtl/varlift_ctrl.sv
CTRL_COSIM   := rtl/varlift_cosim.sv
CTRL_TB      := tests/ctrl_tb.sv
CTRL_PROBE   := tests/cases/cosim_probe.sv
CTRL_RTL_OUT := build/rtl
CTRL_SYN_OUT := build/syn
SG13_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
STA      ?= sta
NGSPICE  ?= ngspice
PYTHON   ?= python3

.PHONY: rtl logic-test logic-gates cosim-check synth ctrl-power ctrl-power-test

$(CTRL_RTL_OUT) $(CTRL_SYN_OUT):
	mkdir -p $@

# ==============================================================================
# Co-simulation image
# ==============================================================================

rtl: $(CTRL_RTL_OUT)/varlift_cosim.vvp $(CTRL_RTL_OUT)/cosim_probe.vvp

$(CTRL_RTL_OUT)/varlift_cosim.vvp: $(CTRL_RTL) $(CTRL_COSIM) | $(CTRL_RTL_OUT)
	$(IVERILOG) -g2012 -o $@ $(CTRL_RTL) $(CTRL_COSIM)

$(CTRL_RTL_OUT)/cosim_probe.vvp: $(CTRL_PROBE) | $(CTRL_RTL_OUT)
	$(IVERILOG) -g2012 -o $@ $(CTRL_PROBE)

# Node order of the d_cosim vectors, and the controller seen through them
cosim-check: rtl
	$(NGSPICE) -b tests/cases/cosim_map.sp > $(CTRL_RTL_OUT)/cosim_map.log 2>&1
	$(NGSPICE) -b tests/cases/cosim_ctrl.sp > $(CTRL_RTL_OUT)/cosim_ctrl.log 2>&1
	grep -h -E '^cosim_(map|ctrl)_errors' $(CTRL_RTL_OUT)/cosim_map.log $(CTRL_RTL_OUT)/cosim_ctrl.log
	grep -q '^cosim_map_errors = 0$$' $(CTRL_RTL_OUT)/cosim_map.log
	grep -q '^cosim_ctrl_errors = 0$$' $(CTRL_RTL_OUT)/cosim_ctrl.log

# ==============================================================================
# Testbench
# ==============================================================================

$(CTRL_RTL_OUT)/ctrl_tb.vvp: $(CTRL_RTL) $(CTRL_TB) | $(CTRL_RTL_OUT)
	$(IVERILOG) -g2012 -o $@ $(CTRL_RTL) $(CTRL_TB)

logic-test: $(CTRL_RTL_OUT)/ctrl_tb.vvp
	$(VVP) -n $< > $(CTRL_RTL_OUT)/ctrl_tb.log; status=$$?; cat $(CTRL_RTL_OUT)/ctrl_tb.log; exit $$status

# ==============================================================================
# Synthesis
# ==============================================================================

synth: $(CTRL_SYN_OUT)/varlift_ctrl.v

$(CTRL_SYN_OUT)/varlift_ctrl.v: $(CTRL_RTL) syn/synth.tcl | $(CTRL_SYN_OUT)
	SYN_OUT=$(CTRL_SYN_OUT) TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_SYN_OUT)/synth.log -c syn/synth.tcl
	cat $(CTRL_SYN_OUT)/varlift_ctrl.stat

# Gate-level model from the Liberty functions, with the clock gate written out
# by hand because its statetable does not import.
$(CTRL_SYN_OUT)/varlift_ctrl_sim.v: $(CTRL_SYN_OUT)/varlift_ctrl.v syn/lgcp_model.v
	$(YOSYS) -q -p "read_verilog -lib syn/lgcp_model.v; \
	    read_liberty -ignore_miss_func -ignore_redef $(SG13_LIB); \
	    read_verilog $(CTRL_SYN_OUT)/varlift_ctrl.v; hierarchy -top varlift_ctrl; \
	    write_verilog -noattr $@"

$(CTRL_SYN_OUT)/ctrl_gates.vvp: $(CTRL_SYN_OUT)/varlift_ctrl_sim.v syn/lgcp_model.v $(CTRL_TB)
	$(IVERILOG) -g2012 -o $@ $(CTRL_SYN_OUT)/varlift_ctrl_sim.v syn/lgcp_model.v $(CTRL_TB)

logic-gates: $(CTRL_SYN_OUT)/ctrl_gates.vvp
	$(VVP) -n $< > $(CTRL_SYN_OUT)/ctrl_gates.log; status=$$?; cat $(CTRL_SYN_OUT)/ctrl_gates.log; exit $$status

# ==============================================================================
# Power estimate
# ==============================================================================

ctrl-power: $(CTRL_SYN_OUT)/ctrl_power.inc

# The Liberty copy for OpenSTA is derived in a temporary folder and removed.
$(CTRL_SYN_OUT)/ctrl_power.inc: $(CTRL_SYN_OUT)/ctrl_gates.vvp syn/power.tcl syn/power_liberty.py
	$(VVP) -n $< +power +vcd=$(CTRL_SYN_OUT)/ctrl_harvest.vcd \
	    +window=$(CTRL_SYN_OUT)/ctrl_window.txt > $(CTRL_SYN_OUT)/ctrl_power_tb.log
	tmp=$$(mktemp -d) && \
	$(PYTHON) syn/power_liberty.py $(SG13_LIB) $$tmp/typ.lib && \
	POWER_LIBERTY=$$tmp/typ.lib SYN_OUT=$(CTRL_SYN_OUT) $(STA) -no_init -exit syn/power.tcl \
	    > $(CTRL_SYN_OUT)/ctrl_power.log 2>&1; status=$$?; rm -rf $$tmp; \
	cat $(CTRL_SYN_OUT)/ctrl_power.log; exit $$status

# Filter and energy method against a clock of known energy
ctrl-power-test:
	$(PYTHON) -m unittest tests/test_power_liberty.py
