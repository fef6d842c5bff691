"""ngspice runs under signoff"""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CIRCUITS = PROJECT / "circuits"
LEVELS_ABOVE = ("coil.sp", "lna_match.sp", "goodwake_lna.sp")


class SpiceError(Exception):
    """A setting is missing, or a simulation failed or left no result."""


# signoff settings

@dataclass
class Run:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @property
    def kelvin(self):
        return self.temp + 273.15


def signoff_run(environ=os.environ):
    """The corner, kit header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set, so run it through "
                         "`signoff sim signoff/goodwake_lna.toml BENCH --corner tt --samples 0`")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                         f"{environ['SIGNOFF_TEMP']!r} is not a number") from None
    run = Run(environ["SIGNOFF_CORNER"], vdd, temp, Path(environ["SIGNOFF_HEADER"]),
              Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))
    for path in (run.header, run.netlist):
        if not path.is_file():
            raise SpiceError(f"{path}: no such file")
    return run


# decks

def deck(run, title, body, control):
    """A deck on signoff's header and netlist, with the levels above the drawn core from circuits/."""
    includes = [f".include {run.header}", f".include {run.netlist}"]
    includes += [f".include {CIRCUITS / name}" for name in LEVELS_ABOVE]
    return "\n".join([f"* {title}", *includes, "", body, "",
                      ".control", "set num_threads=1", "set filetype=ascii", control, ".endc", ".end", ""])


# A singular-matrix warning that gmin stepping then clears is a valid operating point, but a fall-back
# to a transient operating point is not.
LOG_FAULT = re.compile(r"^\s*(error|fatal)|unknown subckt|could not find|no such vector|transient op|"
                       r"timestep too small|gmin stepping failed|source stepping failed",
                       re.IGNORECASE | re.MULTILINE)


def run_deck(folder, name, text, outputs, label=""):
    """Run one deck in `folder` and fail unless ngspice ends cleanly and writes every output."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fault = LOG_FAULT.search(log)
    if result.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit code {result.returncode}"
        raise SpiceError(f"{path}: ngspice failed ({reason}), see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"{path}: ngspice wrote no {output}, see {name}.log")
    print(f"{label}{name} ran in {time.monotonic() - start:.1f} s", flush=True)
    return folder
