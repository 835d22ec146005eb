#!/usr/bin/env python3
"""Close the loop on behavioural blocks and report lock, as the transistor bench does."""

import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaurel import measure, rawfile  # noqa: E402
from kaurel.loopbench import compile_logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "behavioural"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    compile_logic(FOLDER / "loop_cosim", preset=128)
    shutil.copy(ROOT / "benches" / "behavioural" / "loop.cir", FOLDER / "loop.cir")
    log = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=FOLDER, capture_output=True, text=True)
    (FOLDER / "ngspice.log").write_text(log.stdout + log.stderr)
    if log.returncode != 0:
        sys.exit("ngspice failed, see %s" % (FOLDER / "ngspice.log"))

    waves = rawfile.read_raw(FOLDER / "loop.raw")
    t = waves["time"]
    ref = measure.crossings(t, waves["v(refa)"], 0.9)
    fb = measure.crossings(t, waves["v(afb)"], 0.5)
    ref = ref[ref > 30e-9]
    ref_times, skews, _ = measure.pair_skews(ref, fb)
    signs = measure.sample_at(t, waves["v(asign)"], ref_times, 0.5)
    held, declared = measure.locked_cycles(skews, signs, 100e-12)
    print("locked_cycles = %d" % held)
    if held:
        print("lock_at_ns = %.1f" % (ref_times[declared] * 1e9))
        print("phase_error_ps = %.2f" % (measure.static_phase_error(skews[-30:]) * 1e12))
    print("stopped_at_ns = %.1f" % (t[-1] * 1e9))
    return 0 if held >= 30 else 1


if __name__ == "__main__":
    sys.exit(main())
