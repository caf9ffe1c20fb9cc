ctrl_demo: the controller RTL in ngspice (d_cosim, Icarus) behind kit cells, five frames
* CPU at tt: 62 s

* controller image
.model ovf_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ovf_ctrl.vvp"]
+ delay=100p

vdd vdd 0 {vdd}
xctrl vdd 0 clk en rng q0 q1 q2 sign lact en_a rng_a rrst tdc_en cclr
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 valid ovf_ctrl_x

* ---- CLK, EN and RANGE
vclk sclk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk sclk clk 50
ven sen 0 pwl(0 0 3.2u 0 3.201u {vdd})
ren sen en 50
vrng srng 0 0
rrng srng rng 50

* ---- analog stand-in
* Q2: 25 pulses a frame, ending low
vq2 sq2 0 pwl(
+ 0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 12n 0 12.2n {vdd} 17n {vdd} 17.2n 0
+ 22n 0 22.2n {vdd} 27n {vdd} 27.2n 0 32n 0 32.2n {vdd} 37n {vdd} 37.2n 0
+ 42n 0 42.2n {vdd} 47n {vdd} 47.2n 0 52n 0 52.2n {vdd} 57n {vdd} 57.2n 0
+ 62n 0 62.2n {vdd} 67n {vdd} 67.2n 0 72n 0 72.2n {vdd} 77n {vdd} 77.2n 0
+ 82n 0 82.2n {vdd} 87n {vdd} 87.2n 0 92n 0 92.2n {vdd} 97n {vdd} 97.2n 0
+ 102n 0 102.2n {vdd} 107n {vdd} 107.2n 0 112n 0 112.2n {vdd} 117n {vdd} 117.2n 0
+ 122n 0 122.2n {vdd} 127n {vdd} 127.2n 0 132n 0 132.2n {vdd} 137n {vdd} 137.2n 0
+ 142n 0 142.2n {vdd} 147n {vdd} 147.2n 0 152n 0 152.2n {vdd} 157n {vdd} 157.2n 0
+ 162n 0 162.2n {vdd} 167n {vdd} 167.2n 0 172n 0 172.2n {vdd} 177n {vdd} 177.2n 0
+ 182n 0 182.2n {vdd} 187n {vdd} 187.2n 0 192n 0 192.2n {vdd} 197n {vdd} 197.2n 0
+ 202n 0 202.2n {vdd} 207n {vdd} 207.2n 0 212n 0 212.2n {vdd} 217n {vdd} 217.2n 0
+ 222n 0 222.2n {vdd} 227n {vdd} 227.2n 0 232n 0 232.2n {vdd} 237n {vdd} 237.2n 0
+ 242n 0 242.2n {vdd} 247n {vdd} 247.2n 0 50u 0) r=0 td=7.5u
rq2 sq2 iq2 50
xq2 iq2 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_2
* Q1 high, Q0 low
vq1 iq1 0 {vdd}
xq1 iq1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_2
vq0 iq0 0 0
xq0 iq0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_2
* SIGN low from 140 us
vsign ssign 0 pwl(0 {vdd} 140u {vdd} 140.001u 0)
rsign ssign isign 50
xsign isign 0 0 vdd vdd sign sky130_fd_sc_hd__buf_2
* LOOP_ACT high from 200 us (frame 4 over range)
vlact slact 0 pwl(0 0 200u 0 200.001u {vdd})
rlact slact ilact 50
xlact ilact 0 0 vdd vdd lact sky130_fd_sc_hd__buf_2

* ---- loads
xl1 en_a   0 0 vdd vdd l1 sky130_fd_sc_hd__inv_2
xl2 rng_a  0 0 vdd vdd l2 sky130_fd_sc_hd__inv_2
xl3 rrst   0 0 vdd vdd l3 sky130_fd_sc_hd__inv_2
xl4 tdc_en 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_2
xl5 cclr   0 0 vdd vdd l5 sky130_fd_sc_hd__inv_2
cw1 en_a 0 5f
cw2 rng_a 0 5f
cw3 rrst 0 5f
cw4 tdc_en 0 5f
cw5 cclr 0 5f
co0 c0 0 20f
co1 c1 0 20f
co2 c2 0 20f
co3 c3 0 20f
co4 c4 0 20f
co5 c5 0 20f
co6 c6 0 20f
co7 c7 0 20f
co8 c8 0 20f
co9 c9 0 20f
cov valid 0 20f

.save v(vdd) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(q2) v(tdc_en) v(cclr)
.control
set num_threads=1
tran 10n 224u
let vth = 0.5*v(vdd)[0]
* VALID pulses
let nvalid = 0
foreach r 1 2 3
  let tv = -1
  meas tran tv when v(valid)=$&vth rise=$r
  if tv gt 0
    let nvalid = nvalid + 1
  end
end
echo "valid_pulses = $&nvalid"
let vearly = -1
meas tran vearly max v(valid) from=4u to=120u
if vearly gt -0.5
  echo "valid_early_v = $&vearly"
end
let tv = -1
meas tran tv when v(valid)=$&vth rise=1
if tv gt 0
  let fv = tv/1u
  echo "first_valid_us = $&fv"
  echo "valid_seen = 1"
else
  echo "valid_seen = 0"
end
* COUNT at each VALID
foreach r 1 2 3
  let tv = -1
  meas tran tv when v(valid)=$&vth rise=$r
  if tv gt 0
    let ts = tv + 0.5u
    let code = 0
    let w = 1
    let nbit = 0
    foreach b 0 1 2 3 4 5 6 7 8 9
      let lv = -1
      meas tran lv find v(c$b) at=$&ts
      if lv gt -0.5
        let nbit = nbit + 1
        let code = code + w*(lv gt vth)
      end
      let w = 2*w
    end
    if nbit eq 10
      if code gt 511
        let code = code - 1024
      end
      let f = $r + 1
      echo "count_f$&f = $&code"
    end
  end
end
.endc
.end
