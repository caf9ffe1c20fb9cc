# conv benches: memory and run time

**Seen.** The first `signoff run` of the whole configuration (clean clone, commit 3e5e663, 8 cores)
took 68 minutes. Four conv runs at tt (conv10 at -1 and -0.75 FS, conv1 at -1 and -0.5 FS) ended
with ngspice killed by signal 9; the kernel log shows the out-of-memory killer taking ngspice
processes of about 1.2 GB each while six conv benches ran 24 ngspice runs side by side.

**Cause.** The decks kept every node of the converter (about a thousand, with the controller's
bridges) over 19-50 us of fine time steps. The run time is the loop: one pass of the 17 ns loop
costs 1-3 s of CPU at reltol 1e-4, and a conversion makes 50 (pedestal) to 205 passes.

**Fix.** Each conv deck saves only COUNT0-9, the loop's input pulse and the supply current
(`oveflux/conv.py`); conv1 no longer runs a whole frame for power (the power row
is conv10's). The KLU solver gave the same code as the sparse one in 82% of the CPU time on one
field (-0.05 FS at tt: 241 s against 295 s); it is not used until it has run every corner. The
CI time stays above its 30-minute aim (design review B1): a loop of fewer
passes (larger dW) or a smaller pedestal would shorten it, and both move the count budget.

## Solver options

The conv runs count at `reltol=3e-5` with KLU and bypass (`oveflux.conv.SPICE_OPTIONS`, chosen below). The
design runs below used conv10 on the first cut's circuit (the committed loop and comparator of
commit 9f523bd), schematic, one ngspice thread a run, `benches/conv.py --fields ... --options`.
Codes are signed counts; CPU is each run's own user and system time.

| options | corner | +0.5 FS code, CPU | -1 FS code, CPU |
|---|---|---|---|
| reltol=1e-5 (reference) | tt | 127, 532 s | -206, 807 s |
| reltol=1e-4 | tt | 126, 282 s | -204, 426 s |
| reltol=1e-4 klu | tt | 126, 238 s | -204, 369 s |
| reltol=1e-4 | ff_hot | 120, 282 s | -206, 441 s |
| reltol=1e-4 klu | ff_hot | 120, 230 s | -206, 356 s |
| reltol=1e-4 | ss_cold | 114, 325 s | -173, 470 s |
| reltol=1e-4 klu | ss_cold | 114, 276 s | -173, 392 s |
| reltol=3e-5 xtrtol=7 klu | tt | 124, 203 s | -201, 299 s |
| reltol=1e-4 xtrtol=7 klu | tt | 116, 142 s | not run |
| reltol=3e-5 xtrtol=7 klu abstol=1e-10 vntol=1e-5 | tt | 123, 203 s | not run |
| reltol=3e-5 xtrtol=7 klu method=gear | tt | 122, 248 s | not run |

Three more options were tried on the +0.3 FS field at tt (circuits of commit 5c64626, one run at
a time, so the CPU is lower than in the sign-off run where 24 runs share 8 cores):

| options | +0.3 FS code | CPU |
|---|---|---|
| reltol=1e-4 klu | 98 | 253 s |
| reltol=1e-4 klu bypass=1 | 98 | 206 s |
| reltol=1e-4 klu bypass=1 method=gear | 96 | 270 s |
| reltol=1e-4 klu bypass=1, largest step 10 ns (2 ns in the decks) | 97 | 181 s |

Device bypass skips the evaluation of devices whose terminals have not moved, and it gave the
same code in 81 % of the CPU, so the conv runs now use it. A larger step limit reads one count
lower, because the ramps' crossings lose accuracy, and gear integration is both slower and lower;
neither is used. Bypass saves less than the idle front end suggests. A likely reason, not
measured, is the supply node, which every loop edge moves through the bench's 0.5 Ohm.

KLU gave exactly the sparse solver's codes at all three corners in 81-87 % of its CPU, so the conv
runs now use it. Relaxing the truncation tolerance that any XSPICE element imposes (`xtrtol`)
is cheaper but reads low: 8 % at reltol 1e-4 and 2-3 % at 3e-5, more than the tolerance itself
costs. Against the 1e-5 reference, reltol 1e-4 reads 1 count low at +0.5 FS and 2 at -1 FS at tt
(0.8 % and 1.0 % of the code), nearly in proportion to the code, which a two-point line for each
sign absorbs as gain.

