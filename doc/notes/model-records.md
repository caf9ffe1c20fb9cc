# Model records

Two records are too long for CI and run on the model (`model/records.py`), from the parameters
that the conv benches of the last sign-off run wrote (`build/signoff/oveflux/spec/conv<R>/<corner>/model/model.params`).
Each parameter set comes from the block benches of that conv bench at that corner
(`doc/notes/model.md`): the amplifier's gain of both ranges and the transconductor's limit from
the operating points, the split law, ramps, comparators and pedestal from the five ramp races,
and the loop from its long run, its two dead-zone runs and its latch search. Both records write
CSV files under `build/records/` and print the tables below.

Run on the parameters of the sign-off run of e572808 (`.ci/run` in a clean clone), model only,
about 5 and 7 s of CPU.

## Transfer curve (`make transfer`)

201 fields from -1 to +1 FS in 1 % FS steps; the calibrated error is left out below 5 % FS, in
the dead zone.

| range | corner | code at +FS | code at -FS | worst calibrated error | worst at 0.3 FS and above | steps over 1 % FS |
|---|---|---|---|---|---|---|
| +-10 mT | tt | 205 | -205 | +0.81 % FS at -0.83 FS | +0.81 % FS | 0 of 192 |
| +-10 mT | ss_cold | 194 | -194 | -0.74 % FS at -0.05 FS | +0.59 % FS | 0 of 192 |
| +-10 mT | ff_hot | 200 | -200 | -2.14 % FS at -0.05 FS | +0.94 % FS | 30 of 192 |
| +-1 mT | tt | 204 | -204 | +1.22 % FS at +0.07 FS | +0.63 % FS | 6 of 192 |
| +-1 mT | ss_cold | 193 | -193 | -1.56 % FS at -0.05 FS | -0.97 % FS | 26 of 192 |
| +-1 mT | ff_hot | 199 | -199 | -2.44 % FS at -0.06 FS | -1.17 % FS | 29 of 192 |

At ff_hot the error passes 2 % FS in 3 steps on +-10 mT and 4 on +-1 mT, all below 0.11 FS. The
count against width bends over the loop's last 30 to 40 passes (the datasheet's count-against-width
plot), and a pulse near the pedestal sits on that bend, which two-point lines through 0.5 and
1 FS do not follow. The specification judges the calibrated error at +-0.3 and +-0.75 FS, where
the record stays within 1.17 % FS; the low fields are written in the datasheet as a limitation.

## Front end's mismatch (`make mismatch`)

The offset bench's 30 samples at tt and ss_cold, each sample's offset on both ranges put into the
model of its corner as an input offset; the loop has no mismatch here.

| range | corner | samples | code at zero field | worst calibrated error at the test fields |
|---|---|---|---|---|
| +-10 mT | tt | 30 | -70 to 70 | 0.68 % FS |
| +-1 mT | tt | 30 | -85 to 84 | 1.32 % FS |
| +-10 mT | ss_cold | 30 | -83 to 82 | 1.45 % FS |
| +-1 mT | ss_cold | 30 | -97 to 95 | 1.56 % FS |

Every sample stays within the 2 % FS of the calibrated-error rows. The code at zero field is the
pedestal's count, with the sign opposite to the sample's offset (the field at which the code
changes sign).

## Which part came from where

Every parameter set comes from the conv bench of its own range and corner in the same run: the
gains and the transconductor's limit from `dc1` and `dc10`, the split law, ramps, comparators
and pedestal from the five `front10` races, and the loop's table, end and latch from
`loop_long`, `loop_dead0`, `loop_dead1` and `loop_latch0` to `loop_latch2` (schematic loop,
extracted core).
