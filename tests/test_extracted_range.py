import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import extracted_range  # noqa: E402

CASES = Path(__file__).parent / "cases" / "extracted_range"


def run_folder(tmp_path, cells=None, logs=None):
    folder = tmp_path / "kaurel_pfdcp"
    (folder / "netlists").mkdir(parents=True)
    shutil.copy(CASES / "netlist.spice", folder / "netlists" / "kaurel_pfdcp.spice")
    for corner in extracted_range.CORNERS:
        run = folder / "spec" / "pfdcp" / corner
        run.mkdir(parents=True)
        shutil.copy(CASES / (cells or {}).get(corner, "cells_extracted.spice"), run / "cells.spice")
        shutil.copy(CASES / (logs or {}).get(corner, f"run_{corner}.log"), run / "run.log")
    return folder


def test_ranges_of_every_corner(tmp_path):
    ranges, misses = extracted_range.check(run_folder(tmp_path))
    assert ranges == {"tt": 347.12, "ss_hot": 343.69, "ff_cold": 349.3}
    assert misses == []


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_a_low_corner_misses(tmp_path, corner):
    _, misses = extracted_range.check(run_folder(tmp_path, logs={corner: "run_low.log"}))
    assert misses == [corner]


def test_schematic_netlist_fails(tmp_path):
    with pytest.raises(extracted_range.CheckError, match="not the extraction"):
        extracted_range.check(run_folder(tmp_path, cells={"ss_hot": "cells_schematic.spice"}))


def test_garbled_log_fails(tmp_path):
    with pytest.raises(extracted_range.CheckError, match="range_deg"):
        extracted_range.check(run_folder(tmp_path, logs={"tt": "run_garbled.log"}))


def test_missing_corner_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.rmtree(folder / "spec" / "pfdcp" / "ff_cold")
    with pytest.raises(extracted_range.CheckError, match="missing"):
        extracted_range.check(folder)


def test_missing_extraction_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "netlists" / "kaurel_pfdcp.spice").unlink()
    with pytest.raises(extracted_range.CheckError, match="missing"):
        extracted_range.check(folder)


def test_main_exit_codes(tmp_path, capsys):
    assert extracted_range.main(["x", str(run_folder(tmp_path))]) == 0
    assert "met at every corner" in capsys.readouterr().out
    low = run_folder(tmp_path / "low", logs={"ss_hot": "run_low.log"})
    assert extracted_range.main(["x", str(low)]) == 1
