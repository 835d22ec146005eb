"""The logic in ngspice's d_cosim gives the outputs a plain Icarus run gives."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("kaurel_*.sv"))
TOP = ROOT / "benches" / "cosim" / "logic_cosim.sv"
ROW = re.compile(r"^(\d+) ([01]) ([01]) (\d) (\d+)\s*$", re.MULTILINE)


def compile_logic(target, *extra):
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in RTL + [TOP, *extra]],
                   check=True)


def rows(text):
    found = [tuple(int(field) for field in row) for row in ROW.findall(text)]
    assert len(found) == 250, text[-2000:]
    return found


def run_deck(folder):
    (folder / "build" / "rtl").mkdir(parents=True)
    compile_logic(folder / "build" / "rtl" / "logic_cosim")
    shutil.copy(ROOT / "benches" / "cosim" / "logic_check.cir", folder)
    result = subprocess.run(["ngspice", "-b", "logic_check.cir"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return rows(result.stdout)


def run_icarus(folder):
    compile_logic(folder / "tb_cosim", ROOT / "tests" / "rtl" / "tb_cosim.sv")
    result = subprocess.run(["vvp", "-n", str(folder / "tb_cosim")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return rows(result.stdout)


def test_outputs_match_icarus(tmp_path):
    icarus = run_icarus(tmp_path)
    assert run_deck(tmp_path) == icarus

    # the run closes the loop, moves the code and declares lock
    pump = [row[1] for row in icarus]
    locked = [row[2] for row in icarus]
    codes = {row[4] for row in icarus if row[1]}
    assert pump[0] == 0 and pump[-1] == 1
    assert locked[-1] == 1
    assert len(codes) > 3
