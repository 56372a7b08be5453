"""The logic's directed smoke test in Icarus, around the behavioural DCO of logic_smoke_tb.sv."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECKS = 40


def test_logic_smoke(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    sources = [str(ROOT / line.strip())
               for line in (ROOT / "rtl" / "files.f").read_text().splitlines() if line.strip()]
    executable = tmp_path / "logic_smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_smoke_tb", "-o", str(executable)]
                   + sources + [str(ROOT / "tests" / "logic_smoke_tb.sv")],
                   check=True, capture_output=True, text=True, timeout=300)
    log = subprocess.run(["vvp", "-n", str(executable)], check=True, capture_output=True,
                         text=True, timeout=600).stdout

    failed = re.findall(r"^check (.+): fail", log, re.MULTILINE)
    checks = re.search(r"^checks = (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    assert checks and failures, "the testbench did not finish:\n" + log[-2000:]
    assert failed == []
    assert int(failures.group(1)) == 0
    assert int(checks.group(1)) == CHECKS
