* Front-end offset with mismatch
* CPU at tt: 10.6 s a sample

.include ip/core.sp
.include ip/analog.sp
* reltol 1e-4: at 1e-3 the crossing times carry tens of ps of error
.options reltol=1e-4
.param vdiff=0 rlev=0
* supply, sensor and pins
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vsp sp 0 {0.9 + vdiff/2}
Vsn sn 0 {0.9 - vdiff/2}
Rsp sp inp 2k
Rsn sn inn 2k
Vvr vr 0 0.8
Rvr vr vref 1k
Ven en 0 {vdd}
Vrg rg0 0 {rlev*vdd}
Rrg rg0 rg 1k
Vrst rst0 0 pulse({vdd} 0 100n 100p 100p 1 2)
Rrst rst0 rst 50
Vtdc tdc 0 0
Vclr clr 0 {vdd}
* analog block, loop at rest
XAN vdd 0 inp inn vref en rg rst tdc clr q0 q1 q2 sign lact 0 0 0 0 vdd ovf_analog
.control
set num_threads=1
save v(xan.ca) v(xan.cb) v(xan.pulse_n) v(sign) v(rst)
* zero and half-scale field, both ranges
let dts = vector(4)
let sgn = vector(4)
let k = 0
foreach rl 0 1
  foreach fh 0 0.5
    if $rl = 0
      let vd = $fh*0.1
    else
      let vd = $fh*0.01
    end
    alterparam vdiff = $&vd
    alterparam rlev = $rl
    reset
    tran 0.2n 200n 90n
    meas tran ta when v(xan.ca)=0.9 rise=1
    meas tran tb when v(xan.cb)=0.9 rise=1
    meas tran sg find v(sign) at=195n
    let dts[k] = tb - ta
    let sgn[k] = sg
    let k = k + 1
  end
end
* zero crossings by line
let off10 = -dts[0]*5/(dts[1]-dts[0])
let off1 = -dts[2]*0.5/(dts[3]-dts[2])
let dt10_ps = dts[1]*1e12
let dt1_ps = dts[3]*1e12
let sign_half_v = sgn[1]
echo "offset10_mT = $&off10"
echo "offset1_mT = $&off1"
echo "dt_half10_ps = $&dt10_ps"
echo "dt_half1_ps = $&dt1_ps"
echo "sign_half_v = $&sign_half_v"
.endc
.end
