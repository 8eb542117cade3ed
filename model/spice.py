"""One ngspice run in a folder of its own, with the settings signoff gives its decks."""

import os
import re
import subprocess

# signoff's ngspice settings, for runs made outside a signoff bench
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FAILED = re.compile(r"(?im)^\s*error|simulation\(s\) aborted|doanalyses: .*failed|timestep too small")


class SimulationError(RuntimeError):
    pass


def run(folder, name, text):
    """Write NAME.sp into the folder, run it on one thread and return the log; a failed run raises."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not environment.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = folder
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the path") from error

    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or FAILED.search(log):
        raise SimulationError(f"{name}: ngspice failed, see {folder}/{name}.log")
    return log
