# ----------------------------------------------------------------------------
# spice.py: ngspice runs for the command benches
# ----------------------------------------------------------------------------
"""Write a deck and its .spiceinit into a run folder, run ngspice, read figures."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Failures ngspice reports without a non-zero exit status
FATAL = re.compile(r"^\s*error\b|\berror:|timestep too small|transient op finished|"
                   r"could not find a valid modelname|singular matrix")


class SpiceError(RuntimeError):
    pass


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_body(path):
    """The lines of a bench deck between its title and .end."""
    lines = Path(path).read_text().splitlines()
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join(body)


def run(folder, title, body, params=None, minutes=30):
    """Run one deck with the corner's header and netlist; return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [title, f".include {header}", f".include {netlist}", body]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                                capture_output=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{folder}: ngspice ran out of time") from exc
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exit status {result.returncode}")
    for line in log.lower().splitlines():
        if FIGURE.match(line) or "warning" in line or line.startswith("circuit:"):
            continue
        if FATAL.search(line):
            raise SpiceError(f"{folder}: {line.strip()}")
    return figures(log)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
