"""Loop bench: a settling run on blocks fitted at this corner, and ten reference cycles on transistors, stepped beside it and in lock after it."""

import argparse
import os
import resource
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
COMMITTED = ROOT / "tests" / "cases"      # block tables of each corner, as the logic bench reads

FREF = 100e6
PERIOD = 1 / FREF
NDIV = 10
ICP = 3              # the icp register's reset value
PHASE_STEP = 0.5e-9
CYCLES = 10
SIGN_GUARD = 20e-12
SDM_BITS = 14        # the modulator's fraction bits
SUPPLIES = (("vdda", "vsa"), ("vddd", "vsd"), ("vddo", "vso"))

# sequence of both transistor runs
# The ring starts after the DAC has taken its code on the first falling edge of ref,
# so its phase at closing does not depend on where ref was placed.
T_ENABLE = 16e-9
T_DIVIDER = 24e-9
T_STEP = 5e-12

# The loop closes CLOSE_LEAD before the first compared ref edge, which is the first to
# lead an fb edge by the run's skew after T_OPEN, so that no earlier ref edge follows the
# closing. The bias settles for about 80 ns after the ring starts, and until then the fb
# period still moves by several ps a cycle, so T_OPEN is 84 ns after T_ENABLE. Each run
# pauses at T_PROBE with ref low, takes the fb edges of the PROBE_SPAN before it, and moves
# ref to the compared edge before it goes on.
T_OPEN = 100e-9
CLOSE_LEAD = 2e-9
T_PROBE = 96e-9
PROBE_SPAN = 32e-9
DITHER_CYCLES = 16
T_SLICE = 100e-9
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
    """Band, mean DAC code and pump code the model's logic settles at for N = 10."""
    cases = [case for case in modelbench.nominal_cases() if case["ndiv"] == NDIV]
    record = logicsim.run(table_path, cases, folder)[0]
    band, code, icp = modelbench.settled_code(record)
    if not (int(icp) == icp and 0 <= icp < model.ICP_CODES):
        raise BenchError("%s: icp %r is not 0 to %d" % (record["name"], icp, model.ICP_CODES - 1))
    return band, code, int(icp)


def model_run(table, band, code, skew, vp, scale=1.0, cycles=CYCLES, icp=ICP):
    """Skews of the model loop with a static code, closed so that its first comparison sees skew."""
    loop = model.Loop(model.Blocks(table), ndiv=NDIV, scale=scale)
    loop.set(ring_en=1, band=band, code=code, icp=icp)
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


def deck_params(band, icp):
    params = {"tref0": "0", "tclose": "1", "ten": "%g" % T_ENABLE, "trst": "%g" % T_DIVIDER}
    for prefix, value, count in (("b", band, 3), ("i", icp, 3), ("n", NDIV - 8, 2)):
        params.update(("%s%d" % (prefix, i), bit) for i, bit in enumerate(bits(value, count)))
    return params


def probe_params(vdd, skew):
    """Control values of one run: the probe and the placement of ref skew ahead of fb."""
    stop = T_OPEN + CLOSE_LEAD + max(skew, 0.0) + 1.1 * PERIOD + CYCLES * PERIOD + T_TAIL
    return {"tstep": T_STEP, "tstop": stop, "tprobe": T_PROBE, "tfrom": T_PROBE - PROBE_SPAN,
            "topen": T_OPEN, "closelead": CLOSE_LEAD, "skew": skew, "span": CYCLES * PERIOD + T_TAIL,
            "vhalf": vdd / 2, "vsupply": vdd, "refhigh": PERIOD / 2 - 100e-12, "refperiod": PERIOD}


def dither(code, cycles):
    """Codes of a first-order modulator at a fractional code, one a step.

    The accumulator starts half full, so that the code error summed over any run of
    cycles stays within half a step.
    """
    if not 0 <= code <= model.CODES - 1:
        raise BenchError("code %.3f is outside 0 to %d" % (code, model.CODES - 1))
    base = int(np.floor(code))
    fraction = code - base
    codes, accumulator = [], 0.5
    for _ in range(cycles):
        accumulator += fraction
        carry = accumulator >= 1
        accumulator -= carry
        codes.append(min(base + carry, model.CODES - 1))
    return codes


