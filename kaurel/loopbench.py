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
RTL = ["kaurel_sync.sv"]
COSIM = ["integral_cosim.sv", "lockwatch.sv", "loop_cosim.sv"]
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FREF = 100e6
NDIV = 10
TARGET_HZ = NDIV * FREF
KI_CLOSE = 4
PHASE_STEP = 1e-9
LOCK_WINDOW = 100e-12
HOLD_CYCLES = 30

# sequence of every run
# The ring starts after the DAC has taken its preset on the first falling edge of ref,
# so its phase at closing does not depend on where ref was placed.
T_ENABLE = 16e-9
T_DIVIDER = 24e-9
T_CLOSE = 50e-9
T_TUNE_SETTLE = 40e-9
T_BAND_STEP = 12e-9
T_CODE_STEP = 22e-9
T_TUNE_MEASURE = 10e-9
T_SLICE_STOP = T_CLOSE + 40e-9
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


def run_deck(corner, deck, name, params, times, schedule):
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
    (folder / "schedule.spice").write_text(schedule)
    if (corner.folder / "loop_cosim").exists():
        shutil.copy(corner.folder / "loop_cosim", folder / "loop_cosim")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - started
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stderr:
        raise BenchError("%s failed, see %s" % (name, folder / "ngspice.log"))
    return rawfile.read_raw(folder / deck.replace(".cir", ".raw")), wall


def control_params(icp=3, nsel=2):
    i0, i1, i2 = bits(icp, 3)
    n0, n1 = bits(nsel, 2)
    return {
        "n1": n1, "n0": n0, "i2": i2, "i1": i1, "i0": i0,
        "ten": "%g" % T_ENABLE, "trst": "%g" % T_DIVIDER,
    }


def segment_start(index, step):
    return 0.0 if index == 0 else T_TUNE_SETTLE + (index - 1) * step


def schedule(segments, vdd, step=T_CODE_STEP, with_code=True):
    """Band and code sources stepping through segments of (band, code).

    Each source drives a kit inverter, so it sits at the complement of its bit.
    """
    fields = [("b", 3, 0)] + ([("c", 8, 1)] if with_code else [])
    lines = ["* written by kaurel.loopbench"]
    for prefix, count, index in fields:
        for bit in range(count):
            levels = [vdd * (1 - ((segment[index] >> bit) & 1)) for segment in segments]
            points = ["0 %g" % levels[0]]
            for k in range(1, len(segments)):
                start = segment_start(k, step)
                points.append("%g %g %g %g" % (start, levels[k - 1], start + 50e-12, levels[k]))
            lines.append("v%s%d %s%din 0 pwl(%s)" % (prefix, bit, prefix, bit, " ".join(points)))
    return "\n".join(lines) + "\n"


def tune_run(corner, name, segments, step):
    """Ring frequency at the end of each (band, code) segment, open loop."""
    stop = segment_start(len(segments), step)
    params = control_params()
    params.update({"tclose": 1.0, "tref0": 0})
    waves, _ = run_deck(corner, "tune.cir", name, params,
                        {"tstep": "10p", "tstop": "%g" % stop},
                        schedule(segments, corner.vdd, step))
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
    frequencies = []
    for k, segment in enumerate(segments):
        end = segment_start(k + 1, step)
        inside = edges[(edges > end - T_TUNE_MEASURE) & (edges < end)]
        if len(inside) < 3:
            raise BenchError("band %d code %d: ring gave %d edges" % (segment + (len(inside),)))
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


def tune(corner):
    """Band and DAC code for 1.0 GHz, measured on this corner's transistors."""
    # a band change acts at once, a code change at the next falling edge of ref
    bands = [(band, 128) for band in range(8)]
    mid = dict(enumerate(tune_run(corner, "tune_bands", bands, T_BAND_STEP)))
    band = min(mid, key=lambda b: abs(mid[b] - TARGET_HZ))
    codes = [64, 96, 128, 160, 192]
    steps = [(band, code) for code in codes]
    points = dict(zip(codes, tune_run(corner, "tune_codes", steps, T_CODE_STEP)))
    rising = [points[c] for c in codes]
    if np.any(np.diff(rising) <= 0):
        raise BenchError("band %d: frequency does not rise with the DAC code" % band)
    index = np.clip(np.searchsorted(rising, TARGET_HZ), 1, len(codes) - 1)
    low, high = codes[index - 1], codes[index]
    slope = (points[high] - points[low]) / (high - low)
    code = int(round(low + (TARGET_HZ - points[low]) / slope))
    return band, min(max(code, 0), 255), mid, points


def compile_logic(target, preset, ki=KI_CLOSE):
    """The integral path and the lock watch, as one d_cosim top."""
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    sources += [str(DECKS / name) for name in COSIM]
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "loop_cosim",
               "-P", "loop_cosim.PRESET=%d" % preset, "-P", "loop_cosim.KI=%d" % ki] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())


def loop_params(tref0):
    params = control_params()
    params.update({"tclose": "%g" % T_CLOSE, "tref0": "%g" % tref0, "hold": 0})
    return params


def reference_delay(corner, band):
    """Open-loop slice: where fb lands, so that ref can lead it by the phase step."""
    waves, wall = run_deck(corner, "loop.cir", "slice", loop_params(0) | {"tclose": 1.0},
                           {"tstep": "5p", "tstop": "%g" % T_SLICE_STOP},
                           schedule([(band, 0)], corner.vdd, with_code=False))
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
    for c in sorted(points):
        print("tune_code%d_ghz = %.4f" % (c, points[c] / 1e9))
    print("band = %d" % band)
    print("preset_code = %d" % code)

    compile_logic(corner.folder / "loop_cosim", code)
    tref0, slice_wall, slice_time = reference_delay(corner, band)
    print("slice_ns = %.0f" % (slice_time * 1e9))
    print("slice_wall_s = %.1f" % slice_wall)

    waves, _ = run_deck(corner, "loop.cir", "loop", loop_params(tref0),
                        {"tstep": "5p", "tstop": "%g" % (T_CLOSE + T_LOOP_MAX)},
                        schedule([(band, 0)], corner.vdd, with_code=False))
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
