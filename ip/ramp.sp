* Ramp pair
* T0 = C_node*VREF/(K*I) with K = 4. C_node (MIM, comparator gate, junctions, wire) is set from
* whole-converter runs for a full-scale count near 210 at tt.
.subckt ovf_ramp VDD VSS DP DN RAMPA RAMPB RST IBC
* ---- cascode bias: 5 uA into an NMOS diode, mirrored 1:1 to pull from a narrow PMOS diode.
* VCP = VDD - |VGS(W=2 L=2 at 5 uA)| leaves the mirror devices 80-115 mV of VDS above their
* VDSAT at +-2 FS and the input cascode 21 mV at ff_hot, its least (benches/headroom.sp,
* doc/notes/ramp-headroom.md). W=1 left the units 190 mV but put that cascode 117 mV into
* triode at ff_hot, where the units' VDSAT reaches 0.31 V.
XNB IBC IBC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBM VCP IBC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- side A. Output units pfet_01v8_lvt W=60 L=10 (600 um^2, sigma(Vth) 0.57 mV): 10 uA at
* 0.17 uA/um, gm/ID 6.7 (tt) / 8.6 (ss_cold), VDSAT 0.25 / 0.18 V. The diode XMA0 is the same
* W/L at four times the area, because its Vth error moves all four outputs: it then weighs as
* much as the four units' own errors together, 0.27 % of current a side (1 sigma, tt).
* pfet_01v8 would match 2.4 times better for its area but needs 1.3 V of |VGS| (DP at 0.5 V).
* Note that DP now carries 4800 um^2 of gate: the mirror settles to 1 % in 1.3 us after a
* full-scale step at its input (15 ns with 20/1 units), well inside a 50 us frame.
XMA0 SA0 DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCA0 DP VCP SA0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA1 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA2 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA3 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA4 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
* output cascode: four units' worth in one W=80 device (L=0.5: its mismatch only moves VDS)
XCA1 RAMPA VCP SA VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* ramp capacitor: four MIM units of 11.25 x 11.25 um (0.25 pF each at 2 fF/um^2) for a full-scale
* count near 210 at tt (conv10, reltol 1e-4 with KLU: +-211 here, +-204 with 11 x 11 um); common-centroid
* with side B
XCRA1 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRA2 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRA3 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRA4 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
* reset switch: W=2 L=0.15 holds the ramp within ~50 mV of VSS against 44 uA
XSA RAMPA RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- side B, the mirror image
XMB0 SB0 DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCB0 DN VCP SB0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB2 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB3 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB4 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCB1 RAMPB VCP SB VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XCRB1 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRB2 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRB3 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRB4 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XSB RAMPB RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ovf_ramp
