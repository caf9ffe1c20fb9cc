* Loop-gain method check
* CPU at tt: 0.1 s

* No supply: the corner's {vdd} only biases a lone resistor.
vdd vdd 0 {vdd}
rvdd vdd 0 1meg
* test loop
.subckt lgloop x y in
g1 x 0 in 0 1m
ro x 0 100k
cx x 0 1p
r1 y in 10k
r2 in 0 10k
cin in 0 2p
cl y 0 1p
.ends
* loop broken at Rs
xb xb yb inb lgloop
rsb xb yb 500
isb xb yb dc 0 ac 0
iib 0 yb dc 0 ac 0
.control
set num_threads=1
* run 1: voltage injection in Norton form (floating current across Rs)
alter isb acmag=1
ac dec 20 1e3 1e9
let tv = -(v(yb) - 500)/v(yb)
set p1 = $curplot
* run 2: current injection into y
alter isb acmag=0
alter iib acmag=1
ac dec 20 1e3 1e9
let irs = (v(xb)-v(yb))/500
let ti = -irs/(1 + irs)
let tvx = {$p1}.tv
let tm = (tvx*ti - 1)/(tvx + ti + 2)
* closed form
let s = j(2*pi*frequency)
let zin = 1/(1/10k + s*2p)
let zy = 1/(s*1p + 1/(10k + zin))
let zx = 1/(1/100k + s*1p + 1/(500 + zy))
let ta = 1m*zx*zy/(500 + zy)*zin/(10k + zin)
let rel = mag(tm - ta)/mag(ta)
let errmax = vecmax(rel)
echo "lg_method_err = $&errmax"
* phase margins
let tadb = db(ta)
let tmdb = db(tm)
let taph = 180 + cph(ta)*180/pi
let tmph = 180 + cph(tm)*180/pi
let fa = -1
let fm = -1
meas ac fa when tadb=0 fall=1
meas ac fm when tmdb=0 fall=1
if fa > 0
  if fm > 0
    meas ac pma find taph at=fa
    meas ac pmm find tmph at=fm
    echo "lg_pm_closed_form = $&pma"
    echo "lg_pm_measured = $&pmm"
  end
end
.endc
.end
