"""Loop bench: a settling run on blocks fitted at this corner, then ten reference cycles on transistors."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kaurel import blocks, logicsim, measure, model, modelbench, rawfile, settling, signskew
from kaurel.bench import KIT_CELLS, BenchError, Corner
from kaurel.blocks import TableError
from kaurel.logicsim import SimulationError
from kaurel.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "loop"

FREF = 100e6
PERIOD = 1 / FREF
NDIV = 10
ICP = 3
PHASE_STEP = 0.5e-9
CYCLES = 10
SIGN_GUARD = 20e-12
SUPPLIES = (("vdda", "vsa"), ("vddd", "vsd"), ("vddo", "vso"))

# sequence of both transistor runs
# The ring starts after the DAC has taken its code on the first falling edge of ref,
# so its phase at closing does not depend on where ref was placed.
T_ENABLE = 16e-9
T_DIVIDER = 24e-9
T_STEP = 5e-12

# The loop closes CLOSE_LEAD before the first compared ref edge, which is the first to
# lead an fb edge by the phase step after T_OPEN, so that no earlier ref edge follows
# the closing. The bias settles for about 80 ns after the ring starts, and until then
# the fb period still moves by several ps a cycle, so T_OPEN is 84 ns after T_ENABLE.
# The slice stops when the first compared fb edge is in, with a tenth of a period spare.
T_OPEN = 100e-9
CLOSE_LEAD = 2e-9
T_SLICE_STOP = T_OPEN + CLOSE_LEAD + PHASE_STEP + 1.1 * PERIOD
T_TAIL = 0.5e-9


# measurements

def cycle_counts(ref, fb, out, period):
    """fb edges in each reference cycle, and output edges in each fb period.

    Cycle k runs from half a period before ref edge k to half a period after it. The fb
    periods are those ending at each cycle's fb edge, the one before the first cycle
    included, and their bounds sit half an output period after the output edge that
    goes with each fb edge, so that no output edge lies near a bound.
    """
    ref = measure.series("ref", ref)
    fb = measure.series("fb", fb, 2)
    out = measure.series("out", out, 3)
    if not period > 0:
        raise measure.MeasureError("period must be positive")
    for name, edges in (("ref", ref), ("fb", fb), ("out", out)):
        if np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name}: edges must rise")

    per_ref = np.array([np.count_nonzero((fb >= r - period / 2) & (fb < r + period / 2)) for r in ref])
    inside = fb[(fb >= ref[0] - 1.5 * period) & (fb < ref[-1] + period / 2)]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two fb edges around the reference cycles")
    out_period = float(np.median(np.diff(out)))
    nearest = out[np.abs(out[:, None] - inside[None, :]).argmin(axis=0)]
    bounds = inside + float(np.median(nearest - inside)) + out_period / 2
    if bounds[0] - out_period < out[0] or bounds[-1] > out[-1]:
        raise measure.MeasureError("output edges do not cover the fb periods")
    per_fb = np.diff(np.searchsorted(out, bounds))
    return per_ref, per_fb


def closing_skews(ref, fb, period):
    """Skew t_fb - t_ref of each reference edge with its one fb edge within half a period."""
    ref = measure.series("ref", ref)
    fb = measure.series("fb", fb)
    skews = []
    for r in ref:
        near = fb[(fb >= r - period / 2) & (fb < r + period / 2)]
        if len(near) != 1:
            raise measure.MeasureError(f"ref edge at {r:g} s has {len(near)} fb edges")
        skews.append(near[0] - r)
    return np.array(skews)


def correction(skews, signs, guard=SIGN_GUARD):
    """Whether the skew's magnitude falls from the first cycle to the last, and whether the
    sign flop reads 1 for every skew over +guard and 0 for every skew under -guard."""
    skews = measure.series("skews", skews, 2)
    signs = measure.series("signs", signs, 2)
    if len(skews) != len(signs):
        raise measure.MeasureError(f"{len(skews)} skews against {len(signs)} signs")
    if not np.all((signs == 0) | (signs == 1)):
        raise measure.MeasureError("signs must be 0 or 1")
    if not guard > 0:
        raise measure.MeasureError("guard must be positive")
    falls = abs(skews[-1]) < abs(skews[0])
    clear = np.abs(skews) > guard
    matches = bool(np.all(signs[clear] == (skews[clear] > 0)))
    return bool(falls), matches


def model_error_pct(transistor, model_skews):
    """Largest gap between the transistor and model skews over the cycles, in percent of
    the step, which is the transistor run's first skew."""
    transistor = measure.series("transistor skews", transistor)
    model_skews = measure.series("model skews", model_skews)
    if len(transistor) != len(model_skews):
        raise measure.MeasureError(f"{len(transistor)} transistor skews against {len(model_skews)} "
                                   "model skews")
    step = transistor[0]
    if step == 0:
        raise measure.MeasureError("the step is zero")
    return float(100 * np.max(np.abs(transistor - model_skews)) / abs(step))


