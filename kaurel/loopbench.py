"""Transistor loop bench: tunes the ring to 1.0 GHz at this corner, then closes the loop."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kaurel import measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "loop"
RTL = ["kaurel_sync.sv", "kaurel_integ.sv", "kaurel_sdm.sv", "kaurel_integral.sv"]
COSIM = ["lockwatch.sv", "loop_cosim.sv"]
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FREF = 100e6
NDIV = 10
TARGET_HZ = NDIV * FREF
KI_CLOSE = 4
PHASE_STEP = 1e-9
LOCK_WINDOW = 100e-12
HOLD_CYCLES = 30

# sequence of every run
T_ENABLE = 1e-9
T_DIVIDER = 15e-9
T_CLOSE = 80e-9
T_TUNE_FROM = 40e-9
T_TUNE_STOP = 70e-9
T_SLICE_STOP = T_CLOSE + 100e-9
T_LOOP_MAX = 1.5e-6


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self, environ):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(k)]
        if missing:
            raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError("missing %s" % path)


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def run_deck(corner, deck, name, params, times):
    """Run one copy of a deck in its own folder and return its waveforms."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECKS / deck, folder / deck)
    shutil.copy(DECKS / "fixture.spice", folder / "fixture.spice")
    lines = [
        "* written by kaurel.loopbench",
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        ".include %s" % os.path.expandvars(KIT_CELLS),
        ".include %s" % (ROOT / "circuits" / "kaurel_core.spice"),
        ".param vdd=%g fref=%g" % (corner.vdd, FREF),
    ]
    lines += [".param %s=%s" % (key, value) for key, value in params.items()]
    lines += [".csparam %s=%s" % (key, value) for key, value in times.items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    if (corner.folder / "loop_cosim").exists():
        shutil.copy(corner.folder / "loop_cosim", folder / "loop_cosim")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - started
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stderr:
        raise BenchError("%s failed, see %s" % (name, folder / "ngspice.log"))
    return rawfile.read_raw(folder / deck.replace(".cir", ".raw")), wall


def control_params(band, n1n0=(1, 0), icp=3):
    b0, b1, b2 = bits(band, 3)
    i0, i1, i2 = bits(icp, 3)
    return {
        "b2": b2, "b1": b1, "b0": b0, "n1": n1n0[0], "n0": n1n0[1],
        "i2": i2, "i1": i1, "i0": i0,
        "ten": "%g" % T_ENABLE, "trst": "%g" % T_DIVIDER,
    }


def tune_frequency(corner, band, code):
    params = control_params(band)
    params.update({"tclose": 1.0, "tref0": 0})
    params.update({"c%d" % i: bit for i, bit in enumerate(bits(code, 8))})
    waves, _ = run_deck(corner, "tune.cir", "tune_b%d_c%d" % (band, code), params,
                        {"tstep": "10p", "tstop": "%g" % T_TUNE_STOP})
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
    edges = edges[edges > T_TUNE_FROM]
    if len(edges) < 10:
        raise BenchError("band %d code %d: ring gave %d edges" % (band, code, len(edges)))
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tune(corner):
    """Band and DAC code for 1.0 GHz, measured on this corner's transistors."""
    mid = {band: tune_frequency(corner, band, 128) for band in range(8)}
    band = min(mid, key=lambda b: abs(mid[b] - TARGET_HZ))
    points = {128: mid[band]}
    for code in (64, 192):
        points[code] = tune_frequency(corner, band, code)
    for _ in range(2):
        low, high = sorted(points, key=lambda c: abs(points[c] - TARGET_HZ))[:2]
        slope = (points[high] - points[low]) / (high - low)
        if slope <= 0:
            raise BenchError("band %d: frequency does not rise with the DAC code" % band)
        code = int(round(low + (TARGET_HZ - points[low]) / slope))
        code = min(max(code, 8), 247)
        if code in points:
            break
        points[code] = tune_frequency(corner, band, code)
    code = min(points, key=lambda c: abs(points[c] - TARGET_HZ))
    return band, code, mid, points


def compile_logic(target, preset, ki=KI_CLOSE):
    """The integral path and the lock watch, as one d_cosim top."""
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    sources += [str(DECKS / name) for name in COSIM]
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "loop_cosim",
               "-P", "loop_cosim.PRESET=%d" % preset, "-P", "loop_cosim.KI=%d" % ki] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())


