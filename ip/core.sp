* ovf_core: the ramp pair and both comparators, the block that is drawn.
*
* Ports: VDD VSS DP DN RST VRA VRB IBC IBA IBB CA CB
*   VRA, VRB: each comparator's own VREF branch; CA, CB: comparator outputs (rise on crossing)
.subckt ovf_core VDD VSS DP DN RST VRA VRB IBC IBA IBB CA CB
XR VDD VSS DP DN RAMPA RAMPB RST IBC ovf_ramp
XCA VDD VSS RAMPA VRA CA IBA ovf_comp
XCB VDD VSS RAMPB VRB CB IBB ovf_comp
.ends ovf_core
