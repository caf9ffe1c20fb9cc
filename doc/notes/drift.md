# Sensitivity drift over temperature

The drift bench (`benches/drift.py`, stretch row `drift`) takes the model's parameters from the
block benches at -40, 27 and 85 C, at typical process and 1.8 V, converts +-0.5 and +-1 FS on the
+-10 mT range on the model, and compares the counts per full scale of each sign (the slope of the
two-point line) with those at 27 C. With the 27 C calibration held, that change is the gain error
that you would see. The block benches run without their dead-zone and latch searches here (a
slope needs neither), which keeps the bench to about three loop runs a temperature.

## Check on transistors at 85 C

The whole converter on transistors (core extracted) at tt, 1.8 V, 85 C converted +-0.5 and +-1 FS
once, outside CI (`signoff sim benches/drift_check.toml conv10 --corner tt_hot`, working tree on
top of commit 91390c7, 36 CPU minutes). Against the codes of the sign-off run of commit b3c7dec at
27 C (the same circuits apart from comments and the amplifier's power-down switches):

| figure | 27 C | 85 C | change |
|---|---|---|---|
| code at +0.5 / +1 FS | 133 / 209 | 134 / 211 | |
| code at -0.5 / -1 FS | -132 / -208 | -133 / -211 | |
| counts per FS, positive | 152 | 154 | +1.3 % |
| counts per FS, negative | 152 | 156 | +2.6 % |

## On the model

The drift bench on commit 43b9b5f (design run, `signoff sim signoff/oveflux.toml drift --corner
tt`, 24.8 CPU minutes) read 146, 148 and 152 counts per FS at -40, 27 and 85 C on both signs, a
largest change of 2.7 %. At 85 C the model reads +2.7 % against the transistors' +1.3 % and
+2.6 %, within a count of the quantisation.

The sign-off run of e572808 (`.ci/run`, the loop as the table of the long run's passes, 41.3
CPU minutes beside the whole CI load) read 144 and 142 counts per FS at -40 C, 146 and 146 at
27 C, and 152 and 150 at 85 C (positive and negative), a largest change of 4.11 %, at 85 C on
the positive side. At 85 C the model now reads +4.1 % and +2.7 % against the transistors' +1.3 %
and +2.6 %. The table follows the long run's passes at each temperature, so a count at the
calibration fields moves with where each pulse falls against a pass boundary: one count at 146
counts per FS is 0.7 %.
