"""The instance multiplier m on a kit device scales its current, with or without mult, as the DAC relies on."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined"


def test_m_scales_a_kit_nfet(tmp_path):
    models = os.path.expandvars(MODELS)
    (tmp_path / "corner.spice").write_text(
        ".param mc_mm_switch=0 mc_pr_switch=0\n"
        ".lib %s/sky130.lib.spice tt\n" % models)
    shutil.copy(ROOT / "tests" / "cases" / "kit_multiplier.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "kit_multiplier.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    currents = dict(re.findall(r"i\((v\w)\) = (\S+)", result.stdout))
    assert set(currents) == {"v1", "v8", "vb"}, result.stdout
    one, eight = float(currents["v1"]), float(currents["v8"])
    assert one > 1e-6
    assert abs(eight / one - 8) < 1e-3
    assert abs(float(currents["vb"]) / one - 8) < 1e-3
