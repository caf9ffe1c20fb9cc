* Ramp pair and comparators
.subckt ovf_core VDD VSS DP DN RST VRA VRB IBC IBA IBB CA CB
XR VDD VSS DP DN RAMPA RAMPB RST IBC ovf_ramp
XCA VDD VSS RAMPA VRA CA IBA ovf_comp
XCB VDD VSS RAMPB VRB CB IBB ovf_comp
.ends ovf_core