# model

def settled_state(table_path, folder):
    """Band and mean DAC code the model's logic settles at for N = 10."""
    cases = [case for case in modelbench.nominal_cases() if case["ndiv"] == NDIV]
    record = logicsim.run(table_path, cases, folder)[0]
    return modelbench.settled_code(record)


def model_run(table, band, code, skew, vp, scale=1.0, cycles=CYCLES):
    """Skews of the model loop with a static code, closed so that its first comparison sees skew."""
    loop = model.Loop(model.Blocks(table), ndiv=NDIV, scale=scale)
    loop.set(ring_en=1, band=band, code=code, icp=ICP)
    loop.ref_fall()
    loop.set(div_rstb=1)
    reference = model.Reference()
    loop.advance(reference.rise(2) + min(skew, 0.0) - 10e-12)
    loop.vp = vp
    model.start_at_skew(loop, reference.rise(2), skew)
    skews, _ = model.drive(loop, reference, cycles, {}, first=2)
    return skews


def ring_scale(table, band, code, fb_period):
    """Ratio of the transistor ring's open-loop frequency to the model's at one band and code."""
    if not fb_period > 0:
        raise measure.MeasureError("fb period must be positive")
    blocks = model.Blocks(table)
    return float(NDIV / fb_period / blocks.ring(band, blocks.control(code, 0.0)))


# transistor runs

def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def deck_params(band, code, tref0, tclose):
    params = {"tref0": "%g" % tref0, "tclose": "%g" % tclose,
              "ten": "%g" % T_ENABLE, "trst": "%g" % T_DIVIDER}
    for prefix, value, count in (("b", band, 3), ("c", code, 8), ("i", ICP, 3), ("n", NDIV - 8, 2)):
        params.update(("%s%d" % (prefix, i), bit) for i, bit in enumerate(bits(value, count)))
    return params


