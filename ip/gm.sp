* Degenerated transconductor
.subckt ovf_gm VDD VSS INP INN DP DN IB
* tail diode and sinks, 10 uA
* 400 um^2 each: the sinks' mismatch is a direct offset term
* nfet_01v8 has no model bin at L=24.
XMT IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSP SP IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input pair, weak inversion
XMP DP INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN DN INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* degeneration, two halves
* 41.2 um keeps the full-scale pulse off the loop's curved top at ff_hot
XRDA SP RC VSS sky130_fd_pr__res_high_po_0p35 l=41.2
XRDB RC SN VSS sky130_fd_pr__res_high_po_0p35 l=41.2
.ends ovf_gm