def modulator_codes(target, fraction, cycles):
    """code and code_fall of the logic's modulator over cycles, at a code fraction.

    The fraction is taken to the accumulator's 14 bits and the residue starts at zero,
    as kaurel_sdm leaves it after reset, so at 0.5 code is the lower neighbour and
    code_fall the upper one. The whole code is the one that puts the mean of both
    nearest the target.
    """
    if not 0 <= fraction < 1:
        raise BenchError("fraction %r is not in 0 to 1" % fraction)
    if not 0 <= target <= model.CODES - 1:
        raise BenchError("code %r is outside 0 to %d" % (target, model.CODES - 1))
    one = 1 << SDM_BITS
    step = int(round(fraction * one))
    if step == one:
        raise BenchError("fraction %r rounds to a whole code" % fraction)
    base = int(np.floor(target - step / one + 0.5))
    if not 0 <= base < model.CODES:
        raise BenchError("code %d is outside 0 to %d" % (base, model.CODES - 1))
    codes, falls, residue = [], [], 0
    for _ in range(cycles):
        for half in (codes, falls):
            residue += step
            carry = residue >= one
            residue -= carry * one
            half.append(min(base + carry, model.CODES - 1))
    return codes, falls


def code_states(held, codes):
    """d_state table: held until the loop closes, then one of codes at each ref edge,
    repeating from the first. Each output is a bit's complement, as the bench's inverters
    take them."""
    for code in [held] + list(codes):
        if not (int(code) == code and 0 <= code < model.CODES):
            raise BenchError("code %r is not 0 to %d" % (code, model.CODES - 1))
    states = [held] + list(codes)
    lines = []
    for state, code in enumerate(states):
        following = state + 1 if state + 1 < len(states) else min(1, len(states) - 1)
        outputs = " ".join("%ds" % (1 - bit) for bit in reversed(bits(int(code), 8)))
        lines += ["%d %s %d -> %d" % (state, outputs, level, following) for level in (0, 1)]
    return "\n".join(lines) + "\n"


CODE_SOURCE = """* DAC code states, stepped on ref and held while the loop is open
aclk [ref penin] [dref dopen] code_bridge_in
.model code_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
acode [dopen] dref dopen [d7 d6 d5 d4 d3 d2 d1 d0] code_states
.model code_states d_state clk_delay=20p reset_delay=20p state_file="code_states.txt" reset_state=0

* code_fall states, stepped on the falling edge after code's, as the logic launches them
arefb dref drefb code_not
.model code_not d_inverter rise_delay=5p fall_delay=5p
afall [dopen] drefb dopen [f7 f6 f5 f4 f3 f2 f1 f0] code_fall_states
.model code_fall_states d_state clk_delay=20p reset_delay=20p state_file="code_fall_states.txt" reset_state=0

aout [d7 d6 d5 d4 d3 d2 d1 d0 f7 f6 f5 f4 f3 f2 f1 f0]
+ [c7in c6in c5in c4in c3in c2in c1in c0in cf7in cf6in cf5in cf4in cf3in cf2in cf1in cf0in] code_bridge_out
.model code_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""


def start_deck(corner, name, band, icp, skew, held, codes, falls=None, stop=None):
    """Write one copy of the loop deck in its own folder and start it; code_fall steps
    through falls, or through codes if none are given. With stop, it runs open loop to
    that time and no further."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("probe.txt", "loop.raw"):
        (folder / stale).unlink(missing_ok=True)
    for deck in ("loop.cir", "fixture.spice"):
        shutil.copy(DECKS / deck, folder / deck)
    (folder / "loop_code.spice").write_text(CODE_SOURCE)
    (folder / "code_states.txt").write_text(code_states(held, codes))
    (folder / "code_fall_states.txt").write_text(code_states(held, codes if falls is None else falls))
    lines = [
        "* written by kaurel.loopbench",
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        ".include %s" % os.path.expandvars(KIT_CELLS),
        ".include %s" % (ROOT / "circuits" / "kaurel_core.spice"),
        ".param vdd=%g fref=%g" % (corner.vdd, FREF),
    ]
    lines += [".param %s=%s" % item for item in deck_params(band, icp).items()]
    controls = probe_params(corner.vdd, skew)
    if stop is not None:
        controls.update(tstop=stop, tprobe=2 * stop)
    lines += [".csparam %s=%.9g" % item for item in controls.items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "loop.cir"], cwd=folder, stdout=log, stderr=err)
    return {"name": name, "folder": folder, "process": process, "started": time.monotonic(),
            "started_at": time.time()}


