* The cells of bench conv10
* ovf_core, extracted by Magic
.subckt ovf_core VDD VSS DP DN RST VRA VRB IBC IBA IBB CA CB
.ends
* ovf_amp
.subckt ovf_amp VDD VSS INP INN OUTP OUTN VRC RANGE IB EN
.ends
