# ----------------------------------------------------------------------------
# command_bench.py: environment and ngspice runs of a command bench
# ----------------------------------------------------------------------------

import os
import re
import subprocess


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(name, text, workdir):
    """Writes NAME.sp in workdir, runs it in batch and returns its log.

    No time-out of its own: the bench's minutes limit in the sign-off
    configuration ends a run that hangs.
    """
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{name}: ngspice not found") from None
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|Timestep too small", output):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return output