def read_probe(run):
    """Mean fb period of the probe in s, once the run has written it."""
    path = run["folder"] / "probe.txt"
    while True:
        done = run["process"].poll() is not None
        if path.is_file():
            text = path.read_text()
            if text.endswith("\n"):
                return parse_probe(text)
        if done:
            raise BenchError("%s ended before its probe, see %s" % (run["name"], run["folder"] / "ngspice.log"))
        time.sleep(1)


def parse_probe(text):
    words = text.split()
    if len(words) != 2 or words[0] != "probe":
        raise BenchError("probe line %r is not 'probe PERIOD_PS'" % text.strip())
    try:
        period = float(words[1]) * 1e-12
    except ValueError:
        raise BenchError("probe period %r is not a number" % words[1]) from None
    if not 0.5 * PERIOD < period < 2 * PERIOD:
        raise BenchError("probe fb period %g s is far from the reference period" % period)
    return period


def finish_deck(run, vdd):
    """Wait for one run; waveforms, wall time and its placement checked against the probe."""
    returncode = run["process"].wait()
    folder = run["folder"]
    # A run may have ended long before it is waited for (the stepped one beside the
    # settling run), so its wall time runs to its last write of the waveforms.
    raw = folder / "loop.raw"
    wall = (raw.stat().st_mtime if raw.is_file() else time.time()) - run["started_at"]
    if returncode != 0 or "rror" in (folder / "ngspice.err").read_text():
        raise BenchError("%s failed, see %s" % (run["name"], folder / "ngspice.err"))
    waves = rawfile.read_raw(folder / "loop.raw", ["v(ref)", "v(fb)", "v(clk_out)", "v(sign)", "v(penin)"])
    level = vdd / 2
    closed = measure.crossings(waves["time"], waves["v(penin)"], level, rising=False)
    if len(closed) != 1:
        raise BenchError("%s: the loop closed %d times" % (run["name"], len(closed)))
    # pump_en's source falls over 100 ps from the closing time
    first_ref = closed[0] - 50e-12 + CLOSE_LEAD
    stop = first_ref + CYCLES * PERIOD + T_TAIL
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %g s of %g s" % (run["name"], waves["time"][-1], stop))
    fb = rising(waves, "fb", level)
    open_fb = fb[(fb > T_OPEN - 3 * PERIOD) & (fb < closed[0])]
    if len(open_fb) < 3:
        raise BenchError("%s: %d fb edges between %g s and closing" % (run["name"], len(open_fb), T_OPEN - 3 * PERIOD))
    periods = np.diff(open_fb)
    return {"waves": waves, "wall_s": wall, "sim_s": float(waves["time"][-1]), "first_ref": float(first_ref),
            "fb_period": float(np.mean(periods)), "period_change": float(periods[-1] - periods[0])}


def rising(waves, name, level):
    return measure.crossings(waves["time"], waves["v(%s)" % name], level)


def locking_code(table, band, scale):
    """Fractional DAC code at which the transistor ring, scale times the model's, runs at N fref."""
    if not scale > 0:
        raise measure.MeasureError("ring scale must be positive")
    blocks = model.Blocks(table)
    codes = np.arange(model.CODES)
    frequencies = scale * np.array([blocks.ring(band, blocks.control(code, 0.0)) for code in codes])
    target = NDIV * FREF
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("band %d: the ring frequency does not rise with the code" % band)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError("band %d: %g Hz is outside the transistor ring's %g to %g Hz"
                         % (band, target, frequencies[0], frequencies[-1]))
    return float(np.interp(target, frequencies, codes))


def start_stepped(corner, band, code, icp):
    """The stepped ten cycles, started at once: the band and code held, ref PHASE_STEP ahead."""
    return start_deck(corner, "cycles", band, icp, PHASE_STEP, code, [code])


def stop(run):
    run["process"].kill()
    run["process"].wait()


