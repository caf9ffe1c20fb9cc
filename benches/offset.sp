* offset: the front end through the comparators, the pulse former and its sign arbiter, with
* mismatch (one sample a run). Zero and half-scale field on each range; the offset is the field
* at which the signed time difference of the two comparators' crossings (tB - tA, positive when
* ramp A is faster) passes zero, by the line through the two fields:
*   offset = -dt(0) * B_half / (dt(half) - dt(0))
* Every block is the converter's own (ovf_analog), the loop held at rest (TDC_EN low) and the
* counter cleared; RAMP_RST from the bench with 100 ps edges through 50 Ohm.
* Run time at tt: 10.6 s of CPU a sample (30 samples, 317 s).
.include ip/core.sp
.include ip/analog.sp
* Tighten reltol: at 1e-3 the crossing times carry errors of tens of ps that cancel only
* between identical sides (doc/notes/offset-bench-tolerance.md).
.options reltol=1e-4
.param vdiff=0 rlev=0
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
XAN vdd 0 inp inn vref en rg rst tdc clr q0 q1 q2 sign lact 0 0 0 0 vdd ovf_analog
.control
set num_threads=1
save v(xan.ca) v(xan.cb) v(xan.pulse_n) v(sign) v(rst)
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
