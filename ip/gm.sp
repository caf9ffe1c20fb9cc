* Degenerated transconductor
* di = (INP-INN)/(R_DEG + 2/gm), 105 kOhm at tt (di/I = 0.097 at +100 mV). The tail is VREF/R_B
* of the same res_high_po, so di/I is a resistor ratio.
.subckt ovf_gm VDD VSS INP INN DP DN IB
* tail diode and the two 10 uA sinks: nfet_01v8 W=20 L=20 (400 um^2 each, sigma(Vth) 0.17 mV),
* because the sinks' mismatch is a direct offset term (300-360 uT/mV); the same W/L as the
* first cut's 12/12, so gm/ID 6-7 and VDSAT 0.2 V, below the 0.45 V that the pair's sources give
* them at ss_cold. nfet_01v8 has no model bin at L=24.
XMT IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSP SP IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair: nfet_01v8_lvt W=40 L=1 (40 um^2, sigma(Vth) 0.86 mV) at 0.25 uA/um, weak inversion:
* twice the first cut's width moved di/I by under 0.5 %. Its offset is input-referred, 100 uT/mV
* on the 10 mT range.
XMP DP INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN DN INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* degeneration: res_high_po_0p35, 1.0 kOhm/um at tt, two halves of 41.2 um about a centre tap:
* di/I = 0.097 at 100 mV (benches/ramp_comp.sp, tt). With 38.7 um (di/I 0.102) the full-scale
* pulse reached the loop's curved top at ff_hot (doc/notes/cal-error-ff.md).
XRDA SP RC VSS sky130_fd_pr__res_high_po_0p35 l=41.2
XRDB RC SN VSS sky130_fd_pr__res_high_po_0p35 l=41.2
.ends ovf_gm
