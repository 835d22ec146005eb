#!/usr/bin/env python3
"""Model headers for design scripts, one per corner of the limits file, in build/hdr/."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kaurel.limits.toml"
RESCAP = {"low": "low", "high": "high", None: "typical"}
PARAMETERS = {"low": "low", "high": "high", None: "nom"}


def header(corner, models):
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    lines = ["* %s" % corner["name"],
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [".include %s/continuous/parameters_fet_%s.spice" % (models, process),
              ".include %s/continuous/parameters_res_%s.spice" % (models, PARAMETERS[res]),
              ".include %s/continuous/parameters_cap_%s.spice" % (models, PARAMETERS[cap])]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(".include %s/continuous/models_%s.spice" % (models, part))
    rescap = "res_%s__cap_%s" % (RESCAP[res], RESCAP[cap])
    lines += [".include %s/corners/%s.spice" % (models, process),
              ".include %s/corners/%s/specialized_cells.spice" % (models, process),
              ".include %s/rescap/%s.spice" % (models, rescap),
              ".include %s/rescap/%s__lin.spice" % (models, rescap),
              ".temp %g" % corner["temp"],
              ".param vdd=%g" % corner["vdd"]]
    return "\n".join(lines) + "\n"


def main():
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not models.is_dir():
        sys.exit("PDK_ROOT does not hold sky130A's combined models")
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    folder = ROOT / "build" / "hdr"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (folder / ("%s.spice" % corner["name"])).write_text(header(corner, models))


if __name__ == "__main__":
    main()
