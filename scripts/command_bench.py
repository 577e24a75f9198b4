# ----------------------------------------------------------------------------
# command_bench.py: environment and ngspice runs of a command bench
# ----------------------------------------------------------------------------

import os
import re
import subprocess

NGSPICE_SECONDS = 1800


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(name, text, workdir, seconds=NGSPICE_SECONDS):
    """Writes NAME.sp in workdir, runs it in batch and returns its log."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                                timeout=seconds, capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {seconds} s") from None
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|Timestep too small", output):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return output
