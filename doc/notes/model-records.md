# Model records

Two records are too long for CI and run on the model (`model/records.py`), from the parameters
that the conv benches of the last sign-off run wrote (`build/signoff/oveflux/spec/conv<R>/<corner>/model/model.params`).
Each parameter set comes from the block benches of that conv bench at that corner
(`doc/notes/model.md`): the amplifier's gain of both ranges and the transconductor's limit from
the operating points, the split law, ramps, comparators and pedestal from the five ramp races,
and the loop from its long run, its two dead-zone runs and its latch search. Both records write
CSV files under `build/records/` and print the tables below.

Not run yet. They need the parameter files of a whole sign-off run at every corner, and the only
sign-off run since the model was built (commit fc26fe7) stopped in its conv benches before the
files were written. Run `make check`, then `make transfer` and `make mismatch`, and put their
tables here.
