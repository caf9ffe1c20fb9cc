* Bias reference currents

* supply and VREF pin
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 20k
Cref vref 0 4p
* reference and loads
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
.include benches/bias_loads.inc
.control
set num_threads=1
* operating currents
op
let i_amp_ua = i(vm_amp)*1e6
let ir_gm_ua = i(vm_gm)*1e6
let ir_tdc_ua = i(vm_tdc)*1e6
let idd_ua = -i(vdd)*1e6
let own_ua = idd_ua - i_amp_ua - i(vm_cmpa)*1e6 - i(vm_cmpb)*1e6 - i(vm_cas)*1e6 - ir_gm_ua - ir_tdc_ua
print i_amp_ua ir_gm_ua ir_tdc_ua idd_ua own_ua
* power-down current
alter ven dc=0
op
let off_ua = -i(vdd)*1e6
print off_ua
.endc
.end
