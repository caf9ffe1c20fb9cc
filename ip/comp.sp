* Ramp comparator
.subckt ovf_comp VDD VSS INP INM OUT IB
* ---- bias diode
* 32 um^2, so its Vth error stays near 1 % of current (6 ps)
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- preamplifier
* tail, 2.6 units
XNT1 TS IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20.8 l=4 ad=6.032 as=6.032 pd=42.18 ps=42.18
* input pair
* 12 um^2 for sigma(dVth) 2.2 mV
* Note that the pair's gate adds 0.12 pF to the ramp node: the ramp capacitors are sized with it.
XM1 D1 INP TS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 D2 INM TS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascodes
* minimum L keeps the pair's Miller capacitance off the loads
XMC1 X1 VCN D1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 X2 VCN D2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bleeds, 0.3 uA
XNBL1 D1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.48 l=4 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
XNBL2 D2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.48 l=4 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
* loads, 51 kOhm for a gain of 6
XR1 VDD X1 VSS sky130_fd_pr__res_high_po_0p35 l=55
XR2 VDD X2 VSS sky130_fd_pr__res_high_po_0p35 l=55

* ---- cascode gate bias
* VCN from NMOS diodes, so it tracks the pair's VGS
XNX PX IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPX PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY VCN PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY1 VCN VCN VY VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNY2 VY VY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- five-transistor OTA
* small devices keep O and YA near 5 fF
XNT2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18
XMA YA X1 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB O X2 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA YA YA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB O YA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- common source
* The 0.6 uA sink makes Y trip just before the OTA's balance, a systematic -1.7 mV at tt common
* to both comparators. A weaker sink lets that offset grow at ff_hot.
XPC Y O VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC Y IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.96 l=4 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* first inverter, trip near 0.45 V
XI1P Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter
XI2P OUT Z VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ovf_comp
