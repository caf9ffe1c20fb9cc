* Cyclic pulse-shrinking loop
* after "Magnetic-field-to-digital converter using PWM and TDC techniques" (Kuo, Chen and Liu),
* section 2.3
.subckt ovf_tdc_loop VDD VSS PULSE_N TDC_EN CNT LOOP_ACT
* Half B repeats half A gate for gate with the opposite pulse polarity, so every skew common to
* both halves cancels and the shrink per pass is DP's P-weakness alone (doc/notes/tdc-shrink-sign.md).
* ---- half A --------------------------------------------------------------------------------
* entry NAND: FB on the top of the stack. nfet 0.84/0.15 pair (two in series act as one 0.42),
* pfet 0.84/0.15: a fast gate (tens of ps) so its own skew is small; its twin in half B cancels
* what is left. gmid_nfet_01v8_L0.15_tt: 422 uA/um at 1.8 V; gmid_pfet_01v8_L0.15_tt: 124 uA/um.
XENA N1 FB EX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENB EX PULSE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEPA N1 FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEPB N1 PULSE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* enable NAND: N1 on top, TDC_EN below; same sizes as the entry NAND (they pair with half B's)
XGNA N2 N1 GX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNB GX TDC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPA N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPB N2 TDC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* shrink driver DP, P-weak: nfet 0.84/0.15 against pfet 0.75/0.15 (equal-width P is 3.4x weaker
* in the gm/ID tables at |VDS| = 0.6 V; at VDS = VDD/2 the pull-down/pull-up ratio is 3.2 at tt,
* 3.5 at sf 85 C, 2.2 at fs 85 C (the kit's P-strong corner), 2.19 at fs 85 C 1.62 V:
* benches/tdc_drive.sp). Its gate area (0.24 um^2) equals DN's, so N2 and N2B carry the same
* load; making DP twice as large left NAND2's skew unpaired and the shrink fell to 0 at -40 C.
XDPN HA N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPP HA N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* XA: the inverter whose gate is the shrink node HA; nfet 0.42 + pfet 0.84 at L = 0.15 (inv_delay
* tt L=0.15 0.42/0.84: skew 1.3 ps, a balanced unit). A larger XA loads HA more and makes the
* shrink larger (41 ps a pass with an nfet 0.84 / lvt pfet 2.0 XA against 32 ps here)
XXAN A0 HA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAP A0 HA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* delay stages A: nfet 0.42/0.5, pfet_01v8_lvt 1.0/0.5 (gmid L0.5 tt: 196 uA/um N, 80 uA/um P
* lvt: about balanced at 1:2.4; inv_delay tt L=0.5 0.42/0.84: 222 ps at fan-out 1), each output
* loaded by a 5.8 x 5.8 um MIM (67 fF) for about 1.2 ns a stage
XSA0N A1 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA0P A1 A0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA1 A1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA1N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA2 A2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA2N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA3 A3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA3N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3P A4 A3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA4 A4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA4N A5 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA4P A5 A4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA5 A5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA5N A6 A5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA5P A6 A5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA6 A6 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA6N A7 A6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA6P A7 A6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA7 A7 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
* A7 stands for FB's LOOP_ACT tap gate (0.126 um^2, about 1.1 fF) with a 0.75 x 0.75 um MIM
XCA7T A7 VSS sky130_fd_pr__cap_mim_m3_1 w=0.75 l=0.75
* ---- half B: half A's twin ------------------------------------------------------------------
XEBNA N1B A7 EBX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBNB EBX VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBPA N1B A7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBPB N1B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBNA N2B N1B GBX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBNB GBX VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBPA N2B N1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBPB N2B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* DN: balanced driver with DP's gate area: nfet 0.42/0.15, pfet 1.17/0.15 (pull-down/pull-up
* 1.0 at tt at VDS = VDD/2)
XDNN HB N2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNP HB N2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XXBN B0 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBP B0 HB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSB0N B1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB0P B1 B0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB1 B1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB1N B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1P B2 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB2 B2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB2N B3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2P B3 B2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB3 B3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB3N B4 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB3P B4 B3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB4 B4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB4N B5 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB4P B5 B4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB5 B5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB5N B6 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB5P B6 B5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB6 B6 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB6N FB B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB6P FB B6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFB FB VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
* ---- taps ------------------------------------------------------------------------------------
* CNT: two minimum inverters from N2 (a small gate, so the loop node sees ~1 fF), the second
* twice as wide to drive the counter's clock input and the wire
XC1N CN1 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1P CN1 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2N CNT CN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2P CNT CN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* the same first inverter on N2B, so that the two halves stay twins (its output is unused)
XC1BN CN1B N2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1BP CN1B N2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LOOP_ACT = NOT FB, a static level while latched (FB held low)
XA1N LOOP_ACT FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1P LOOP_ACT FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ovf_tdc_loop
