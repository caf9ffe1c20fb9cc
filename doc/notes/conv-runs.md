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
CI time stays above the plan's 30-minute aim (design review B1): a loop of fewer
passes (larger dW) or a smaller pedestal would shorten it, and both move the count budget.
