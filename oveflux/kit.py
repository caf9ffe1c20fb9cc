"""Where the SKY130 kit is, and the model header of a corner for the project's own design sweeps.

The sign-off runs write their own header; this one serves the sizing tables only, and loads the
same combined model files (libs.tech/combined), corner by corner.
"""
import os
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    # name: (process, vdd, temp, res/cap)
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 85, "low"),
}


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


def header(corner):
    """Model include lines for a named corner of CORNERS."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    proc, vdd, temp, rc = CORNERS[corner]
    comb = pdk_root() / "libs.tech" / "combined"
    cont = comb / "continuous"
    res = {"typical": "nom", "high": "high", "low": "low"}[rc]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{proc}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{res}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines.append(f".include {comb}/corners/{proc}.spice")
    lines.append(f".include {comb}/corners/{proc}/specialized_cells.spice")
    rescap = f"res_{rc}__cap_{rc}"
    lines.append(f".include {comb}/rescap/{rescap}.spice")
    lines.append(f".include {comb}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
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
