* ovf_tdc_count: the first three stages of the pass counter, as three static T flip-flops with
* asynchronous clear, in transistors (ripple: Q0 toggles on each falling edge of CK, Q1 on each
* falling edge of Q0, Q2 on each falling edge of Q1; CNT_CLK = Q2 for the upper counter).
*
* Ports: VDD VSS CK CLR Q0 Q1 Q2
*   CK  : CNT from the loop (rests high, one low pulse a pass)
*   CLR : high clears Q0-Q2 to 0 (asynchronous; CK may be at rest or running)
*
* Each stage is a transmission-gate master-slave flip-flop triggered on the falling clock edge,
* with D taken from the slave's feedback inverter (= NOT Q, two gate delays after the slave node,
* so that the master has closed before D moves), a NAND and a NOR in place of the two storage
* inverters for the clear: 22 transistors a stage, 68 with the shared CLR inverter. All devices are minimum L = 0.15 um; a stage
* toggles in about 0.1 ns (gmid_nfet_01v8_L0.15_tt: 422 uA/um), so it follows the fastest pass
* rate (one pass in 11 ns at ff_hot) with two orders of margin, and takes a low pulse of 60 ps.
*
* Clear: MB = NAND(M, CLRB) -> 1 and Q = NOR(S, CLR) -> 0. With the clock low (slave open) S
* takes MB = 1 and the master's feedback holds M = 0; with the clock high (master open) the
* slave's feedback holds S = NOT Q = 1 and M takes D = 1. Either way Q = 0 and S = 1 when CLR
* falls, and the next falling clock edge makes Q = 1 (Q1 and Q2 are cleared with their clock,
* Q0 and Q1, low; Q0 with CNT at rest, high).
.subckt ovf_tdc_count VDD VSS CK CLR Q0 Q1 Q2
* CLRB for the three stages' master NANDs (minimum inverter)
XCLN CLRB CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLP CLRB CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X0 VDD VSS CK CLR CLRB Q0 ovf_tdc_tff
X1 VDD VSS Q0 CLR CLRB Q1 ovf_tdc_tff
X2 VDD VSS Q1 CLR CLRB Q2 ovf_tdc_tff
.ends ovf_tdc_count

* one T flip-flop, toggling on the falling edge of C
.subckt ovf_tdc_tff VDD VSS C CLR CLRB Q
* local clock inverter: CB = NOT C (nfet 0.42, pfet 0.84: inv_delay tt L=0.15 skew 1.3 ps)
XCIN CB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCIP CB C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master input gate, open while C is high: D -> M
XTMN M C D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMP M CB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MB = NAND(M, CLRB): series pull-down 0.84 each, pull-ups 0.84 each
XMNA MB M MNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB MNX CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB MB CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master feedback: MF = NOT MB, written back to M while C is low (weak: minimum devices)
XMFN MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMFN M CB MF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMFP M C MF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave input gate, open while C is low: MB -> S
XTSN S CB MB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSP S C MB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q = NOR(S, CLR); Q also clocks the next stage and drives a kit buffer: 0.84 pull-downs,
* 1.68 series pull-ups
XSNA Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNB Q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPA SPX CLR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSPB Q S SPX VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* slave feedback: D = NOT Q (= S while settled), written back to S while C is high, and taken as
* the master's data (toggle)
XSFN D Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFP D Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSFN S C D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSFP S CB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ovf_tdc_tff
