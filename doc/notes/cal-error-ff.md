# Calibrated error at ff_hot on the extracted core

## Failure

The sign-off run of commit dfc26ff, the first with the extracted core, read `cal_error_10mT`
2.37 % FS at ff_hot (limit 2) and `cal_error_1mT` 1.92 % FS there. On the schematic core conv10
had read 1.67 % FS at ff_hot (doc/notes/conv-runs.md). At tt and ss_cold every figure stayed
under 0.9 % FS.

conv10 at ff_hot in that run (codes at + and - field):

| field (FS) | 0.3 | 0.5 | 0.75 | 1 |
|---|---|---|---|---|
| code | 91 | 125 | 169 / -168 | 220 |
| counts per 0.25 FS up to this field | 41 | 42 | 44 | 51 |

## Cause

The counts per step of field rise towards full scale, so the code bends upwards at the top, and
the two-point line through 0.5 and 1 FS misses both test fields by 2 to 4 counts. The loop's
shrink per pass falls for pulses above about 0.57 of its delay (doc/notes/tdc-settling.md). At
ff_hot the loop is 0.72 times its tt delay while the ramp's full-scale pulse is 0.79 to 0.85
times its tt width, so the full-scale pulse reaches further into that curved top than at tt.
The extracted comparators are 0.5 ns slower than the schematic's, and their delay difference
between the fast and the slow ramp adds to the pulse, so full scale read 220 instead of 215 and
went further still.

## Attempt 1

The first cut's gain was kept and the row was recorded as missed (pending, sign-off run of
dfc26ff). A compact comparator layout had already cut the extracted delay from 4.1 to 2.0 ns.

## Attempt 2: a smaller full-scale pulse (adopted)

The transconductor's degeneration grows from two halves of 38.7 um to 41.2 um of
res_high_po_0p35, so di/I at full scale falls from 0.102 to 0.097 (`benches/ramp_comp.sp`, tt,
schematic) and the field's share of the pulse falls by about 5 %. The pedestal is unchanged.
Design runs of conv10 and conv1 on the extracted core (positive fields, reltol 3e-5, commit
035368c with the new degeneration):

| run | 0.3 | 0.5 | 0.75 | 1 | calibrated error (% FS) |
|---|---|---|---|---|---|
| conv10 ff_hot | 89 | 121 | 162 | 207 | 1.40 |
| conv1 ff_hot | 88 | 119 | 159 | 203 | 1.55 |
| conv10 tt | 97 | 128 | 167 | 207 | 0.38 |

The error is computed from the positive codes mirrored to the negative side. The sign-off run
of commit f5ac249 (both signs) gave the same positive codes and read 1.40 % FS (10 mT) and
1.55 % FS (1 mT) at ff_hot, 0.38 and 0.66 at tt, and 0.86 and 0.47 at ss_cold.

Full scale at tt moves from 217 to 207 counts, still inside 180 to 220, and at ss_cold from 178
to 172. The crossing with res and cap low counted 131 at full scale before this change, so it now
counts about 125 (an estimate, not run). Offsets that arise after the transconductor grow by 5 %
when referred to the field.

The lasting fix is the loop whose delay follows the ramp (doc/notes/tdc-span.md), which would
keep the full-scale pulse at the same place in the loop at every corner.