def ten_cycles(corner, table, band, code, icp, settled_skew, stepped=None, fraction=None):
    """The stepped and the unstepped ten cycles on transistors.

    Both start in band with the loop open and place ref at the probe. The stepped run
    holds code; it may already be running (start_stepped). The unstepped run waits for
    the stepped run's probe, which gives the transistor ring's frequency at that code, and
    then runs the modulator's codes at the fraction that puts its ring at N fref, so that
    it starts in lock with ref placed at the settled skew. With fraction, it runs the
    logic's codes at that fraction instead, next to the locking code.
    """
    if stepped is None:
        stepped = start_stepped(corner, band, code, icp)
    try:
        probe_period = read_probe(stepped)
        scale = ring_scale(table, band, code, probe_period)
        target = locking_code(table, band, scale)
        # two modulator steps a cycle, code and then code_fall
        if fraction is None:
            steps = dither(target, 2 * DITHER_CYCLES)
            codes, falls = steps[0::2], steps[1::2]
        else:
            codes, falls = modulator_codes(target, fraction, DITHER_CYCLES)
        locked = start_deck(corner, "locked", band, icp, settled_skew, codes[0], codes, falls)
    except BaseException:
        stop(stepped)
        raise
    try:
        stepped_run = finish_deck(stepped, corner.vdd)
    except BaseException:
        stop(locked)
        raise
    locked_run = finish_deck(locked, corner.vdd)
    stepped_run.update(cycle_figures(stepped_run["waves"], corner.vdd, stepped_run["first_ref"]))
    locked_run.update(cycle_figures(locked_run["waves"], corner.vdd, locked_run["first_ref"]))
    locked_run.update(locked_figures(locked_run, corner.vdd))
    locked_run.update(probe_period=probe_period, probe_scale=scale, target_code=target, codes=codes, falls=falls)
    return stepped_run, locked_run


def locked_figures(run, vdd):
    """Phase error, drift and spur of the unstepped ten cycles.

    The spur is read from the output edges of exactly the ten reference periods from the
    first compared ref edge, as in kaurel.measure.spur_dbc: each edge's phase is its offset
    from a line fitted to edge time against index, and the spur is that phase's tone every
    NDIV edges. The line leaves the loop's slow pull in, but a bend of a whole output
    cycle over the window reads near -50 dBc, and the pull here is a few ps.
    """
    if not run["count_ok"]:
        return {}
    waves = run["waves"]
    ref = run["ref"]
    out = rising(waves, "clk_out", vdd / 2)
    out = out[(out >= ref[0]) & (out < ref[0] + CYCLES * PERIOD)]
    skews = run["skews"]
    cycles = np.arange(len(skews))
    return {"phase_error": measure.static_phase_error(skews), "mean_skew": float(np.mean(skews)),
            "drift": float(skews[-1] - skews[0]), "drift_per_cycle": float(np.polyfit(cycles, skews, 1)[0]),
            "sign_reversals": int(np.count_nonzero(np.diff(run["signs"]) != 0)),
            "spur_dbc": measure.spur_dbc(out, NDIV, PERIOD)}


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

def committed_table(corner):
    """The committed block table of this corner (from a whole sign-off run), or None."""
    path = COMMITTED / ("blocks_%s.json" % corner.name)
    return path if path.is_file() else None


def block_table(corner, given, bands=None):
    """The given table, or block runs at this corner, with the ring in bands alone if given."""
    if given:
        return blocks.load(given), Path(given), None
    started = time.monotonic()
    table = blocks.characterise(corner.header, corner.netlist, corner.folder / "blocks",
                                corner.vdd, corner.name, bands=bands)
    path = corner.folder / "blocks.json"
    blocks.save(table, path)
    return blocks.load(path), path, time.monotonic() - started


def skewed_runs(corner, table, band, code, skews_ps, icp):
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
                               sign_extra=extra, icp=icp)
        for name, value in settled["figures"].items():
            print("%s_%s = %s" % (label, name, value))
        print("%s_locked_cycles = %d" % (label, settled["locked_cycles"]))
        spurs.append(float(settled["figures"]["spur_dbc"]))
    print("worst_spur_dbc = %.2f" % max(spurs))


# the settling run's figures that the limits file reads from the ten cycles
BEHAVIOURAL = {"phase_error_ps": "phase_error_behavioural_ps", "spur_dbc": "spur_behavioural_dbc"}


