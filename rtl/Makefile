# Controller RTL: the compiled Icarus image that ngspice's d_cosim loads, the RTL self-check and
# a cell count. Run from anywhere: make -C rtl [vvp|tb|stat|clean]. Outputs go to build/rtl/.
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT   := $(ROOT)/build/rtl
SRC   := $(ROOT)/rtl/ovf_ctrl.sv
TB    := $(ROOT)/tb/ovf_ctrl_tb.sv
IVER  := iverilog -g2012 -Wall
LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all vvp tb stat clean
all: vvp

# d_cosim image: ovf_ctrl must be the only top module (its ports are the bridge's vectors)
vvp: $(OUT)/ovf_ctrl.vvp
$(OUT)/ovf_ctrl.vvp: $(SRC)
	@mkdir -p $(OUT)
	$(IVER) -s ovf_ctrl -o $@ $(SRC)

# RTL self-check: prints failures = N and unknown_outputs = N
tb: $(OUT)/ovf_ctrl_tb.vvp
	cd $(OUT) && vvp -n ovf_ctrl_tb.vvp | tee ovf_ctrl_tb.log
$(OUT)/ovf_ctrl_tb.vvp: $(SRC) $(TB)
	@mkdir -p $(OUT)
	$(IVER) -s ovf_ctrl_tb -o $@ $(SRC) $(TB)

# cell count on sky130_fd_sc_hd (budget: 300 cells)
stat: $(SRC)
	@mkdir -p $(OUT)
	yosys -q -l $(OUT)/stat.log -p "read_verilog -sv $(SRC); synth -top ovf_ctrl; \
	  dfflibmap -liberty $(LIB); abc -liberty $(LIB); opt_clean; stat -liberty $(LIB)"
	@grep -E "^ +[0-9]+ +[0-9.E+]+ +cells" $(OUT)/stat.log

clean:
	rm -f $(OUT)/ovf_ctrl.vvp $(OUT)/ovf_ctrl_tb.vvp $(OUT)/ovf_ctrl_tb.log $(OUT)/stat.log
