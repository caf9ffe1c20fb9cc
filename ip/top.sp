* Oveflux top level
.subckt ovf_top VDD VSS INP INN VREF CLK EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 VALID
XAN VDD VSS INP INN VREF EN_A RANGE_A RAMP_RST TDC_EN CNT_CLR Q0 Q1 Q2 SIGN LOOP_ACT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ovf_analog
XCT VDD VSS CLK EN RANGE Q0 Q1 Q2 SIGN LOOP_ACT EN_A RANGE_A RAMP_RST TDC_EN CNT_CLR
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 VALID ovf_ctrl_x
.ends ovf_top
