* Reference start-up
* CPU at tt: about 2 s

* supply ramp and pins
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 0.5
Ren vdd en 1k
Vref vref_pin 0 0.8
Rref vref_pin vref 20k
Xcr vref 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
.include benches/bias_loads.inc
.control
set num_threads=1
tran 10n 40u
* last entry into the 5 % band
let ia = i(vm_amp)
let ig = i(vm_gm)
let ia_end = ia[length(ia)-1]
let ig_end = ig[length(ig)-1]
let ea = abs(ia/ia_end - 1)
let eg = abs(ig/ig_end - 1)
meas tran ta when ea=0.05 cross=last
meas tran tg when eg=0.05 cross=last
if ta > tg
  let t95 = ta*1e6
else
  let t95 = tg*1e6
end
* A reference that never started reads 40 us, the window's end.
if (ia_end lt 1e-6) or (ig_end lt 2e-6)
  let t95 = 40
  echo "reference_stuck = 1"
end
let ia_ua = ia_end*1e6
let ig_ua = ig_end*1e6
echo "t95_us = $&t95"
echo "ib_final_ua = $&ia_ua"
echo "ir_final_ua = $&ig_ua"
.endc
.end
