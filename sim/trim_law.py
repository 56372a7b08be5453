"""The logic's pump trim for a code and gain count, taken from the RTL in Icarus Verilog."""

import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "vioclk_pkg.sv", ROOT / "rtl" / "trim.sv",
           ROOT / "sim" / "logic" / "tb_trim.sv"]


class TrimError(RuntimeError):
    """The RTL could not be compiled or run, or printed no trim."""


def run(plusargs, workdir=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise TrimError("iverilog and vvp must be on PATH")
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        executable = Path(folder) / "tb_trim.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable)]
                                  + [str(path) for path in SOURCES], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise TrimError(f"iverilog failed: {compiled.stderr[-1000:]}")
        completed = subprocess.run(["vvp", "-n", str(executable)] + plusargs,
                                   capture_output=True, text=True)
    if completed.returncode != 0 or "FATAL" in completed.stdout + completed.stderr:
        raise TrimError(f"vvp failed: {(completed.stdout + completed.stderr)[-1000:]}")
    return completed.stdout


def trim_at(code, counts, workdir=None):
    """The trim that the logic sets at code with the measured gain count and the reset table."""
    for line in run([f"+code={int(code)}", f"+gain={int(counts)}"], workdir).splitlines():
        if line.startswith("trim = "):
            return int(line.split("=")[1])
    raise TrimError("the trim testbench printed no trim")


def sweep(entry, workdir=None):
    """(count, trim) for counts 1 to 400 with every band's entry set to entry."""
    rows = []
    for line in run([f"+entry={int(entry)}"], workdir).splitlines():
        fields = line.split()
        if len(fields) == 3 and all(field.isdigit() for field in fields):
            rows.append((int(fields[1]), int(fields[2])))
    if len(rows) != 400:
        raise TrimError(f"the sweep printed {len(rows)} rows, not 400")
    return rows