## Count error against reltol 1e-5

conv10 on the schematic of commit 5c64626 (the committed loop; the core's schematic with its 10 fF
ramp wire estimates), design runs of 06:58-08:30 UTC, two or three fields at a time. Each cell
gives the code, then its difference from the 1e-5 reference (KLU, no bypass). Both candidate
tolerances run with KLU and bypass. The last column is the calibrated error at +0.3 and -0.3 FS
from the line through 0.5 and 1 FS of each sign.

| corner | reltol | +0.3 | -0.3 | +0.5 | -0.5 | +1 | -1 | error at +0.3 / -0.3 FS (% FS) |
|---|---|---|---|---|---|---|---|---|
| tt | 1e-5 | 99 | -99 | 131 | -131 | 214 | -214 | 0.72 / 0.72 |
| tt | 3e-5 | 98, -1 | -98, -1 | 131, 0 | -131, 0 | 213, -1 | -213, -1 | -0.12 / -0.12 |
| tt | 1e-4 | 98, -1 | -98, -1 | 130, -1 | -129, -2 | 211, -3 | -210, -4 | 0.25 / 0.86 |
| ss_cold | 1e-5 | 92 | -92 | 116 | -116 | 176 | -176 | 0.00 / 0.00 |
| ss_cold | 3e-5 | 92, 0 | -92, 0 | 116, 0 | -116, 0 | 176, 0 | -176, 0 | 0.00 / 0.00 |
| ss_cold | 1e-4 | 92, 0 | -92, 0 | 116, 0 | -116, 0 | 176, 0 | -176, 0 | 0.00 / 0.00 |
| ff_hot | 1e-5 | 90 | -90 | 124 | -124 | 215 | -215 | 1.32 / 1.32 |
| ff_hot | 3e-5 | 90, 0 | -90, 0 | 123, -1 | -123, -1 | 213, -2 | -213, -2 | 1.67 / 1.67 |
| ff_hot | 1e-4 | 89, -1 | -89, -1 | 121, -3 | -122, -2 | 212, -3 | -212, -3 | 2.42 / 1.67 |

At 1e-4 the conv runs read up to 4 counts (1.9 % of the code) low, and the error grows with the
code, as the timing error adds up pass by pass. Most of it is a gain that the line absorbs, but
not all: at ff_hot a 3-count drop at +0.5 FS against 1 count at +0.3 FS moved the calibrated
error at +0.3 FS from 1.32 to 2.42 % FS, over the 2 % limit from the solver alone. At 3e-5 no
code is more than 2 counts low and none of the calibration or test fields more than 1, which is
the size of one quantisation step (0.6 % FS at +0.3 FS). The conv runs therefore count at
reltol 3e-5. Its CPU is about 1.4 times that of 1e-4 (431 s against 306 s at +FS, tt), and 1e-5
costs about 3 times.

## Where a conv run's time goes

One conv10 field (+0.5 FS, code 133) at tt on the extracted core, circuits of commit 035368c,
reltol 3e-5 with KLU and bypass, run with one other ngspice beside it: 311 s of CPU, 113,427
time points of which 28,074 were rejected, and 3.3 Newton iterations a point. Device load took
64 % of the time, factorisation 17 %, the solve 5 % and the truncation-error check 4 %. The
accepted points fall into four phases.

| phase | time | accepted points |
|---|---|---|
| operating point to the ramps' release | 0-2.5 us | 2,254 |
| ramps, comparators and pulse former | 2.5-2.7 us | 5,237 |
| loop counting, about 133 passes | 2.7-5.0 us | 68,936 (about 520 a pass) |
| loop at rest until COUNT is read | 5.0-19.5 us | 8,926 |

A sampling profile (`perf`, the same deck to 3.5 us) put 89 % of the time in ngspice's own code
and 7 % in the maths library. The XSPICE code models took 0.07 % and Icarus 0.1 %, so the
co-simulated controller and its bridges cost almost nothing. Two changes to the bench were
measured and neither is worth making:

| change (same deck) | CPU | code |
|---|---|---|
| none | 308 s | 133 |
| supply resistance 1 mOhm instead of 0.5 Ohm | 302 s | 133 |
| Q0 and Q1 held away from the controller's bridges (to 3.5 us) | 119 s against 120 s | not read |

The time therefore goes into evaluating the converter's transistors while the loop counts. Bypass
saves only 19 % although the front end is at rest then. A likely reason, not measured here, is
that the device models are evaluated at least once every time point whatever bypass allows. The ways left to cut the conv benches' CPU change the design or the bench's
coverage: fewer loop passes a field (a smaller pedestal or a larger shrink per pass, both limited
by the loop's dead zone and mismatch), fewer edges a pass (a loop of fewer stages), or fewer
fields. The rest phase costs 8 % and would need a shorter counting window in the controller.

## The fixture

`benches/conv_bench.inc` surrounds ovf_top for every conv deck, which sets the parameters vdiff
and range_level. The supply comes through 0.5 Ohm. The sensor model is 10 mV/mT differential
about 0.9 V behind 2 kOhm a side. VREF (0.8 V) comes through 1 kOhm, CLK (1 MHz, 1 ns edges)
through 50 Ohm, and EN, RANGE and TRIM through 1 kOhm, with TRIM[4:0] held at the mid code 16.
Each output pin is loaded as by a kit flip-flop's input and 50 um of wire (10 fF).

## The first frame ran on an unsettled loop bias

The model's block benches counted 197 at +1 FS at tt, where the conv bench had read 209 (sign-off
run of commit b3c7dec). A copy of the front-end bench with the loop running, without the
controller, also counted 197 for the same 10.65 ns pulse, so the model was right and the conv
bench was not. Cause: the conv decks start from an operating point in which the co-simulated
controller's outputs are still 0, so EN_A is low and the bias block is off. The controller then
raises EN_A at once and starts frame 0 half a microsecond later, while the bias, and the loop's
trim current with it, are still settling. The first frame's loop shrank about 6 % slower than a
settled one.

Fix: the controller's bench start state takes `+ovf_idle=N` and begins N idle cycles before the
frame, and the conv benches use 8 (`IDLE_CYCLES` in `benches/conv_run.py`). At +1 FS, tt, 8 and
20 idle cycles gave the same code (197) and the same pulse (10.652 ns), and 8 cycles cost about
23 s of CPU a field (design runs on the working tree on top of commit 91390c7, one at a time:
585 s and 619 s). Every conv figure before this fix carries the error; the sign-off run after it
replaces them.

## Output buffers of COUNT and VALID

The eleven kit buffers on COUNT and VALID drove no analog node, so the co-simulation's bridge now
drives those pins directly (`ip/ctrl_cosim.sp`). The +0.3 FS field at tt gave the same code (102)
in 358 s of CPU against 408 s with the buffers, the two decks run side by side (design runs on
the working tree on top of commit 91390c7).

## One run a core

**Seen.** In the sign-off run of e572808 a conv bench took 129 to 146 core-minutes, against 71 to
79 in design runs with fewer runs beside it, and `make run` (two conv benches, 24 runs on
8 cores) took about 101 a bench. signoff starts every bench at once, and each conv bench runs four
conversions and two block-bench runs, so about 36 ngspice processes shared 8 cores.

**Cause.** A run's CPU grows with the number of runs that share the cores. The deck of conv10 at
+0.05 FS, tt, from that sign-off run, run again on an otherwise idle machine (same code, 67):

| runs at once on 8 cores | CPU a run | wall a run |
|---|---|---|
| 4 | 235-253 s | 238-256 s |
| 8 | 252-276 s | 254-279 s |
| about 36 (the sign-off run) | 400 s | 1723 s |

**Fix.** `benches/spice_run.py` holds one of a lock file a core (under the temporary folder,
shared by every bench on the machine) for the life of each ngspice run, so no more runs than
cores go at once; the others wait for a free one. A run's printed wall time starts when it gets
its core. The codes do not change, since each run is the same deck.

**Result.** `.ci/run` of commit 5842eb5 in a clean clone gave every figure of the run of e572808
unchanged, in 5421 s and 671 core-minutes against 7115 s and 930. A conv bench took 91 to 106
core-minutes (78 to 90 of conversions), against 129 to 146.
