"""The integral path in ngspice's d_cosim gives the codes a plain Icarus run gives."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["kaurel_sync.sv", "kaurel_integ.sv", "kaurel_sdm.sv", "kaurel_integral.sv"]

# codes of cycles 0 to 19 for the deck's stimulus, from Icarus alone
EXPECTED = [128, 128, 128, 129, 128, 129, 129, 128, 129, 129,
            129, 129, 128, 129, 129, 129, 128, 129, 129, 129]


def run_deck(folder):
    (folder / "build" / "rtl").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "build" / "rtl" / "integral")]
                   + [str(ROOT / "rtl" / name) for name in RTL], check=True)
    shutil.copy(ROOT / "benches" / "cosim" / "integral_check.cir", folder)
    result = subprocess.run(["ngspice", "-b", "integral_check.cir"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = re.findall(r"^(\d+) ([01]) ([01]) ([01]) (\d+)\s*$", result.stdout, re.MULTILINE)
    return [int(row[4]) for row in rows]


def test_codes_match_icarus(tmp_path):
    assert run_deck(tmp_path) == EXPECTED
