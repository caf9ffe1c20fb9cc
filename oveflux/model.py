"""Conversions on the real-number model of the analog part (model/ovf_model.sv).

The runner (model/ovf_conv_tb.sv) puts the controller's RTL in front of the model and converts a
list of fields in one Icarus run, one frame a field. Parameters come from a file of
`name = value` lines and reach the model as plusargs.
"""
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/ovf_ctrl.sv", "model/ovf_model.sv", "model/ovf_conv_tb.sv")
TOP = "ovf_conv_tb"
IMAGE = "ovf_conv_tb.vvp"

PARAMS = (
    "sens_v_per_mt", "vos_v", "gain_r0", "gain_r1", "gm_k1", "gm_k3", "gm_xmax",
    "ramp_ca_f", "ramp_cb_f", "ramp_ia_a", "ramp_ib_a", "vref_v",
    "comp_d0a_s", "comp_d0b_s", "comp_d1_v", "ped_s", "loop_s", "w_latch_s", "loop_knots",
)
# the loop's table: knot j at width loop_wJJ_s has loop_aJJ passes ahead of the loop's end
MAX_KNOTS = 64
_KNOT = re.compile(r"^loop_([wa])(\d\d)(_s)?$")


def knot_names(j):
    """Names of knot j's width and passes ahead."""
    return f"loop_w{j:02d}_s", f"loop_a{j:02d}"


def is_param(name):
    """Whether name is one of the model's parameters."""
    m = _KNOT.match(name)
    if m:
        return int(m.group(2)) < MAX_KNOTS and (m.group(1) == "w") == bool(m.group(3))
    return name in PARAMS

# Wall-clock guard only. The runner stops itself a few frames past its last field.
TIMEOUT_BASE_S = 120
TIMEOUT_PER_FIELD_S = 1.0

_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")
_CODE = re.compile(r"^code (\d+) = (-?\d+)$")


class ModelError(RuntimeError):
    """A parameter file that cannot be read, or a model run that failed."""


def read_params(path):
    """Parameters from `name = value` lines; `#` starts a comment."""
    params = {}
    text = Path(path).read_text()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = _LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: not a 'name = value' line: {raw.strip()!r}")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: {name} = {value!r} is not finite")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        params[name] = number_value
    return params


def plusargs(params):
    """Plusargs for the model; values pass as given, so the model judges them."""
    unknown = sorted(n for n in params if not is_param(n))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    args = []
    for name, value in params.items():
        # any real number type (numpy's included) passes as a plain float
        try:
            args.append(f"+{name}={float(value)!r}")
        except (TypeError, ValueError):
            args.append(f"+{name}={value}")
    return args


def compile_runner(workdir):
    """The runner's Icarus image in workdir, rebuilt when a source is newer."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / IMAGE
    sources = [ROOT / s for s in SOURCES]
    if image.exists() and all(image.stat().st_mtime >= s.stat().st_mtime for s in sources):
        return image
    cmd = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + [str(s) for s in sources]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_BASE_S)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if proc.returncode != 0:
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed ({proc.returncode}):\n{proc.stdout}{proc.stderr}")
    return image


def parse_codes(log, count):
    """Codes 0..count-1 from the runner's `code K = N` lines."""
    codes = {}
    for line in log.splitlines():
        if line.startswith(("ERROR", "FATAL")):
            raise ModelError(f"model run: {line}")
        match = _CODE.match(line.strip())
        if match:
            k, value = int(match.group(1)), int(match.group(2))
            if k in codes:
                raise ModelError(f"model run: code {k} printed twice")
            codes[k] = value
    missing = [k for k in range(count) if k not in codes]
    if missing:
        raise ModelError(f"model run: no code for field {missing[0]} ({len(missing)} missing)")
    return [codes[k] for k in range(count)]


def run_model(params, range_, fields_mt, workdir):
    """Signed codes of the fields (mT) on range 0 (+-10 mT) or 1 (+-1 mT), one frame each."""
    if range_ not in (0, 1):
        raise ModelError(f"range must be 0 or 1, not {range_!r}")
    fields = [float(f) for f in fields_mt]
    if not fields:
        raise ModelError("no fields to convert")
    if not all(math.isfinite(f) for f in fields):
        raise ModelError("a field is not finite")
    args = plusargs(params)
    image = compile_runner(workdir)
    args += [f"+range={range_}", f"+nfield={len(fields)}"]
    args += [f"+field{k}={f!r}" for k, f in enumerate(fields)]
    timeout = TIMEOUT_BASE_S + TIMEOUT_PER_FIELD_S * len(fields)
    try:
        proc = subprocess.run(["vvp", "-n", str(image)] + args, cwd=image.parent,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run went past {timeout:.0f} s") from None
    log = proc.stdout + proc.stderr
    (image.parent / "ovf_conv_tb.log").write_text(log)
    codes = parse_codes(log, len(fields))
    if proc.returncode != 0:
        raise ModelError(f"model run exited with {proc.returncode}:\n{log}")
    return codes
