"""Whole-converter runs on transistors: one short ngspice run a field, four at a time.

Each field is applied from the operating point, and the run lasts one frame up to its latch
(the +FS run lasts the whole 50 us frame, for power).
"""
import concurrent.futures as cf
import os
from pathlib import Path

from oveflux import conv
from oveflux.conv import ConvError, FRAME, CLK_PERIOD, FULL_SCALE_MT, SENS_V_PER_MT, NBITS, FIELDS_FS
from spice_run import HANG_GUARD_S, SPICEINIT, SpiceError, run_deck

# Counts follow the solver's tolerance a little, because the loop loses about 30 ps a pass out of
# 17 ns. The choice and its count-error table are in doc/notes/conv-runs.md: 1e-4 read up to
# 4 counts low, 3e-5 up to 2, at 1.4 times the CPU. Never relax the
# truncation tolerance (xtrtol, which d_cosim imposes): xtrtol=7 read 8 % low.
SPICE_OPTIONS = "reltol=3e-5 klu bypass=1"


# Frame timing of the bench (benches/conv_bench.inc): the controller starts in its bench start
# state (+ovf_running, rtl/ovf_ctrl.sv) IDLE_CYCLES before the end of a frame, and its first
# frame starts at FRAME_START; the ramps are released at cycle 2, it latches at cycle 18, and
# COUNT is read half a cycle later. The operating point has EN_A low (the co-simulation's outputs
# are 0 until the first step), so the bias and the loop's trim current start at time 0 and need
# the idle cycles to settle: without them the first frame counted 6 % high at tt.
IDLE_CYCLES = 8
FRAME_START = 0.5e-6 + IDLE_CYCLES * CLK_PERIOD
RELEASE_CYCLE = 2
FRAME_READ = FRAME_START + 18.5 * CLK_PERIOD
T_STOP = FRAME_START + 19 * CLK_PERIOD


def deck(field_fs, rng, header, netlist, root, vdd, t_stop, t_read, whole_frame,
         options=None):
    """ngspice deck of the whole converter converting one field (in units of full scale)."""
    vdiff = field_fs * FULL_SCALE_MT[rng] * SENS_V_PER_MT
    range_level = "{vdd}" if rng == 1 else "0"
    saves = " ".join(f"count{i}" for i in range(NBITS))
    meas_bits = "\n".join(
        f"meas tran c{i} find v(count{i}) at={t_read:.9g}" for i in range(NBITS))
    echo_bits = "\n".join(f'echo "count{i}_v = $&c{i}"' for i in range(NBITS))
    power = ""
    if whole_frame:
        power = (f"meas tran idd_avg avg i(vsup) from={t_stop - FRAME:.9g} to={t_stop:.9g}\n"
                 "let idd_mean = -idd_avg\n"
                 'echo "idd_mean_a = $&idd_mean"\n')
    return f"""* Oveflux whole converter, field {field_fs:+g} FS on the +-{FULL_SCALE_MT[rng]:g} mT range
.include {header}
.include {netlist}
.include {root}/ip/analog.sp
.include {root}/ip/ctrl_cosim.sp
.include {root}/ip/top.sp
.include {root}/benches/conv_bench.inc
.model ovf_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["{root}/build/rtl/ovf_ctrl.vvp" "+ovf_running" "+ovf_range={1 if rng == 1 else 0}" "+ovf_idle={IDLE_CYCLES}"] delay=100p
.options {options or SPICE_OPTIONS}
.param vdiff={vdiff:.9g}
.param range_level={range_level}
.control
set num_threads=1
* only what is measured is kept: every node of the converter over a frame runs to gigabytes
save {saves} xtop.xan.pulse_n vsup#branch
tran 1n {t_stop:.9g} 0 2n
* the conversion pulse: the first PULSE_N fall after the ramps are released
meas tran pulse_w trig v(xtop.xan.pulse_n) val={vdd / 2:.4g} td={FRAME_START + RELEASE_CYCLE * CLK_PERIOD:.9g} fall=1 targ v(xtop.xan.pulse_n) val={vdd / 2:.4g} td={FRAME_START + RELEASE_CYCLE * CLK_PERIOD:.9g} rise=1
let pulse_ns = pulse_w*1e9
echo "pulse_ns = $&pulse_ns"
{meas_bits}
{echo_bits}
{power}.endc
.end
"""


def convert(rng, fields=FIELDS_FS, workers=4, timeout=HANG_GUARD_S, t_read=None, t_stop=None,
            options=None, power=True):
    """Run every field; return ({field: code}, {field: (wall s, CPU s)}, power in mW or None).

    With power, the +FS run lasts the whole frame and its mean supply power is returned.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and work and vdd):
        raise ConvError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    root = Path.cwd().resolve()
    if not (root / "build/rtl/ovf_ctrl.vvp").is_file():
        raise ConvError("build/rtl/ovf_ctrl.vvp is missing: run `make rtl` first")
    t_read = FRAME_READ if t_read is None else t_read
    t_stop = T_STOP if t_stop is None else t_stop
    jobs = []
    power_field = max(x for x in fields if x <= 1.0) if power else None   # its run: whole frame
    for f in fields:
        d = Path(work) / f"field_{f:+.2f}".replace("+", "p").replace("-", "m")
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_text(SPICEINIT)
        whole = f == power_field
        stop = FRAME_START + FRAME if whole else t_stop
        (d / "run.sp").write_text(deck(f, rng, header, netlist, root, vdd, stop, t_read, whole,
                                       options))
        jobs.append((f, d / "run.sp"))
    codes, seconds, pwr = {}, {}, None
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(run_deck, (p, timeout)): f for f, p in jobs}
        for fut in cf.as_completed(futs):
            f = futs[fut]
            log, secs, cpu = fut.result()
            seconds[f] = (secs, cpu)
            names = [f"count{i}_v" for i in range(NBITS)]
            levels = conv.parse_figures(log, names)
            codes[f] = conv.decode_count([levels[n] for n in names], vdd)
            if f == power_field:
                pwr = conv.power_mw(conv.parse_figures(log, ["idd_mean_a"])["idd_mean_a"], vdd)
    return codes, seconds, pwr


