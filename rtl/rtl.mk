# ============================================================================
# rtl.mk   logic builds for d_cosim and for sky130_fd_sc_hd
# ============================================================================

PDK_ROOT  ?= /opt/pdk
IVERILOG  ?= iverilog
YOSYS     ?= yosys
PYTHON    ?= python3

LOGIC_BUILD := build/logic
RTL_SRC     := rtl/therm_dec.sv rtl/sar_seq.sv rtl/sar_logic.sv
HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# The cells that the stock flow's sky130hd platform does not use either.
HD_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

.PHONY: logic logic-cosim logic-hd

logic: logic-cosim logic-hd

logic-cosim: $(LOGIC_BUILD)/sar_logic_timed.vvp

logic-hd: $(LOGIC_BUILD)/sar_logic_hd.spice

# ---- d_cosim ---------------------------------------------------------------
# The bench timing wrapper with the testmode bench's tester inside. d_cosim
# runs the first top-level module of the file: name it with -s.
COSIM_SRC := benches/logic/sar_logic_timed.sv benches/logic/vin_search.sv

$(LOGIC_BUILD)/sar_logic_timed.vvp: $(COSIM_SRC) $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_logic_timed -o $@ $^

# Yosys: flatten, map flip-flops and logic to the tt Liberty, tie cells for
# constants, buffers where two ports would share a net; the JSON netlist then
# becomes SPICE in the kit's port order (rtl/hd_spice.py).
$(LOGIC_BUILD)/sar_logic_hd.json: $(RTL_SRC)
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/sar_logic_hd.log -p "\
	  read_slang $(RTL_SRC) --top sar_logic; \
	  synth -top sar_logic -flatten; \
	  dfflibmap $(HD_DONT_USE) -liberty $(HD_LIB); \
	  abc $(HD_DONT_USE) -liberty $(HD_LIB); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  opt_clean -purge; \
	  tee -q -o $(LOGIC_BUILD)/sar_logic_hd.stat stat -liberty $(HD_LIB); \
	  write_json $@"

# sar_logic's ports in their declaration order (rtl/sar_logic.sv): the
# subcircuit's port order after VDD VSS, which Yosys's JSON does not keep.
SAR_LOGIC_PORTS := CLK RST_N TEST_EN FCODE CMP DOUT DONE CMP_OUT SMP_TOP SMP UP DN TAP TSEL LCLK

$(LOGIC_BUILD)/sar_logic_hd.spice: $(LOGIC_BUILD)/sar_logic_hd.json rtl/hd_spice.py rtl/rtl.mk
	$(PYTHON) rtl/hd_spice.py $< $(HD_SPICE) sar_logic sar_logic_hd $@ "$(SAR_LOGIC_PORTS)"
