# Bias: the VREF/R loop lost its gain at ss_cold

**Seen.** The first cut forced VREF across R_B with an NMOS follower (nfet_01v8_lvt) whose drain
hung from a PMOS diode that the output copies mirrored. In `benches/bias_loop.sp` (schematic,
`signoff sim ... bias_loop --corner ss_cold`) the loop's low-frequency gain was 0.23 and no unity
crossing existed; at tt it was 22 with 90 deg of margin.

**Cause.** Headroom: the stack needs |VGS| of the PMOS diode (about 0.75 V at -40 C) plus the
follower's VDS plus the 0.8 V across R_B, 1.65 V or more against 1.62 V. The OTA output, which had
to sit at 0.8 V + VGS(follower) = 1.55 V, hit its top rail and the follower went into triode.

**Fix.** A PMOS pass device drives R_B directly and its gate line is the mirror line of the copies
(IR_GM, IR_TDC); the OTA's inputs were swapped to keep the loop negative. The pass device keeps
0.8 V of VDS at 1.62 V. Dominant pole: 2 pF MIM from the gate line to VDD.

**After** (`benches/bias_loop.sp` by double injection, schematic, sign-off run of a3fcfbc): loop
gain at DC 381 / 423 / 293 and phase margin 57.0 / 58.0 / 55.8 deg at tt / ss_cold / ff_hot, unity
gain 21-24 MHz.
