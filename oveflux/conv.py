"""Whole-converter runs on transistors: one short ngspice run a field, four at a time.

Used by the command benches conv10 and conv1 (benches/conv.py) under `signoff`, which gives the
corner's model header ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST). Each field is
applied from the operating point; the run lasts one frame up to its latch (the +FS run lasts the
whole 50 us frame, for power). The code is read from the COUNT pins after VALID.

What here is measurement (decoding pin levels into a code, averaging supply current, the
figures) is product code with its own tests in tests/test_conv.py.
"""
import concurrent.futures as cf
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import calibrate, kit

FIELDS_FS = (-1.0, -0.75, -0.5, -0.3, -0.05, 0.05, 0.3, 0.5, 0.75, 1.0)
SENS_V_PER_MT = 10e-3            # sensor model: 10 mV/mT differential, 2 kOhm each side
FULL_SCALE_MT = {10: 10.0, 1: 1.0}
CLK_PERIOD = 1e-6
FRAME = 50 * CLK_PERIOD
NBITS = 10
# Counts follow the solver's tolerance a little, because the loop loses about 30 ps a pass out of
# 17 ns. The choice and its count-error table are in doc/notes/conv-runs.md: 1e-4 read up to
# 4 counts low, 3e-5 up to 2, at 1.4 times the CPU. Never relax the
# truncation tolerance (xtrtol, which d_cosim imposes): xtrtol=7 read 8 % low.
SPICE_OPTIONS = "reltol=3e-5 klu bypass=1"


class ConvError(RuntimeError):
    """A run that failed, timed out, or printed what cannot be read."""


def decode_count(levels, vdd):
    """Two's-complement code from the COUNT pins' voltages, bit 0 first.

    Each level must lie within 20% of a rail; anything between is an unknown bit and fails.
    """
    if len(levels) != NBITS:
        raise ConvError(f"expected {NBITS} COUNT levels, got {len(levels)}")
    if not vdd > 0:
        raise ConvError(f"supply {vdd!r} is not positive")
    value = 0
    for i, v in enumerate(levels):
        if v is None or not math.isfinite(v):
            raise ConvError(f"COUNT{i} level is not a number: {v!r}")
        if v < 0.2 * vdd:
            bit = 0
        elif v > 0.8 * vdd:
            bit = 1
        else:
            raise ConvError(f"COUNT{i} at {v:.3f} V is neither 0 nor 1 (VDD {vdd} V)")
        value |= bit << i
    if value >= 1 << (NBITS - 1):
        value -= 1 << NBITS
    return value


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(log, names):
    """{name: float} for each 'name = number' line of an ngspice log; a missing name fails."""
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({_NUM})\s*$", log, flags=re.M)
        if not hits:
            raise ConvError(f"the run printed no '{name} = number'")
        out[name] = float(hits[-1])
    return out


def power_mw(mean_supply_current_a, vdd):
    """Mean supply power in mW from the mean current drawn (A, positive) and the supply (V)."""
    if not (math.isfinite(mean_supply_current_a) and mean_supply_current_a > 0):
        raise ConvError(f"mean supply current {mean_supply_current_a!r} is not a positive number")
    return mean_supply_current_a * vdd * 1e3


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
+ sim_args=["{root}/build/rtl/ovf_ctrl.vvp" "+ovf_running" "+ovf_range={1 if rng == 1 else 0}"] delay=100p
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


def _run_one(args):
    """Run one deck; return its log, wall seconds and CPU seconds (user + system, the kernel's
    own count for this child)."""
    path, timeout = args
    exe = shutil.which("ngspice")
    if exe is None:
        raise ConvError("ngspice is not on PATH")
    t0 = time.monotonic()
    log_path = path.parent / "run.log"
    with open(log_path, "w") as log_file:
        proc = subprocess.Popen([exe, "-b", path.name], cwd=path.parent, stdout=log_file,
                                stderr=subprocess.STDOUT)
        # wait4 rather than wait: it returns this child's own resource use
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - t0 > timeout:
                proc.kill()
                os.wait4(proc.pid, 0)
                raise ConvError(f"{path.parent.name}: ngspice ran past {timeout} s")
            time.sleep(0.2)
    proc.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    if proc.returncode != 0:
        raise ConvError(f"{path.parent.name}: ngspice exited {proc.returncode}:\n{log[-1500:]}")
    errors = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)]
    if errors:
        raise ConvError(f"{path.parent.name}: ngspice error: {errors[0]}")
    return log, time.monotonic() - t0, usage.ru_utime + usage.ru_stime


def convert(rng, fields=FIELDS_FS, workers=4, timeout=3600, t_read=None, t_stop=None,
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
        (d / ".spiceinit").write_text(kit.SPICEINIT)
        whole = f == power_field
        stop = FRAME_START + FRAME if whole else t_stop
        (d / "run.sp").write_text(deck(f, rng, header, netlist, root, vdd, stop, t_read, whole,
                                       options))
        jobs.append((f, d / "run.sp"))
    codes, seconds, pwr = {}, {}, None
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(_run_one, (p, timeout)): f for f, p in jobs}
        for fut in cf.as_completed(futs):
            f = futs[fut]
            log, secs, cpu = fut.result()
            seconds[f] = (secs, cpu)
            names = [f"count{i}_v" for i in range(NBITS)]
            levels = parse_figures(log, names)
            codes[f] = decode_count([levels[n] for n in names], vdd)
            if f == power_field:
                pwr = power_mw(parse_figures(log, ["idd_mean_a"])["idd_mean_a"], vdd)
    return codes, seconds, pwr


def figures(codes):
    """The conv bench's figures from a full set of codes: fs_code (both signs), function_ok,
    cal_err_pct."""
    fs_pos, fs_neg = calibrate.fs_codes(codes)
    return {
        "fs_code": (fs_pos, fs_neg),
        "function_ok": calibrate.function_ok(codes),
        "cal_err_pct": calibrate.cal_error_pct(codes),
    }


# Frame timing of the bench (benches/conv_bench.inc): the controller starts in its bench start
# state (+ovf_running, rtl/ovf_ctrl.sv) and its first frame starts at the first CLK edge,
# FRAME_START; the ramps are released at cycle 2, it latches at cycle 18, and COUNT is read half
# a cycle later.
FRAME_START = 0.5e-6
RELEASE_CYCLE = 2
FRAME_READ = FRAME_START + 18.5 * CLK_PERIOD
T_STOP = FRAME_START + 19 * CLK_PERIOD