def time_slice(corner, band, code, icp):
    """The open-loop deck over T_SLICE alone, for its simulation speed."""
    run = start_deck(corner, "slice", band, icp, PHASE_STEP, code, [code], stop=T_SLICE)
    returncode = run["process"].wait()
    wall = time.monotonic() - run["started"]
    if returncode != 0 or "rror" in (run["folder"] / "ngspice.err").read_text():
        raise BenchError("slice failed, see %s" % (run["folder"] / "ngspice.err"))
    waves = rawfile.read_raw(run["folder"] / "loop.raw", ["v(fb)"])
    if waves["time"][-1] < T_SLICE * (1 - 1e-6):
        raise BenchError("slice stopped at %g s of %g s" % (waves["time"][-1], T_SLICE))
    print("slice_sim_ns = %.1f" % (waves["time"][-1] * 1e9))
    print("slice_wall_s = %.0f" % wall)
    print("slice_wall_s_per_ns = %.2f" % (wall / (waves["time"][-1] * 1e9)))


def print_cycles(prefix, run):
    print("%s_sim_ns = %.1f" % (prefix, run["sim_s"] * 1e9))
    print("%s_wall_s = %.0f" % (prefix, run["wall_s"]))
    print("%s_fb_period_ps = %.1f" % (prefix, run["fb_period"] * 1e12))
    print("%s_fb_period_change_ps = %.2f" % (prefix, run["period_change"] * 1e12))
    print("%s_vp_v = %.4f" % (prefix, run["vp_v"]))
    print("%s_vcm_v = %.4f" % (prefix, run["vcm_v"]))
    for k, (fbs, outs) in enumerate(zip(run["per_ref"], run["per_fb"]), 1):
        print("%s_fb_edges_c%02d = %d" % (prefix, k, fbs))
        print("%s_out_periods_c%02d = %d" % (prefix, k, outs))
    if run["count_ok"]:
        for k, (skew, sign) in enumerate(zip(run["skews"], run["signs"]), 1):
            print("%s_skew_c%02d_ps = %.1f" % (prefix, k, skew * 1e12))
            print("%s_sign_c%02d = %d" % (prefix, k, sign))