def loop_params(band, tref0):
    params = control_params(band)
    params.update({"tclose": "%g" % T_CLOSE, "tref0": "%g" % tref0, "hold": 0})
    return params


def reference_delay(corner, band):
    """Open-loop slice: where fb lands, so that ref can lead it by the phase step."""
    waves, wall = run_deck(corner, "loop.cir", "slice", loop_params(band, 0) | {"tclose": 1.0},
                           {"tstep": "5p", "tstop": "%g" % T_SLICE_STOP})
    level = corner.vdd / 2
    fb = measure.crossings(waves["time"], waves["v(fb)"], level)
    ref = measure.crossings(waves["time"], waves["v(ref)"], level)
    fb = fb[fb > T_CLOSE + 1e-9]
    ref = ref[ref > 1e-9]
    if len(fb) < 2 or len(ref) < 2:
        raise BenchError("slice: fb gave %d edges and ref %d" % (len(fb), len(ref)))
    lag = ref[0] % (1 / FREF)
    wanted = (fb[0] - PHASE_STEP) % (1 / FREF)
    return (wanted - lag) % (1 / FREF), wall, waves["time"][-1]


def main():
    corner = Corner(os.environ)
    started = time.monotonic()

    band, code, mid, points = tune(corner)
    for b in sorted(mid):
        print("tune_band%d_ghz = %.4f" % (b, mid[b] / 1e9))
    print("band = %d" % band)
    print("preset_code = %d" % code)

    compile_logic(corner.folder / "loop_cosim", code)
    tref0, slice_wall, slice_time = reference_delay(corner, band)
    print("slice_100ns_s = %.1f" % (slice_wall * 100e-9 / slice_time))

    waves, loop_wall = run_deck(corner, "loop.cir", "loop", loop_params(band, tref0),
                                {"tstep": "5p", "tstop": "%g" % (T_CLOSE + T_LOOP_MAX)})
    figures = measure_loop(waves, corner.vdd)
    for key, value in figures.items():
        print("%s = %s" % (key, value))
    print("sim_time_us = %.3f" % (waves["time"][-1] * 1e6))
    print("bench_wall_s = %.0f" % (time.monotonic() - started))
    return 0


def measure_loop(waves, vdd):
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level)
    fb = measure.crossings(t, waves["v(fb)"], level)
    ref = ref[ref > T_CLOSE]
    ref_times, skews, _ = measure.pair_skews(ref, fb)
    signs = measure.sample_at(t, waves["v(sign)"], ref_times, level)
    held, declared = measure.locked_cycles(skews, signs, LOCK_WINDOW)
    figures = {"locked_cycles": "%d" % held}
    if held < HOLD_CYCLES:
        print("loop: %d cycles in lock at the end; no settled window to measure" % held,
              file=sys.stderr)
        return figures
    window = slice(len(skews) - HOLD_CYCLES, len(skews))
    t0, t1 = ref_times[window.start], ref_times[-1]
    figures["lock_at_ns"] = "%.1f" % ((ref_times[declared] - T_CLOSE) * 1e9)
    figures["phase_error_ps"] = "%.2f" % (measure.static_phase_error(skews[window]) * 1e12)
    out = measure.crossings(t, waves["v(clk_out)"], level)
    out = out[(out >= t0) & (out < t1)]
    figures["spur_dbc"] = "%.2f" % measure.spur_dbc(out, NDIV, 1 / FREF)
    supplies = {name: (np.full_like(t, vdd), -waves["i(%s)" % source])
                for name, source in (("vdda", "vsa"), ("vddd", "vsd"), ("vddo", "vso"))}
    power = measure.average_power(t, supplies, t0, t1)
    for name in ("vdda", "vddd", "vddo"):
        figures["power_%s_mw" % name] = "%.3f" % (power[name] * 1e3)
    figures["power_mw"] = "%.3f" % (power["total"] * 1e3)
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, rawfile.RawFileError, measure.MeasureError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
