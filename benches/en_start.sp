* EN start-up, whole converter
* CPU at tt: 13.5 min

.include ip/core.sp
.include ip/analog.sp
.include ip/ctrl_cosim.sp
.include ip/top.sp
.model ovf_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/ovf_ctrl.vvp" "+ovf_range=0"] delay=100p
.options reltol=1e-4

* ---- supply and pins
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 0.5
Vsp sp 0 pwl(0 0 1u 0.9)
Vsn sn 0 pwl(0 0 1u 0.9)
Rsp sp inp 2k
Rsn sn inn 2k
Vvr vr 0 pwl(0 0 1u 0.8)
Rvr vr vref 1k
Vclk clk0 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk clk0 clk 50
Ven en0 0 pwl(0 0 2.2u 0 2.201u {vdd})
Ren en0 en 1k
Vrg rg0 0 0
Rrg rg0 range 1k
* TRIM at the mid code 16
Vtr4 tr40 0 {vdd}
Rtr4 tr40 trim4 1k
Rtr0 0 trim0 1k
Rtr1 0 trim1 1k
Rtr2 0 trim2 1k
Rtr3 0 trim3 1k
XTOP vdd 0 inp inn vref clk en range trim0 trim1 trim2 trim3 trim4
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 valid ovf_top
* output pin loads
C0 count0 0 10f
C1 count1 0 10f
C2 count2 0 10f
C3 count3 0 10f
C4 count4 0 10f
C5 count5 0 10f
C6 count6 0 10f
C7 count7 0 10f
C8 count8 0 10f
C9 count9 0 10f
CV valid 0 10f

.control
set num_threads=1
save vdd xtop.xan.pulse_n xtop.tdc_en xtop.en_a xtop.ramp_rst valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
tran 1n 122.2u 0 2n
* saved nets for a second look
write en_start.raw

* ---- PULSE_N falling edges, each classed by TDC_EN and frame
let vh = 0.5*v(vdd)
let p = v(xtop.xan.pulse_n)
let n = length(p)
let phi = p gt vh
let fall = (phi[0,n-2] - phi[1,n-1]) gt 0.5
let tw = time[1,n-1]
* levels only after the 1 us supply ramp
let sup = tw gt 1.05u
let enw = sup*(v(xtop.tdc_en)[1,n-1] gt vh[1,n-1])
let f_in = fall*enw
let f_out = sup*fall*(1 - enw)
let fr0 = (tw gt 3.5u)*(tw lt 53.5u)
let fr1 = (tw gt 53.5u)*(tw lt 103.5u)
let fr2 = (tw gt 103.5u)*(tw lt 122.2u)
let falls_in_f0 = mean(f_in*fr0)*length(tw)
let falls_in_f1 = mean(f_in*fr1)*length(tw)
let falls_in_f2 = mean(f_in*fr2)*length(tw)
let falls_out = mean(f_out)*length(tw)
let extra_in = 0
if falls_in_f0 > 1
  let extra_in = extra_in + falls_in_f0 - 1
end
if falls_in_f1 > 1
  let extra_in = extra_in + falls_in_f1 - 1
end
if falls_in_f2 > 1
  let extra_in = extra_in + falls_in_f2 - 1
end
echo "falls_in_f0 = $&falls_in_f0"
echo "falls_in_f1 = $&falls_in_f1"
echo "falls_in_f2 = $&falls_in_f2"
echo "falls_out = $&falls_out"
echo "extra_in = $&extra_in"

* ---- each frame's conversion pulse
let vhalf = vh[n-1]
let cmask = 0*tw
let k = 0
while k < 3
  let t1 = 5.5u + k*50u
  let t2 = 20.5u + k*50u
  let tf = 0
  let tr = 0
  meas tran tf when v(xtop.xan.pulse_n)=$&vhalf fall=1 from=$&t1 to=$&t2
  meas tran tr when v(xtop.xan.pulse_n)=$&vhalf rise=1 from=$&t1 to=$&t2
  let wk = 0
  if (tf > 0) and (tr > tf)
    let wk = (tr - tf)*1e9
    let cmask = cmask + (tw ge (tf - 0.5n))*(tw le (tr + 0.5n))
  end
  let tfk = tf*1e6
  echo "pulse_ns_f$&k = $&wk"
  echo "pulse_fall_us_f$&k = $&tfk"
  let k = k + 1
end

* lowest PULSE_N away from the pulses
let quiet = enw*(1 - cmask)
let pq = p[1,n-1]*quiet + 10*(1 - quiet)
let pulse_min_in_v = minimum(pq)
echo "pulse_min_in_v = $&pulse_min_in_v"
* and outside the windows
let idle = sup*(1 - enw)
let pq = p[1,n-1]*idle + 10*(1 - idle)
let pulse_min_out_v = minimum(pq)
echo "pulse_min_out_v = $&pulse_min_out_v"

* ---- VALID and the first code
let vw = (time gt 1u)*(time lt 121u)
let valid_early_v = maximum(v(valid)*vw)
echo "valid_early_v = $&valid_early_v"
meas tran valid_rise when v(valid)=$&vhalf rise=1
let first_valid_us = valid_rise*1e6
echo "first_valid_us = $&first_valid_us"
let code = 0
let w = 1
let i = 0
while i < 9
  meas tran ci find v(count$&i) at=122u
  if ci > vhalf
    let code = code + w
  end
  let w = 2*w
  let i = i + 1
end
meas tran c9 find v(count9) at=122u
if c9 > vhalf
  let code = code - 512
end
echo "first_code = $&code"
.endc
.end
