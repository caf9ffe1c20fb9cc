* Analog blocks and VREF branches
.subckt ovf_analog VDD VSS INP INN VREF EN_A RANGE_A RAMP_RST TDC_EN CNT_CLR Q0 Q1 Q2 SIGN LOOP_ACT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* VREF decoupling, 2 pF
XCVR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* VREF branches, 20 kOhm and 4 pF
* one a comparator and one for the CMFB, so a comparator's kick stays on its own branch
XRVA VREF VRA VSS sky130_fd_pr__res_high_po_0p35 l=20
XCVA VRA VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=45
XRVB VREF VRB VSS sky130_fd_pr__res_high_po_0p35 l=20
XCVB VRB VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=45
XRVC VREF VRC VSS sky130_fd_pr__res_high_po_0p35 l=20
XCVC VRC VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=45

* block instances
XB VDD VSS EN_A VREF IB_AMP IB_CMPA IB_CMPB IB_CAS IR_GM IR_TDC IR_LOOP RX RX ovf_bias
XA VDD VSS INP INN AOP AON VRC RANGE_A IB_AMP EN_A ovf_amp
XG VDD VSS AOP AON DP DN IR_GM ovf_gm
* ramp cascode bias from the VREF/R copy, to track the transconductor's tail
XC VDD VSS DP DN RAMP_RST VRA VRB IR_TDC IB_CMPA IB_CMPB CA CB ovf_core
XP VDD VSS CA CB PULSE_N SIGN ovf_pulse
XL VDD VSS PULSE_N TDC_EN CNT LOOP_ACT IR_LOOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ovf_tdc_loop
XN VDD VSS CNT CNT_CLR Q0 Q1 Q2 ovf_tdc_count
* IB_CAS is unused here. A diode keeps its copy in saturation.
XDT IB_CAS IB_CAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates, 0.1 fF/um
CWAO AOP VSS 20f
CWAN AON VSS 20f
CWDP DP VSS 20f
CWDN DN VSS 20f
CWCA CA VSS 10f
CWCB CB VSS 10f
CWPN PULSE_N VSS 10f
CWCN CNT VSS 5f
.ends ovf_analog
