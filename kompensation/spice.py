"""ngspice runs of the command benches"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

# Settings of signoff's own .spiceinit, for runs outside signoff
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|warning from checkvalid|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|undefined parameter|measure .* failed", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def environment():
    """The sign-off tool's run folder, header and netlist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set: run this as a sign-off command bench")
    return tuple(Path(os.environ[name]).resolve() for name in names)


def run(deck, folder, name, defines=()):
    """Run deck (text) as folder/name.sp in batch mode, and return ngspice's output.

    defines are NAME=VALUE strings for ngspice's -D, which a circuit built inside the run can read.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # Use signoff's .spiceinit where it is set, else one of the same settings
    settings = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in settings:
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        settings["SPICE_USERINIT_DIR"] = str(folder)

    print(f"running ngspice on {path}", flush=True)
    started = time.monotonic()
    command = ["ngspice", "-b"] + [word for define in defines for word in ("-D", define)] + [path.name]
    result = subprocess.run(command, cwd=folder, env=settings, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    print(f"ngspice exited with {result.returncode} after {time.monotonic() - started:.1f} s", flush=True)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {folder / (name + '.log')}")

    check_log(result.stdout)
    return result.stdout


def check_log(text):
    """Fail on any error line, since a failed measure or expression only prints one."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise SpiceError(f"ngspice reported {len(failures)} errors, first: {'; '.join(failures[:3])}")
