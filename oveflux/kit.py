"""Where the SKY130 kit is, and the model header of a corner for the project's own design sweeps.

The sign-off runs write their own header; this one serves the sizing tables only, and loads the
same combined model files (libs.tech/combined), corner by corner. The corners themselves come
from the locked limits file (oveflux.tables.read_corners).
"""
import os
import shutil
import subprocess
from pathlib import Path

# ngspice settings for the kit's combined models (HSPICE-style parameters), one thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise RuntimeError(f"no sky130A kit under PDK_ROOT={root}")
    return kit


# the kit's parameter file for each res/cap level (parameters_res_<file>, parameters_cap_<file>)
PARAMETER_FILE = {"typical": "nom", "high": "high", "low": "low"}


def header(corner):
    """Model include lines for one corner: a mapping with process, vdd, temp, res and cap."""
    if isinstance(corner, str):
        raise TypeError(f"header() takes a corner from oveflux.tables.read_corners(), not {corner!r}")
    for level in (corner["res"], corner["cap"]):
        if level not in PARAMETER_FILE:
            raise ValueError(f"corner {corner.get('name')!r}: unknown res/cap level {level!r}")
    comb = pdk_root() / "libs.tech" / "combined"
    cont = comb / "continuous"
    rescap = comb / "rescap" / f"res_{corner['res']}__cap_{corner['cap']}.spice"
    if not rescap.is_file():
        raise ValueError(f"corner {corner.get('name')!r}: the kit has no {rescap.name}")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{corner['process']}.spice",
        f".include {cont}/parameters_res_{PARAMETER_FILE[corner['res']]}.spice",
        f".include {cont}/parameters_cap_{PARAMETER_FILE[corner['cap']]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines.append(f".include {comb}/corners/{corner['process']}.spice")
    lines.append(f".include {comb}/corners/{corner['process']}/specialized_cells.spice")
    lines.append(f".include {rescap}")
    lines.append(f".include {rescap.with_name(rescap.stem + '__lin.spice')}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, timeout=600):
    """Run ngspice in batch on one deck; raise on a missing tool, a time-out or an error."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice is not on PATH")
    deck_path = Path(deck_path)
    # the kit's combined models want HSPICE-style parameter handling
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT)
    proc = subprocess.run([exe, "-b", deck_path.name], cwd=deck_path.parent,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (deck_path.parent / (deck_path.stem + ".log")).write_text(log)
    errors = [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")]
    if proc.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck_path}:\n{log[-2000:]}")
    return log
