* Bias VREF/R loop gain
* CPU at tt: 0.5 s

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 20k
Xcr vref 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rxf rxs ovf_bias
* injection sources, 0 at DC
Vinj rxs rxf dc 0 ac 0
Iinj 0 rxf dc 0 ac 0
.include benches/bias_loads.inc
.control
set num_threads=1

* run 1: voltage injection
alter vinj acmag = 1
ac dec 40 1k 10g
let tv = -v(rxf)/v(rxs)
set p1 = $curplot

* run 2: current injection into RXF
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let iload = -i(vinj)
let ti = (1 - iload)/iload

* combined return ratio and margin
let tvx = {$p1}.tv
let t = (tvx*ti - 1)/(tvx + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
print tmag[0] tph[0]
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let tdc = tmag[0]
let fu_mhz = fu/1e6
echo "pm_bias = $&pm"
echo "fu_bias_mhz = $&fu_mhz"
echo "t0_bias = $&tdc"
.endc
.end
