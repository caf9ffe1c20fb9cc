# Oveflux blocks and their ports

One subcircuit a file under `ip/`. Supplies are `VDD` and `VSS`; logic levels are 0 and VDD.
Every MOS carries junction areas: for a single finger of width W (um), `ad=as=W*0.29` um^2 and
`pd=ps=2*(W+0.29)` um (the kit's diffusion extension of 0.29 um); for nf fingers the kit's
formula. Long nets carry an estimated wire load (`C... net VSS 5f`, say, with the length it stands
for in the comment). Resistors are `sky130_fd_pr__res_high_po_0p35` (or `_0p69`, `_1p41`),
capacitors `sky130_fd_pr__cap_mim_m3_1`. No `m=` on a subcircuit of the project's own: repeat the
instance.

| block | file | subcircuit and ports | notes |
|---|---|---|---|
| bias | `ip/bias.sp` | `ovf_bias VDD VSS EN VREF IB_AMP IB_CMPA IB_CMPB IB_CAS IR_GM IR_TDC IR_LOOP RXF RXS` | EN high runs; RXF and RXS are joined by the level above (the loop-gain bench breaks the VREF/R loop there); every IB_* / IR_* port *sources* current into an NMOS diode of the block it feeds: IB_* 5 uA from the beta multiplier, IR_GM 10 uA, IR_TDC 5 uA and IR_LOOP 5 uA from the VREF/R loop (IR_TDC feeds the ramp's cascode bias, IR_LOOP the loop's trim DAC; IB_CAS is spare) |
| amp | `ip/amp.sp` | `ovf_amp VDD VSS INP INN OUTP OUTN VRC RANGE IB EN` | EN high runs (low pulls the first stage's outputs to VDD, and OUTP, OUTN float); RANGE high = gain 10; VRC is the amplifier's own VREF branch (CMFB target); IB takes 5 uA into an NMOS diode; output CM about 1.0 V; OUTP-OUTN = +gain*(INP-INN) (the inverting feedback amplifier's outputs are named so) |
| gm | `ip/gm.sp` | `ovf_gm VDD VSS INP INN DP DN IB` | sinks I+di from DP and I-di from DN (I = 10 uA), di/I = +0.097 at INP-INN = +100 mV; IB takes 10 uA into an NMOS diode |
| ramp | `ip/ramp.sp` | `ovf_ramp VDD VSS DP DN RAMPA RAMPB RST IBC` | DP, DN are the PMOS mirror diodes; RAMPA charges with k*(I+di); RST high holds both ramps at VSS; IBC takes 5 uA for the cascode bias |
| comp | `ip/comp.sp` | `ovf_comp VDD VSS INP INM OUT IB` | OUT rises when INP passes INM; IB takes 5 uA into an NMOS diode |
| core | `ip/core.sp` | `ovf_core VDD VSS DP DN RST VRA VRB IBC IBA IBB CA CB` | ramp and two comparators; VRA, VRB are each comparator's VREF branch |
| pulse | `ip/pulse.sp` | `ovf_pulse VDD VSS CA CB PULSE_N SIGN` | PULSE_N low from the first comparator crossing until a pedestal delta after the second; SIGN high when CA crossed first (positive field) |
| tdc_loop | `ip/tdc_loop.sp` | `ovf_tdc_loop VDD VSS PULSE_N TDC_EN CNT LOOP_ACT IR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4` | CNT rests high and falls once per full-swing pass (taken after the enable NAND); LOOP_ACT high while the loop is not at rest (latched or circulating); IR takes 5 uA into an NMOS diode; TRIM[4:0] (static, 1 = VDD) sets the shrink per pass, about 2.1 ps a code at tt, 32 ps at the mid code 16 |
| tdc_count | `ip/tdc_count.sp` | `ovf_tdc_count VDD VSS CK CLR Q0 Q1 Q2` | three static T flip-flops, async clear (CLR high); Q0 toggles once per pass, Q1 on Q0 falling, Q2 on Q1 falling; CNT_CLK = Q2 |
| analog | `ip/analog.sp` | `ovf_analog VDD VSS INP INN VREF EN_A RANGE_A RAMP_RST TDC_EN CNT_CLR Q0 Q1 Q2 SIGN LOOP_ACT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4` | all the above, VREF split into three RC branches |
| ctrl | `rtl/ovf_ctrl.sv` | see the file | runs in ngspice through d_cosim (Icarus), a sky130_fd_sc_hd buffer on every signal into or out of an analog block; COUNT and VALID come straight from the bridge |
| top | `ip/top.sp` | `ovf_top VDD VSS INP INN VREF CLK EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COUNT0 ... COUNT9 VALID` | TRIM[4:0] are held by the host at the code its calibration finds (`oveflux.calibrate.trim_for_full_scale`); the benches hold the mid code 16 |

Sign convention: a positive field gives INP > INN at the sensor, a positive di (ramp A faster), CA
first, SIGN = 1 and a positive COUNT.