def cpu_seconds():
    """CPU time of the bench and of every run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="a block table to use in place of the block simulations")
    parser.add_argument("--sign-skew", type=float, nargs="+", metavar="PS",
                        help="settling runs only, with the sign flop's inputs skewed by each value")
    parser.add_argument("--fraction", type=float, metavar="F",
                        help="run the unstepped ten cycles at the modulator's codes for code fraction F")
    parser.add_argument("--time-slice", action="store_true",
                        help="only time %g ns of the open-loop transistor deck" % (T_SLICE * 1e9))
    args = parser.parse_args(argv)
    if args.fraction is not None:
        if args.sign_skew or args.time_slice:
            parser.error("--fraction runs the ten cycles, which --sign-skew and --time-slice leave out")
        if not 0 <= args.fraction < 1:
            parser.error("--fraction must be in 0 to 1")
    corner = Corner(os.environ)
    started = time.monotonic()

    # The model's settled state, then the block simulations. With a committed table of this
    # corner, the model on it picks the band, and the ring is run in that band alone: every
    # figure of the bench then rests on block runs made here at that band, and the six
    # other bands' runs (about 4 minutes a corner) are saved. Elsewhere every band is run.
    committed = None if args.table else committed_table(corner)
    if committed is not None:
        model_band, model_code, icp = settled_state(committed, corner.folder / "model")
        print("loop bench: the model's settled state is taken on %s, and the ring is run in band %d alone"
              % (committed.relative_to(ROOT), model_band), file=sys.stderr)
        table, table_path, blocks_wall = block_table(corner, None, bands=[model_band])
    else:
        table, table_path, blocks_wall = block_table(corner, args.table)
        model_band, model_code, icp = settled_state(table_path, corner.folder / "model")
    if blocks_wall is not None:
        print("blocks_wall_s = %.0f" % blocks_wall)
    print("model_band = %d" % model_band)
    print("model_code = %.1f" % model_code)
    print("icp = %d" % icp)

    if args.time_slice:
        time_slice(corner, model_band, int(round(model_code)), icp)
        print("bench_wall_s = %.0f" % (time.monotonic() - started))
        print("bench_cpu_s = %.0f" % cpu_seconds())
        return 0

    # The ten cycles use kaurel_core, whose sign flop has no fixture in front of it, so a
    # skewed bench stops after its settling runs.
    if args.sign_skew:
        skewed_runs(corner, table, model_band, model_code, args.sign_skew, icp)
        print("loop bench: skewed sign flop, so the ten cycles on transistors are not run",
              file=sys.stderr)
        print("bench_wall_s = %.0f" % (time.monotonic() - started))
        print("bench_cpu_s = %.0f" % cpu_seconds())
        return 0

    # The stepped ten cycles hold the model's settled band and code, which the settling run
    # is preset to, so they run beside the settling run; the unstepped ten cycles start
    # from the settling run's skew once it has ended.
    band, code = model_band, int(round(model_code))
    if not (0 <= band < 8 and 0 <= code < 256):
        raise BenchError("model state band %d code %d is out of range" % (band, code))
    stepped = start_stepped(corner, band, code, icp)
    try:
        settled = settling.run(corner, table, model_band, model_code, corner.folder / "settling", icp=icp)
    except BaseException:
        stop(stepped)
        raise
    for name, value in settled["figures"].items():
        print("%s = %s" % (BEHAVIOURAL.get(name, name), value))
    print("locked_cycles = %d" % settled["locked_cycles"])
    state = settled["state"]
    if int(state["band"]) != band:
        stop(stepped)
        raise BenchError("the settling run ended in band %d, not in its preset band %d"
                         % (state["band"], band))
    print("band = %d" % band)
    print("code = %d" % code)

    # both ten-cycle runs on transistors
    run, locked = ten_cycles(corner, table, band, code, icp, state["skew_s"], stepped, args.fraction)
    print_cycles("tran", run)
    print("count_ok = %d" % run["count_ok"])
    for name, _ in SUPPLIES:
        print("power_%s_mw = %.3f" % (name, run["power"][name] * 1e3))

    failed = []
    if not run["count_ok"]:
        failed.append("the count is wrong")
    else:
        skews = run["skews"]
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
        scale = ring_scale(table, band, code, run["fb_period"])
        print("model_scale = %.5f" % scale)
        predicted = model_run(table, band, code, skews[0], vp, scale, icp=icp)
        for k, skew in enumerate(predicted, 1):
            print("model_skew_c%02d_ps = %.1f" % (k, skew * 1e12))
        error = model_error_pct(skews, predicted)
        unscaled = model_error_pct(skews, model_run(table, band, code, skews[0], vp, icp=icp))
        print("model_error_unscaled_pct = %.1f" % unscaled)

    # the unstepped run, started in lock at the settled skew
    print("locked_probe_scale = %.5f" % locked["probe_scale"])
    print("locked_target_code = %.3f" % locked["target_code"])
    print("locked_codes = %s" % " ".join(str(c) for c in locked["codes"][:CYCLES + 1]))
    print("locked_codes_fall = %s" % " ".join(str(c) for c in locked["falls"][:CYCLES + 1]))
    if args.fraction is not None:
        mean = np.mean(locked["codes"] + locked["falls"])
        print("locked_fraction = %g" % args.fraction)
        print("locked_mean_code = %.4f" % mean)
        print("locked_code_offset = %.4f" % (mean - locked["target_code"]))
    print("locked_start_skew_ps = %.2f" % (state["skew_s"] * 1e12))
    print_cycles("locked", locked)
    print("locked_count_ok = %d" % locked["count_ok"])
    if locked["count_ok"]:
        print("locked_mean_skew_ps = %.2f" % (locked["mean_skew"] * 1e12))
        print("locked_drift_ps = %.2f" % (locked["drift"] * 1e12))
        print("locked_drift_ps_per_cycle = %.2f" % (locked["drift_per_cycle"] * 1e12))
        print("locked_sign_reversals = %d" % locked["sign_reversals"])
        print("locked_power_mw = %.3f" % (locked["power"]["total"] * 1e3))
        print("phase_error_ps = %.2f" % (locked["phase_error"] * 1e12))
        print("spur_dbc = %.2f" % locked["spur_dbc"])
    else:
        print("loop bench: unstepped ten cycles on transistors: the count is wrong, so phase_error_ps "
              "and spur_dbc are not given", file=sys.stderr)

    # the stepped run's figures of the limits file stand only on the right count and sign
    if failed:
        print("loop bench: ten cycles on transistors: %s, so power_mw and model_error_pct are not given"
              % " and ".join(failed), file=sys.stderr)
    else:
        print("power_mw = %.3f" % (run["power"]["total"] * 1e3))
        print("model_error_pct = %.1f" % error)
    print("bench_wall_s = %.0f" % (time.monotonic() - started))
    print("bench_cpu_s = %.0f" % cpu_seconds())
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
