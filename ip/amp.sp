* Fully differential amplifier, gain 1 or 10
.subckt ovf_amp VDD VSS INP INN OUTP OUTN VRC RANGE IB

* ---- bias: IB (5 uA) into the diode unit; NMOS unit = nfet_01v8_lvt W=6 L=2, 0.83 uA/um, gm/ID 15
* at tt (gmid_nfet_01v8_lvt_L2.0_tt: gm/ID 15 at 0.91 uA/um, VDSAT 0.11 V; 0.10 V at ss_cold), so
* every sink holds its copy down to about 0.2 V of drain; L=2 for a gm/gds of 130
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* first-stage tail: 2 units, 10 uA
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* CMFB tail: 2 units, 10 uA
XMT3 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT4 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* second-stage sinks: 3 units a side, 15 uA each (separate instances); the stage current follows IB,
* which the bias block gives as 3.5 uA at ss_cold and 7.1 uA at ff_hot: 3 units keep the total
* under 100 uA there (4 units gave 104 uA)
XMS1A OA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2A OA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS3A OA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS1B OB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2B OB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS3B OB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- first stage
* input pair: nfet_01v8_lvt W=150 L=2 (10 fingers), 5 uA each = 0.033 uA/um: weak inversion,
* gm/ID about 25 at tt (gmid_nfet_01v8_lvt_L2.0_tt: 25 at 0.037 uA/um), gm1 128 uS at tt;
* 300 um^2 each for sigma(dVth) = 5.46 mV*um*sqrt(2/300) = 0.45 mV (kit matching constant);
* VGS 0.49 V at ss_cold leaves the tail 0.33 V at the lowest input CM (0.82 V)
XM1A N1A VGA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
XM1B N1B VGB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
* loads: each side two pfet_01v8_lvt halves W=16 L=8 (2 fingers), 2.5 uA each = 0.16 uA/um:
* gm/ID 8.1 tt, 10.1 ss_cold, 6.9 ff_hot, VDSAT 0.20/0.16/0.24 V (benches/amp_sweep.sp; the tables
* stop at L=2, where gmid_pfet_01v8_lvt_L2.0_tt gives gm/ID 8 at 0.66 uA/um, 4x the density), under
* a VSD = VSG(M2) of 0.45 V at ff_hot. L=8 for area at a low gm/ID: 256 um^2 a side add
* 10.89 mV*um*sqrt(2/256)*(8/25) = 0.31 mV (sigma) to the input offset, against 0.45 mV of the pair.
* All four halves hang on the CMFB's VCM: with a fixed share, a false operating point held the
* outputs near 0 V at ss_cold (doc/notes/amp-cm-latch.md); with none, a low output CM always
* turns the loads off and lets the pair pull N1A/N1B down.
XMLFA N1A VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLFB N1B VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLCA N1A VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLCB N1B VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ---- second stage (OA is OUTP and feeds back to VGB; OB is OUTN)
* pfet_01v8_lvt W=28 L=1 (4 fingers), 20 uA = 0.71 uA/um, gm/ID about 10
* (gmid_pfet_01v8_lvt_L1.0_tt: 10 at 0.75 uA/um), gm2 215 uS at tt; its VSG (0.62 V tt, 0.80 V
* ss_cold, 0.45 V ff_hot, simulated) sets the first-stage CM and the loads' VSD
XM2A OA N1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XM2B OB N1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* Miller: Cc = 6.4 pF a side, eight MIM units of 20 x 20 um (2 fF/um^2; 20 um is the widest
* capm side the kit's DRC deck takes): gm1/(2 pi Cc) = 128 uS/(2 pi 6.4 pF) = 3.2 MHz at tt, 2.9 MHz
* loaded (benches/loopgain.sp gbw_mhz), above the 2 MHz budget with IB down to 3.5 uA
* Rz = 6 kOhm (res_high_po_0p35, 1.0 kOhm/um): about (1 + C_L/Cc)/gm2, the zero pushed past p2
XRZA N1A ZA VSS sky130_fd_pr__res_high_po_0p35 l=5
XRZB N1B ZB VSS sky130_fd_pr__res_high_po_0p35 l=5
XCCA1 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA2 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA3 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA4 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA5 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA6 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA7 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA8 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB1 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB2 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB3 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB4 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB5 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB6 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB7 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB8 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* output series resistors: res_high_po_1p41 l=1, about 510 Ohm (221 Ohm head + 288 Ohm body at
* tt): with the 0.3 pF load a 1 GHz corner. benches/loopgain.sp breaks the loop here (xdut.oa,
* xdut.ob against OUTP, OUTN), so keep these nets' names
XROA OA OUTP VSS sky130_fd_pr__res_high_po_1p41 l=1
XROB OB OUTN VSS sky130_fd_pr__res_high_po_1p41 l=1

* ---- CMFB
* sense divider: unit res_high_po_0p35 l=49.2 (50 kOhm); Ra = 4 units from each output, Rb = 7 units
* to VSS: CMS = CM*7/(7+2), so the loop holds CM_out = 0.8 V*9/7 = 1.029 V; 2.3 uA from the outputs
XRAP1 OUTP RAP1 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAP2 RAP1 RAP2 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAP3 RAP2 RAP3 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAP4 RAP3 CMS VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN1 OUTN RAN1 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN2 RAN1 RAN2 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN3 RAN2 RAN3 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN4 RAN3 CMS VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB1 CMS RB1 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB7 RB6 VSS VSS sky130_fd_pr__res_high_po_0p35 l=49.2
* CMFB pair: nfet_01v8_lvt W=18 L=2 (2 fingers), 5 uA each = 0.28 uA/um, gm/ID 20
* (gmid_nfet_01v8_lvt_L2.0_tt: 20 at 0.28 uA/um), gm about 95 uS, degenerated by RCS1/RCS2
* (res_high_po_0p35 l=9, 10 kOhm each): 1 + gm*R = 2 halves the CM loop's crossover, which sat at
* 0.75 MHz against the VCM pole near 1.3 MHz (PM_cm 58 deg at ff_hot without, 72 with:
* doc/notes/amp-cm-latch.md). VGS 0.58 V and 50 mV across R leave CTAIL 0.17 V at ss_cold.
* Its offset only moves the output CM (1 mV at CMS = 1.3 mV of CM).
XMC1 VCM CMS CS1 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMC2 CD2 VRC CS2 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XRCS1 CS1 CTAIL VSS sky130_fd_pr__res_high_po_0p35 l=9
XRCS2 CS2 CTAIL VSS sky130_fd_pr__res_high_po_0p35 l=9
* diodes: two load halves each, so 5 uA in MC1 gives 2.5 uA in each of the four load halves;
* CM up -> CMS up -> more current in MC1 -> VCM down -> more load current -> N1 up -> M2 less -> CM down
XMCD1A VCM VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCD1B VCM VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCD2A CD2 CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCD2B CD2 CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ---- feedback network. Every gate is the same lvt transmission gate: nfet_01v8_lvt W=80 L=0.15
* (8 fingers) with pfet_01v8_lvt W=160 L=0.35 (16 fingers), bulks at the rails. At ss_cold both
* devices sit near threshold at a CM of 0.82-1.0 V: a W=20/40 gate measured
* 615 Ohm at worst (CM 0.86 V), so 4x; in place, 154 Ohm at worst over the sensor's CM range at
* ss_cold, 38 Ohm at tt (benches/amp_dc.sp, ron_*), within the 200 Ohm budget.
* Rin: res_high_po_1p41 l=76.8 (18 kOhm: 221 Ohm head + 230.7 Ohm/um body at tt), gate at the VG end
XRINA INP RIA VSS sky130_fd_pr__res_high_po_1p41 l=76.8
XRINB INN RIB VSS sky130_fd_pr__res_high_po_1p41 l=76.8
XGINAN VGA VDD RIA VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XGINAP VGA VSS RIA VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XGINBN VGB VDD RIB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XGINBP VGB VSS RIB VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* Rf, gain 1: one unit res_high_po_1p41 l=85.5 (20 kOhm), on while RANGE is low
XRF1A OUTN F1A VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRF1B OUTP F1B VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XG1AN VGA RNGB F1A VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG1AP VGA RANGE F1A VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XG1BN VGB RNGB F1B VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG1BP VGB RANGE F1B VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* Rf, gain 10: ten of the same units in series (200 kOhm, the 10:1 ratio by units), on while
* RANGE is high. Gain 10 reads (200k + Ron)/(20k + Ron), 0.4-0.7% low: calibration takes it.
XRFAA OUTN FA1 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAB FA1 FA2 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAC FA2 FA3 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAD FA3 FA4 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAE FA4 FA5 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAF FA5 FA6 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAG FA6 FA7 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAH FA7 FA8 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAI FA8 FA9 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAJ FA9 F10A VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBA OUTP FB1 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBB FB1 FB2 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBC FB2 FB3 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBD FB3 FB4 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBE FB4 FB5 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBF FB5 FB6 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBG FB6 FB7 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBH FB7 FB8 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBI FB8 FB9 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBJ FB9 F10B VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XG10AN VGA RANGE F10A VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG10AP VGA RNGB F10A VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XG10BN VGB RANGE F10B VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG10BP VGB RNGB F10B VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* RANGE complement: a small static inverter (it switches once per range change)
XINVP RNGB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN RNGB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- estimated wire loads
* VGA/VGB: 100 um joining the three gates and the pair; N1A/N1B, VCM, CMS: 50 um each
CWVGA VGA VSS 10f
CWVGB VGB VSS 10f
CWN1A N1A VSS 5f
CWN1B N1B VSS 5f
CWVCM VCM VSS 5f
CWCMS CMS VSS 5f
* outputs: 200 um each to the transconductor's gates
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ovf_amp