def run_deck(corner, name, params, stop):
    """Run one copy of the loop deck in its own folder; waveforms, wall and simulated time."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for deck in ("loop.cir", "fixture.spice"):
        shutil.copy(DECKS / deck, folder / deck)
    lines = [
        "* written by kaurel.loopbench",
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        ".include %s" % os.path.expandvars(KIT_CELLS),
        ".include %s" % (ROOT / "circuits" / "kaurel_core.spice"),
        ".param vdd=%g fref=%g" % (corner.vdd, FREF),
    ]
    lines += [".param %s=%s" % item for item in params.items()]
    lines += [".csparam tstep=%g" % T_STEP, ".csparam tstop=%g" % stop]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")

    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - started
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stderr:
        raise BenchError("%s failed, see %s" % (name, folder / "ngspice.log"))
    waves = rawfile.read_raw(folder / "loop.raw", ["v(ref)", "v(fb)", "v(clk_out)", "v(sign)"])
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %g s of %g s" % (name, waves["time"][-1], stop))
    return waves, wall


def rising(waves, name, level):
    return measure.crossings(waves["time"], waves["v(%s)" % name], level)


def reference_delay(corner, band, code):
    """Open-loop slice: where ref must start so that it leads the first fb edge after T_OPEN
    by the phase step, and the fb period before it."""
    waves, wall = run_deck(corner, "slice", deck_params(band, code, 0, 1.0), T_SLICE_STOP)
    level = corner.vdd / 2
    fb = rising(waves, "fb", level)
    ref = rising(waves, "ref", level)
    compared = fb[fb > T_OPEN + CLOSE_LEAD + PHASE_STEP]
    before = fb[fb > T_OPEN - 3 * PERIOD]
    if len(compared) < 1 or len(before) < 4 or len(ref) < 1:
        raise BenchError("slice: %d fb edges, %d of them compared, and %d ref edges"
                         % (len(fb), len(compared), len(ref)))
    first_ref = compared[0] - PHASE_STEP
    periods = np.diff(before)
    return {"delay": (first_ref - ref[0]) % PERIOD, "first_ref": first_ref,
            "fb_period": float(np.mean(periods)), "period_change": float(periods[-1] - periods[0]),
            "wall_s": wall, "sim_s": float(waves["time"][-1])}


def transistor_run(corner, band, code, delay, first_ref):
    """Ten reference cycles from the first compared ref edge, with the loop closed before it."""
    close = first_ref - CLOSE_LEAD
    stop = first_ref + CYCLES * PERIOD + T_TAIL
    waves, wall = run_deck(corner, "cycles", deck_params(band, code, delay, close), stop)
    result = cycle_figures(waves, corner.vdd, first_ref)
    result.update(wall_s=wall, sim_s=float(waves["time"][-1]))
    return result


def cycle_figures(waves, vdd, first_ref):
    """Count, skews, signs and power over the ten cycles from the first compared ref edge."""
    close = first_ref - CLOSE_LEAD
    t = waves["time"]
    level = vdd / 2
    ref = rising(waves, "ref", level)
    ref = ref[ref > close][:CYCLES]
    if len(ref) < CYCLES:
        raise BenchError("cycles: %d ref edges after closing" % len(ref))
    if abs(ref[0] - first_ref) > 0.1 * CLOSE_LEAD:
        raise BenchError("cycles: first ref edge at %g s, placed at %g s" % (ref[0], first_ref))
    fb = rising(waves, "fb", level)
    out = rising(waves, "clk_out", level)

    per_ref, per_fb = cycle_counts(ref, fb, out, PERIOD)
    result = {
        "ref": ref, "per_ref": per_ref, "per_fb": per_fb,
        "count_ok": bool(np.all(per_ref == 1) and np.all(per_fb == NDIV)),
        "vp_v": float(np.interp(ref[0], t, waves["v(xcore.vp)"])),
        "vcm_v": float(np.interp(ref[0], t, waves["v(xcore.vcm)"])),
    }
    if result["count_ok"]:
        result["skews"] = closing_skews(ref, fb, PERIOD)
        result["signs"] = measure.sample_at(t, waves["v(sign)"], ref + PERIOD / 2, level).astype(float)
        result["falls"], result["matches"] = correction(result["skews"], result["signs"])

    supplies = {name: (np.full_like(t, vdd), -waves["i(%s)" % source])
                for name, source in SUPPLIES}
    result["power"] = measure.average_power(t, supplies, ref[0], ref[0] + CYCLES * PERIOD)
    return result


# bench

def block_table(corner, given):
    if given:
        return blocks.load(given), Path(given), None
    started = time.monotonic()
    table = blocks.characterise(corner.header, corner.netlist, corner.folder / "blocks",
                                corner.vdd, corner.name)
    path = corner.folder / "blocks.json"
    blocks.save(table, path)
    return blocks.load(path), path, time.monotonic() - started


def skewed_runs(corner, table, band, code, skews_ps):
    """Settling runs with the sign flop behind the skew fixture, one for each skew in ps.

    A positive skew slows the flop's up input, so the loop should settle with fb that much
    behind ref; a negative one slows dn.
    """
    labels = ["up" if skew > 0 else "dn" for skew in skews_ps]
    if 0 in skews_ps or len(set(labels)) != len(labels):
        raise BenchError("give at most one positive and one negative skew, and no zero")

    grid, sizing, wall = signskew.size(corner.header, corner.netlist, corner.vdd, corner.folder / "sizing")
    print("sizing_wall_s = %.0f" % wall)
    for extra, skew in zip(grid, sizing):
        print("sizing_skew_%gum_ps = %.2f" % (extra, skew * 1e12))

    spurs = []
    for label, skew_ps in zip(labels, skews_ps):
        extra = signskew.extra_length(skew_ps * 1e-12, grid, sizing)
        print("%s_sign_skew_ps = %.2f" % (label, skew_ps))
        print("%s_fixture_extra_um = %.3f" % (label, abs(extra)))
        settled = settling.run(corner, table, band, code, corner.folder / ("settling_" + label),
                               sign_extra=extra)
        for name, value in settled["figures"].items():
            print("%s_%s = %s" % (label, name, value))
        print("%s_locked_cycles = %d" % (label, settled["locked_cycles"]))
        spurs.append(float(settled["figures"]["spur_dbc"]))
    print("worst_spur_dbc = %.2f" % max(spurs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="a block table to use in place of the block simulations")
    parser.add_argument("--sign-skew", type=float, nargs="+", metavar="PS",
                        help="settling runs only, with the sign flop's inputs skewed by each value")
    args = parser.parse_args(argv)
    corner = Corner(os.environ)
    started = time.monotonic()

    # block simulations and the model's settled state
    table, table_path, blocks_wall = block_table(corner, args.table)
    if blocks_wall is not None:
        print("blocks_wall_s = %.0f" % blocks_wall)
    model_band, model_code = settled_state(table_path, corner.folder / "model")
    print("model_band = %d" % model_band)
    print("model_code = %.1f" % model_code)

    # The ten cycles use kaurel_core, whose sign flop has no fixture in front of it, so a
    # skewed bench stops after its settling runs.
    if args.sign_skew:
        skewed_runs(corner, table, model_band, model_code, args.sign_skew)
        print("loop bench: skewed sign flop, so the ten cycles on transistors are not run",
              file=sys.stderr)
        print("bench_wall_s = %.0f" % (time.monotonic() - started))
        return 0

    # settling run
    settled = settling.run(corner, table, model_band, model_code, corner.folder / "settling")
    for name, value in settled["figures"].items():
        print("%s = %s" % (name, value))
    print("locked_cycles = %d" % settled["locked_cycles"])
    state = settled["state"]
    band = int(state["band"])
    code = int(round(state["code_mean"]))
    if not (0 <= band < 8 and 0 <= code < 256):
        raise BenchError("settled state band %d code %d is out of range" % (band, code))
    print("band = %d" % band)
    print("code = %d" % code)

    # ten cycles on transistors, ref placed from an open-loop slice
    placed = reference_delay(corner, band, code)
    print("slice_sim_ns = %.1f" % (placed["sim_s"] * 1e9))
    print("slice_wall_s = %.0f" % placed["wall_s"])
    print("slice_fb_period_ps = %.1f" % (placed["fb_period"] * 1e12))
    print("slice_fb_period_change_ps = %.2f" % (placed["period_change"] * 1e12))
    run = transistor_run(corner, band, code, placed["delay"], placed["first_ref"])
    print("tran_sim_ns = %.1f" % (run["sim_s"] * 1e9))
    print("tran_wall_s = %.0f" % run["wall_s"])
    print("tran_vp_v = %.4f" % run["vp_v"])
    print("tran_vcm_v = %.4f" % run["vcm_v"])
    for k, (fbs, outs) in enumerate(zip(run["per_ref"], run["per_fb"]), 1):
        print("tran_fb_edges_c%02d = %d" % (k, fbs))
        print("tran_out_periods_c%02d = %d" % (k, outs))
    print("count_ok = %d" % run["count_ok"])
    for name, _ in SUPPLIES:
        print("power_%s_mw = %.3f" % (name, run["power"][name] * 1e3))

    failed = []
    if not run["count_ok"]:
        failed.append("the count is wrong")
    else:
        skews = run["skews"]
        for k, (skew, sign) in enumerate(zip(skews, run["signs"]), 1):
            print("tran_skew_c%02d_ps = %.1f" % (k, skew * 1e12))
            print("tran_sign_c%02d = %d" % (k, sign))
        print("tran_step_error_ps = %.1f" % ((skews[0] - PHASE_STEP) * 1e12))
        sign_ok = run["falls"] and run["matches"]
        print("sign_ok = %d" % sign_ok)
        if not run["falls"]:
            failed.append("the skew's magnitude did not fall")
        if not run["matches"]:
            failed.append("the sign flop disagreed with the skew's sign")

        # The model's ring is scaled to the transistor ring's open-loop frequency at this
        # code, because the static code leaves a frequency offset that the integral path
        # would null in lock, and it would otherwise read as a gap in the step response.
        vp = float(state["vp_v"])
        scale = ring_scale(table, band, code, placed["fb_period"])
        print("model_scale = %.5f" % scale)
        predicted = model_run(table, band, code, skews[0], vp, scale)
        for k, skew in enumerate(predicted, 1):
            print("model_skew_c%02d_ps = %.1f" % (k, skew * 1e12))
        error = model_error_pct(skews, predicted)
        unscaled = model_error_pct(skews, model_run(table, band, code, skews[0], vp))
        print("model_error_unscaled_pct = %.1f" % unscaled)

    # the transistor run's figures of the limits file stand only on the right count and sign
    if failed:
        print("loop bench: ten cycles on transistors: %s, so power_mw and model_error_pct are not given"
              % " and ".join(failed), file=sys.stderr)
    else:
        print("power_mw = %.3f" % (run["power"]["total"] * 1e3))
        print("model_error_pct = %.1f" % error)
    print("loop bench: spur_transistor_dbc is not taken, because the phase step settles inside "
          "the ten cycles and its transient would read as a spur", file=sys.stderr)
    print("bench_wall_s = %.0f" % (time.monotonic() - started))
    return 0


def cli():
    try:
        return main()
    except (BenchError, rawfile.RawFileError, measure.MeasureError, TableError, SimulationError,
            ModelError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
