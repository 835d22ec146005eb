"""Logic bench: the Icarus reset test, and cases that close the logic's loops around the model."""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from kaurel import blocks as block_tables, cputime, logicsim, model
from kaurel.logicsim import (BAND, COUNT, CTRL, CTRL_AUTO, CTRL_EN, CTRL_HOLD, ICP, KI, NDIV,
                             SimulationError)

ROOT = logicsim.ROOT
TOP = logicsim.TOP
CORNERS = ("tt", "ss_hot", "ff_cold")
SEQUENCER = ROOT / "rtl" / "kaurel_seq.sv"
ICP_TABLE = ROOT / "rtl" / "kaurel_icp_table.sv"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_reset.sv"
JOBS = 2

# counting window of the search and the lock rules, in ref cycles
WINDOW = 32
TARGET = 32

# case lengths in ref cycles
SEARCH_CYCLES = 600
LOCK_CYCLES = 1500          # reset release to lock declared, at most
SWEEP_STEPS = 8             # scales across one band step
SWEEP_NDIVS = (10, 8)
SWEEP_HOLD = 128            # cycles kept after lock; the code is averaged over the last half
HOLD_TOLERANCE = 0.25       # LSB between the target and the ring at the mean code in lock
FAIL_HOLD = 1000            # 10 us with band and code fixed after cal_fail
FAIL_MARGIN = 0.1           # ring 10 % past the reach of the outer band
SETTLE_BEFORE_ACTION = 100  # cycles in lock before a disturbance
LOCKED_RUN = 3000
STEP_RUN = 1000
STOP_RUN = 400
LOSS_WITHIN = 4 * WINDOW    # a stopped fb reads 0 at the latest in the second full window
RESTART_WITHIN = 2
REFUSALS = ((KI, 7), (KI, 16), (KI, 255), (NDIV, 7), (NDIV, 11))
REGISTER_NAMES = {KI: "ki", NDIV: "ndiv", BAND: "band"}
STOPPED = 1e-9              # ring frequencies times this once fb is stopped
FRACTION = 14               # accumulator bits below the code

# lock sweeps: reset release to lock within the lock budget, 4.5 us
LOCK_BUDGET = 450
CODE_SWEEP = 20             # targets 0.05 code apart across one code
BAND_SWEEP_STEP = 1.005     # ring scale steps across one band step
MANUAL_ICP = 1              # written with auto 0

# ring gains against the committed table's, at the lock point of 1.0 GHz at tt
RING_GAINS = (0.7, 0.8, 0.9, 1.0, 1.12, 1.25, 1.4, 1.6, 1.8)
GAIN_NDIVS = (10, 8)
GAIN_HOLD = 64              # cycles kept after lock; the code is averaged over them
FALLBACK_GAIN = 0.02        # a ring this flat leaves the two gain counts alike


class BenchError(RuntimeError):
    """The bench could not run or could not read what it ran."""


# reading the design and the reset test

def sequencer_constant(text, name):
    """An integer localparam of the sequencer, read from its source."""
    found = re.findall(r"localparam\s+int\s+%s\s*=\s*(\d+)\s*;" % re.escape(name), text)
    if len(found) != 1:
        raise BenchError("sequencer: localparam %s found %d times" % (name, len(found)))
    return int(found[0])


def unknown_outputs(text):
    """The reset test's count of outputs that were ever unknown after reset."""
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError("reset test: %d lines 'unknown_outputs = N'" % len(found))
    return int(found[0])


def reset_test(folder, rtl=ROOT / "rtl"):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tb_reset.vvp"
    sources = [str(path) for path in logicsim.sources(rtl)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_reset",
                               str(RESET_TEST)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("reset test: iverilog failed: " + compiled.stderr.strip())
    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_reset.log").write_text(ran.stdout + ran.stderr)
    count = unknown_outputs(ran.stdout)
    # the test ends in $fatal when it counts unknowns, which is its verdict and not a crash
    if ran.returncode != 0 and count == 0:
        raise BenchError("reset test: vvp exited with %d" % ran.returncode)
    return count


def icp_entries(text):
    """The icp table's entries, {(ndiv, band, code region): icp}, and the bits of its code region."""
    width = re.findall(r"logic \[(\d+):0\] region;", text)
    found = re.findall(r"^\s*(\d+)'b([01]+): (?:icp|listed) = 3'd([0-7]);\s*$", text, re.M)
    if len(width) != 1:
        raise BenchError("icp table: no single region declaration")
    bits = int(width[0]) + 1
    entries = {}
    for size, pattern, icp in found:
        if int(size) != 5 + bits or len(pattern) != 5 + bits:
            raise BenchError("icp table: entry %s'b%s is not %d bits" % (size, pattern, 5 + bits))
        index = int(pattern, 2)
        entries[(8 + (index >> (3 + bits)), (index >> bits) & 7, index & ((1 << bits) - 1))] = int(icp)
    expected = {(ndiv, band, region) for ndiv in (8, 9, 10) for band in range(model.BANDS)
                for region in range(1 << bits)}
    if set(entries) != expected or len(found) != len(entries):
        raise BenchError("icp table: %d entries for N 8 to 10, %d bands and %d regions"
                         % (len(found), model.BANDS, 1 << bits))
    return entries, bits


def table_icp(table, ndiv, band, preset):
    entries, bits = table
    return entries[(ndiv, band, preset >> (8 - bits))]


def listed_misses(text):
    """Case names listed as known misses, one a line with its reason after the name."""
    names = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise BenchError("listed misses, line %d: %s has no reason" % (number, name))
        names[name] = reason.strip()
    return names


# figures from the block tables

class BentBlocks(model.Blocks):
    """Block figures whose ring gain is `gain` times the table's at one control current.

    Every band's log-log curve is bent about the pivot current by that factor, so the
    ring runs at the table's frequency there while its gain and exponent scale.
    """

    def __init__(self, table, gain, pivot_a):
        super().__init__(table)
        if not gain > 0 or not pivot_a > 0:
            raise BenchError("ring gain %r about %r A is unusable" % (gain, pivot_a))
        self.bend = float(gain)
        self.pivot = float(pivot_a)

    def ring(self, band, current):
        f = super().ring(band, current)
        f0 = super().ring(band, self.pivot)
        return f0 * (f / f0) ** self.bend


def _make_icp_table():
    spec = importlib.util.spec_from_file_location("make_icp_table", ROOT / "tools" / "make_icp_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bandwidth_estimate(blocks, band, code, ndiv, icp):
    """The pump rule's estimate of the model's bandwidth at 100 and at 10 ps (Hz), at a
    fractional code where the ring runs at N times the reference.

    The case's frequency scale is taken from that, so that a target placed during the
    run counts too.
    """
    low = int(np.clip(np.floor(code), 0, model.CODES - 2))
    kico = (1 - (code - low)) * blocks.kico(band, low) + (code - low) * blocks.kico(band, low + 1)
    kico *= ndiv * model.FREF / ring_hz(blocks, band, code)
    rule = _make_icp_table()
    pump = 0.5 * (blocks.up[icp] + blocks.dn[icp])
    return rule.estimate_at(blocks, kico, ndiv, pump)


def in_window(low, high):
    return logic_window[0] <= low and high <= logic_window[1]


logic_window = (4.0e6, 5.4e6)

def band_counts(blocks, ndiv, codes, scale=1.0):
    """Expected 32-cycle count of each band over the codes given, proportional path at rest."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise BenchError("no codes to count at")
    currents = blocks.control(codes, 0.0)
    return [WINDOW * scale * float(np.mean(blocks.ring(band, currents))) / (ndiv * model.FREF)
            for band in range(model.BANDS)]


def search_bands(counts):
    """Bands the search may end on: the band whose count is nearest 32, and any other within
    two counts of its distance, because each window reads its band to within one count."""
    distances = [abs(count - TARGET) for count in counts]
    best = min(distances)
    return [band for band, distance in enumerate(distances) if distance < best + 2]


def ring_hz(blocks, band, code, scale=1.0):
    """Ring frequency at a band and a code (fractional codes interpolate), vp at rest."""
    low = int(np.clip(np.floor(code), 0, model.CODES - 2))
    share = code - low
    f_low, f_high = (float(blocks.ring(band, blocks.control(c, 0.0))) for c in (low, low + 1))
    return scale * (f_low + share * (f_high - f_low))


def scale_for(blocks, band, code, ndiv):
    """Ring scale that puts N times the reference at this band and code."""
    return ndiv * model.FREF / ring_hz(blocks, band, code)


def nearest_code(blocks, band, ndiv, scale=1.0):
    frequencies = [ring_hz(blocks, band, code, scale) for code in range(model.CODES)]
    return int(np.argmin(np.abs(np.array(frequencies) - ndiv * model.FREF)))


# per-cycle records

def search_steps(samples):
    """Band moves of the search: (cycle, band before, band after, count read on the port).

    The count register holds the window that moved the band on the edge that moves it.
    """
    steps = []
    for k in range(1, len(samples["band"])):
        if samples["pump_en"][k]:
            break
        if samples["div_rstb"][k - 1] and samples["div_rstb"][k] \
                and samples["band"][k] != samples["band"][k - 1]:
            steps.append((k, samples["band"][k - 1], samples["band"][k], samples["rdata"][k]))
    return steps


def wrong_steps(steps, short=0):
    """Steps against the rule: a count above its window's target moves to a lower band,
    below it to a higher one. The first short steps count 16-cycle windows against 16."""
    wrong = []
    for index, (k, before, after, count) in enumerate(steps):
        target = TARGET // 2 if index < short else TARGET
        if (count > target and after >= before) or (count < target and after <= before):
            wrong.append((k, before, after, count))
    return wrong


def first(values, start=0, level=1):
    for k in range(max(0, start), len(values)):
        if values[k] == level:
            return k
    return None


def drops(values, start):
    """Cycles from start on where a level that should hold has fallen."""
    return [k for k in range(start, len(values)) if not values[k]]


# cocotb side

class Driver(logicsim.Driver):
    """The loop model's driver, with actions on the register port and the ring during a run.

    An action fires on the rising edge `after` cycles past its reference: reset, the previous
    action, the first locked cycle after the previous action, or the next closing of the loop.
    """

    def __init__(self, dut, blocks):
        super().__init__(dut, blocks)
        self.actions = []

    async def run(self, scenario, actions=()):
        self.samples = {key: [] for key in ("band", "code", "code_fall", "locked", "cal_fail", "err", "pump_en",
                                            "ring_en", "div_rstb", "ndiv", "rdata", "unknown", "icp",
                                            "bias_fast", "top")}
        self.accumulator = logicsim._find(self.dut, logicsim.ACCUMULATOR_PATHS)
        self.actions = [dict(action) for action in actions]
        self.fired = []
        self.reference = None
        self.scanned = 0
        self.port_free = logicsim.RESET_CYCLES + logicsim.PORT_WAIT \
            + 2 * len(logicsim.register_writes(scenario)) + 1
        self.ndiv = scenario["ndiv"]
        record = await super().run(scenario)
        record["samples"] = self.samples
        record["fired"] = self.fired
        record["unfired"] = [action["kind"] for action in self.actions]
        return record

    async def outputs(self, in_reset):
        values = await super().outputs(in_reset)
        try:
            rdata = int(self.dut.rdata.value)
            unknown = 0
        except ValueError:
            rdata, unknown = -1, int(not in_reset)
        for name in ("band", "code", "locked", "cal_fail", "err", "pump_en", "ring_en", "div_rstb",
                     "ndiv", "icp", "bias_fast"):
            self.samples[name].append(values[name])
        acc = logicsim._value(self.accumulator) if self.accumulator is not None else None
        self.samples["top"].append(None if acc is None else acc >> FRACTION)
        self.samples["rdata"].append(rdata)
        self.samples["unknown"].append(unknown)
        self.ndiv = values["ndiv"]
        self.watch()
        return values

    async def code_fall(self, in_reset):
        value = await super().code_fall(in_reset)
        self.samples["code_fall"].append(value)
        return value

    def watch(self):
        """Find the reference cycle of the next action in the samples taken so far."""
        if not self.actions or self.reference is not None:
            return
        since = self.actions[0].get("since", "previous")
        last = self.fired[-1][0] if self.fired else 0
        s = self.samples
        if since in ("reset", "previous"):
            self.reference = 0 if since == "reset" else last
            return
        for k in range(max(self.scanned, last), len(s["band"])):
            if (since == "lock" and s["locked"][k]) or \
                    (since == "close" and k > 0 and s["pump_en"][k] and not s["pump_en"][k - 1]):
                self.reference = k
                break
        self.scanned = len(s["band"])

    def advance(self, loop, t):
        k = t * model.FREF
        if abs(k - round(k)) < 0.25:
            self.act(loop, int(round(k)))
        super().advance(loop, t)

    def due(self, k):
        if not self.actions or self.reference is None:
            return False
        return k >= max(self.port_free, self.reference + self.actions[0].get("after", 0))

    def act(self, loop, k):
        while self.due(k):
            action = self.actions.pop(0)
            self.reference = None
            kind = action["kind"]
            if kind == "write":
                self.dut.we.value = 1
                self.dut.addr.value = action["addr"]
                self.dut.wdata.value = action["data"]
            elif kind == "observe":
                self.dut.addr.value = action["addr"]
            elif kind == "scale":
                loop.scale *= action["by"]
            elif kind == "place":
                band = self.samples["band"][-1]
                loop.scale = scale_for(self.blocks, band, action["code"], self.ndiv)
            else:
                raise SimulationError("unknown action %s" % kind)
            self.fired.append((k, kind))
            self.scanned = k
            # the next action may be due on the same edge
            self.watch()


def _cocotb_test():
    import cocotb

    @cocotb.test()
    async def logic_cases(dut):
        blocks = model.Blocks(block_tables.load(os.environ["KAUREL_TABLE"]))
        cases = json.loads(Path(os.environ["KAUREL_CASES"]).read_text())
        out = Path(os.environ["KAUREL_RECORDS"])
        driver = Driver(dut, blocks)
        records = []
        for item in cases:
            driver.blocks = blocks if item.get("ring_gain") is None else \
                BentBlocks(block_tables.load(os.environ["KAUREL_TABLE"]), *item["ring_gain"])
            try:
                record = await driver.run(item["scenario"], item["actions"])
            except (SimulationError, model.ModelError) as error:
                record = {"name": item["name"], "error": str(error),
                          "samples": getattr(driver, "samples", None)}
            records.append(record)
            out.write_text(json.dumps(records))

    return logic_cases


if os.environ.get("COCOTB_TOPLEVEL") == TOP and os.environ.get("KAUREL_CASES"):
    logic_cases = _cocotb_test()


# runner side

def simulate(build_dir, folder, table_path, cases):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner
    # the runner hands its own sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    folder.mkdir(parents=True, exist_ok=True)
    cases_path = folder / "cases.json"
    records_path = folder / "records.json"
    cases_path.write_text(json.dumps(cases, indent=1))
    if records_path.exists():
        records_path.unlink()
    env = {"KAUREL_TABLE": str(Path(table_path).resolve()), "KAUREL_CASES": str(cases_path),
           "KAUREL_RECORDS": str(records_path), "COCOTB_LOG_LEVEL": "WARNING"}
    log = folder / "simulation.log"
    try:
        results = get_runner("icarus").test(test_module="kaurel.logicbench", hdl_toplevel=TOP,
                                            hdl_toplevel_lang="verilog", build_dir=build_dir,
                                            test_dir=folder, extra_env=env, log_file=log,
                                            results_xml=str(folder / "results.xml"),
                                            timescale=("1ps", "1ps"))
        total, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        raise BenchError("simulation in %s failed (%s), see %s" % (folder, error, log)) from None
    if total != 1 or failed:
        raise BenchError("simulation in %s failed, see %s" % (folder, log))
    records = json.loads(records_path.read_text())
    if len(records) != len(cases):
        raise BenchError("simulation in %s returned %d of %d records"
                         % (folder, len(records), len(cases)))
    return records


def run_all(cases, folder, build_dir, jobs=JOBS):
    """Every case on its corner's table, longest first, in `jobs` simulations at a time."""
    groups = []
    for corner in CORNERS:
        mine = sorted((c for c in cases if c["corner"] == corner),
                      key=lambda c: -c["scenario"]["cycles"])
        parts = [mine[j::jobs] for j in range(jobs)]
        groups += [(corner, j, part) for j, part in enumerate(parts) if part]
    records = {}
    errors = []
    pending = list(groups)
    lock = threading.Lock()

    def work():
        while True:
            with lock:
                if not pending or errors:
                    return
                corner, j, part = pending.pop(0)
            try:
                found = simulate(build_dir, folder / ("%s_%d" % (corner, j)), table_path(corner), part)
                with lock:
                    records.update({c["name"]: r for c, r in zip(part, found)})
            except Exception as error:
                with lock:
                    errors.append(error)

    threads = [threading.Thread(target=work) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return [records[case["name"]] for case in cases]


def table_path(corner):
    return ROOT / "tests" / "cases" / ("blocks_%s.json" % corner)


def load_blocks(corner):
    return model.Blocks(block_tables.load(table_path(corner)))


# cases

def case(name, corner, check, actions=(), expect=None, ring_gain=None, **fields):
    return {"name": name, "corner": corner, "check": check,
            "scenario": logicsim.scenario(name=name, trace=False, **fields),
            "actions": list(actions), "expect": dict(expect or {}), "ring_gain": ring_gain}


def build_cases(tables, constants):
    cases = []
    tt = tables["tt"]
    mid_codes = (constants["MID"], constants["MID"] + 1)

    # search direction and end band
    for corner in CORNERS:
        for n in (8, 9, 10):
            cases.append(case("search_%s_n%d" % (corner, n), corner, "search", ndiv=n,
                              cycles=SEARCH_CYCLES, stop_closed=1,
                              actions=[dict(kind="observe", addr=COUNT, since="reset")]))

    # targets across one band step, away from the outer band
    for corner in CORNERS:
        blocks = tables[corner]
        for n in SWEEP_NDIVS:
            counts = band_counts(blocks, n, mid_codes)
            band = int(np.argmin(np.abs(np.array(counts) - TARGET)))
            neighbour = band - 1 if band >= model.BANDS // 2 else band + 1
            ratio = counts[neighbour] / counts[band]
            for j in range(SWEEP_STEPS + 1):
                scale = ratio ** (-j / SWEEP_STEPS)
                cases.append(case("band_step_%s_n%d_scale%.3f" % (corner, n, scale), corner,
                                  "hold_target", ndiv=n, scale=scale, cycles=LOCK_CYCLES,
                                  stop_locked=SWEEP_HOLD))

    # the other cases run at 1.0 GHz
    n = 10

    # calibration failure at both ends
    for corner in CORNERS:
        blocks = tables[corner]
        target = n * model.FREF
        slow = (1 - FAIL_MARGIN) * target / float(
            blocks.ring(model.BANDS - 1, blocks.ictl_base + blocks.idac[-1] + np.max(blocks.gm_i)))
        fast = (1 + FAIL_MARGIN) * target / float(
            blocks.ring(0, blocks.ictl_base + blocks.idac[0] + np.min(blocks.gm_i)))
        for label, scale, outer in (("slow", slow, model.BANDS - 1), ("fast", fast, 0)):
            cases.append(case("cal_fail_%s_%s" % (label, corner), corner, "cal_fail", ndiv=n,
                              scale=scale, cycles=LOCK_CYCLES + FAIL_HOLD, expect=dict(band=outer)))

    # register refusals while locked
    for addr, value in REFUSALS:
        cases.append(case("refuse_%s_%d" % (REGISTER_NAMES[addr], value), "tt", "refusal", ndiv=n,
                          cycles=LOCK_CYCLES, stop_locked=SETTLE_BEFORE_ACTION + 20,
                          actions=[dict(kind="observe", addr=addr, since="lock",
                                        after=SETTLE_BEFORE_ACTION - 10),
                                   dict(kind="write", addr=addr, data=value, after=10)]))

    # restarts by band and ndiv writes while locked
    for addr, value, ndiv in ((BAND, 3, n), (NDIV, 9, 9)):
        cases.append(case("restart_%s" % REGISTER_NAMES[addr], "tt", "restart", ndiv=n,
                          cycles=3 * LOCK_CYCLES, stop_locked=SETTLE_BEFORE_ACTION + LOCK_CYCLES,
                          actions=[dict(kind="write", addr=addr, data=value, since="lock",
                                        after=SETTLE_BEFORE_ACTION)],
                          expect=dict(ndiv=ndiv)))

    # target exactly on a code and 0.02 LSB off it
    counts = band_counts(tt, n, mid_codes)
    band = int(np.argmin(np.abs(np.array(counts) - TARGET)))
    code = nearest_code(tt, band, n)
    for label, offset in (("on_code", 0.0), ("off_code", 0.02)):
        cases.append(case("locked_%s" % label, "tt", "held", ndiv=n,
                          scale=scale_for(tt, band, code + offset, n),
                          cycles=LOCK_CYCLES + LOCKED_RUN, stop_locked=LOCKED_RUN,
                          expect=dict(band=band)))

    # 1 % step after lock, and hold set in lock
    cases.append(case("step_1pct", "tt", "held", ndiv=n, cycles=LOCK_CYCLES + STEP_RUN,
                      stop_locked=SETTLE_BEFORE_ACTION + STEP_RUN,
                      actions=[dict(kind="scale", by=1.01, since="lock",
                                    after=SETTLE_BEFORE_ACTION)]))
    cases.append(case("hold_in_lock", "tt", "held", ndiv=n, cycles=LOCK_CYCLES + STEP_RUN,
                      stop_locked=SETTLE_BEFORE_ACTION + STEP_RUN,
                      actions=[dict(kind="write", addr=CTRL, data=CTRL_EN | CTRL_AUTO | CTRL_HOLD,
                                    since="lock", after=SETTLE_BEFORE_ACTION)]))

    # fb stopped in lock
    cases.append(case("fb_stopped", "tt", "loss", ndiv=n, cycles=LOCK_CYCLES + STOP_RUN,
                      stop_locked=SETTLE_BEFORE_ACTION + STOP_RUN,
                      actions=[dict(kind="scale", by=STOPPED, since="lock",
                                    after=SETTLE_BEFORE_ACTION)]))

    # icp from the table after the search at every corner and N, read back on the port
    for corner in CORNERS:
        for n in (8, 9, 10):
            cases.append(case("icp_search_%s_n%d" % (corner, n), corner, "icp_search", ndiv=n,
                              cycles=SEARCH_CYCLES, stop_closed=WINDOW,
                              actions=[dict(kind="observe", addr=ICP, since="reset")]))

    # icp chosen again at a band hop, and kept as written with auto 0
    top, bottom = constants["DRIFT_RESERVE_TOP"], constants["DRIFT_RESERVE_BOTTOM"]
    for corner in CORNERS:
        cases.append(case("icp_hop_%s" % corner, corner, "icp_hop", ndiv=n, cycles=2 * LOCK_CYCLES,
                          stop_locked=WINDOW,
                          actions=[dict(kind="place", code=model.CODES - 1 - top // 2, since="close"),
                                   dict(kind="observe", addr=ICP)]))
        blocks = tables[corner]
        counts = band_counts(blocks, n, mid_codes)
        band = int(np.argmin(np.abs(np.array(counts) - TARGET)))
        cases.append(case("icp_manual_%s" % corner, corner, "icp_manual", ndiv=n, auto=0, band=band,
                          dac=constants["MID"], icp=MANUAL_ICP, cycles=2 * LOCK_CYCLES,
                          stop_locked=WINDOW,
                          actions=[dict(kind="place", code=model.CODES - 1 - top // 2, since="close"),
                                   dict(kind="observe", addr=ICP)],
                          expect=dict(icp=MANUAL_ICP)))

    # lock within the budget with the target across one code, and across a band step
    for corner in CORNERS:
        blocks = tables[corner]
        counts = band_counts(blocks, n, mid_codes)
        band = int(np.argmin(np.abs(np.array(counts) - TARGET)))
        code = nearest_code(blocks, band, n)
        for j in range(CODE_SWEEP + 1):
            offset = j / CODE_SWEEP
            cases.append(case("lock_code_%s_%+.2f" % (corner, offset), corner, "lock_budget", ndiv=n,
                              scale=scale_for(blocks, band, code + offset, n),
                              cycles=LOCK_BUDGET + 1, stop_locked=0))
        neighbour = band - 1 if band >= model.BANDS // 2 else band + 1
        ratio = counts[neighbour] / counts[band]
        steps = int(np.ceil(abs(np.log(ratio)) / np.log(BAND_SWEEP_STEP)))
        for j in range(steps + 1):
            scale = ratio ** (j / steps)
            cases.append(case("lock_step_%s_%.4f" % (corner, scale), corner, "lock_budget", ndiv=n,
                              scale=scale, cycles=LOCK_BUDGET + 1, stop_locked=0))

    # ring gains from 0.7 to 1.8 times the table's, bent about the 1.0 GHz lock point at tt
    counts = band_counts(tt, n, mid_codes)
    band = int(np.argmin(np.abs(np.array(counts) - TARGET)))
    pivot = float(tt.control(nearest_code(tt, band, n), 0.0))
    for ndiv in GAIN_NDIVS:
        scale = ndiv / n
        for gain in RING_GAINS:
            cases.append(case("ring_gain_n%d_%.2f" % (ndiv, gain), "tt", "ring_gain", ndiv=ndiv,
                              scale=scale, cycles=LOCK_CYCLES, stop_locked=GAIN_HOLD,
                              ring_gain=(gain, pivot),
                              actions=[dict(kind="observe", addr=ICP, since="reset")]))
    cases.append(case("ring_gain_fallback", "tt", "icp_fallback", ndiv=n, cycles=SEARCH_CYCLES,
                      stop_closed=WINDOW, ring_gain=(FALLBACK_GAIN, pivot),
                      actions=[dict(kind="observe", addr=ICP, since="reset")]))

    # a settled code within the drift reserve of either rail
    for label, code, toward in (("top", model.CODES - 1 - top // 2, 1),
                                ("bottom", bottom // 2, -1)):
        cases.append(case("drift_reserve_%s" % label, "tt", "reserve", ndiv=n,
                          cycles=2 * LOCK_CYCLES, stop_locked=WINDOW,
                          actions=[dict(kind="place", code=code, since="close")],
                          expect=dict(toward=toward)))
    return cases


# checks: each returns None for a pass or the reason it failed

def check_search(case, record, blocks, constants):
    s = record["samples"]
    steps = search_steps(s)
    closed = first(s["pump_en"])
    if closed is None:
        return "the loop never closed"
    if not steps:
        return "no search step seen"
    wrong = wrong_steps(steps, constants["SHORT_TRIALS"])
    if wrong:
        k, before, after, count = wrong[0]
        return "cycle %d: count %d moved band %d to %d" % (k, count, before, after)
    # every window counts at the search's own preset, so the first one shows it
    started = first(s["div_rstb"])
    codes = [s["code"][k] for k in range(started, steps[0][0])]
    counts = band_counts(blocks, record["ndiv"], codes, record["scale"])
    allowed = search_bands(counts)
    band = s["band"][closed]
    if band not in allowed:
        return "ended on band %d (count %.1f), nearest 32 is band %s (%s)" % (
            band, counts[band], " or ".join(map(str, allowed)),
            ", ".join("%.1f" % counts[b] for b in allowed))
    return None


def mean_code(s, start):
    """Mean DAC code from cycle start on, both half-cycle codes counted."""
    return float(np.mean(list(s["code"][start:]) + list(s["code_fall"][start:])))


def held_lock(record):
    """The cycle lock was declared, or the reason there is none or it was lost."""
    k, reason = locked_from(record)
    if reason:
        return None, reason
    late = drops(record["samples"]["locked"], k)
    if late:
        return None, "lock lost at cycle %d" % late[0]
    return k, None


def locked_from(record):
    k = first(record["samples"]["locked"])
    if k is None:
        return None, "no lock declared"
    return k, None


def check_hold_target(case, record, blocks, constants):
    s = record["samples"]
    k, reason = held_lock(record)
    if reason:
        return reason
    tail = SWEEP_HOLD // 2
    if len(s["code"]) - k < tail:
        return "only %d cycles after lock" % (len(s["code"]) - k)
    bands = set(s["band"][-tail:])
    if len(bands) != 1:
        return "band moved in lock: %s" % sorted(bands)
    band = bands.pop()
    code = mean_code(s, len(s["code"]) - tail)
    target = record["ndiv"] * model.FREF
    held = ring_hz(blocks, band, code, record["scale"])
    low, high = max(code - 1, 0), min(code + 1, model.CODES - 1)
    lsb = (ring_hz(blocks, band, high, record["scale"]) - ring_hz(blocks, band, low, record["scale"])) \
        / (high - low)
    off = (held - target) / lsb
    if not abs(off) <= HOLD_TOLERANCE:
        return "band %d, code %.2f gives %.4f GHz, %.2f LSB off the target" % (
            band, code, held / 1e9, off)
    return None


def check_cal_fail(case, record, blocks, constants):
    s = record["samples"]
    outer = case["expect"]["band"]
    start = logicsim.RESET_CYCLES
    if first(s["locked"], start) is not None:
        return "locked at cycle %d" % first(s["locked"], start)
    failed = first(s["cal_fail"], start)
    if failed is None:
        return "no cal_fail"
    closed = first(s["pump_en"], start)
    if closed is None:
        return "the loop never closed"
    end = failed + FAIL_HOLD
    if len(s["band"]) <= end:
        return "cal_fail at cycle %d leaves %d cycles" % (failed, len(s["band"]) - failed - 1)
    if s["band"][failed] != outer:
        return "cal_fail on band %d, not band %d" % (s["band"][failed], outer)
    hops = [k for k in range(closed + 1, end + 1) if s["band"][k] != s["band"][k - 1]]
    if hops:
        return "band moved at cycle %d after closing" % hops[0]
    for name in ("code", "cal_fail"):
        if len(set(s[name][failed:end + 1])) != 1:
            return "%s moved within %d cycles of cal_fail" % (name, FAIL_HOLD)
    return None


def check_refusal(case, record, blocks, constants):
    s = record["samples"]
    if record["unfired"]:
        return "the write never happened (%s)" % ", ".join(record["unfired"])
    k = record["fired"][-1][0]
    if k + 1 >= len(s["band"]):
        return "the run ended at the write"
    old = s["rdata"][k - 1]
    if s["err"][k - 1]:
        return "err set before the write"
    if not all(s["err"][k:]):
        return "err not set after the write"
    kept = set(s["rdata"][k:])
    if kept != {old}:
        return "register read %s after the write, %d before" % (sorted(kept), old)
    late = drops(s["locked"], first(s["locked"]))
    if late:
        return "lock lost at cycle %d" % late[0]
    return None


def check_restart(case, record, blocks, constants):
    s = record["samples"]
    if record["unfired"]:
        return "the write never happened (%s)" % ", ".join(record["unfired"])
    k = record["fired"][-1][0]
    window = range(k, min(k + RESTART_WITHIN + 1, len(s["band"])))
    stopped = [j for j in window
               if not (s["locked"][j] or s["pump_en"][j] or s["div_rstb"][j] or s["ring_en"][j])]
    if not stopped:
        return "no restart within %d cycles of the write" % RESTART_WITHIN
    again = first(s["locked"], stopped[0])
    if again is None:
        return "no lock after the restart"
    if s["ndiv"][-1] != case["expect"]["ndiv"]:
        return "N is %d after the restart, %d written" % (s["ndiv"][-1], case["expect"]["ndiv"])
    return None


def check_held(case, record, blocks, constants):
    s = record["samples"]
    k, reason = locked_from(record)
    if reason:
        return reason
    if record["unfired"]:
        return "the action never happened (%s)" % ", ".join(record["unfired"])
    late = drops(s["locked"], k)
    if late:
        return "lock lost at cycle %d" % late[0]
    placed = case["expect"].get("band")
    if placed is not None and set(s["band"][k:]) != {placed}:
        return "locked on band %s, target placed on band %d" % (sorted(set(s["band"][k:])), placed)
    return None


def check_loss(case, record, blocks, constants):
    s = record["samples"]
    if record["unfired"]:
        return "fb was never stopped"
    k = record["fired"][-1][0]
    if not s["locked"][k - 1]:
        return "not locked when fb stopped"
    lost = first(s["locked"], k, level=0)
    if lost is None or lost > k + LOSS_WITHIN:
        return "no loss of lock within %d cycles of fb stopping" % LOSS_WITHIN
    again = first(s["locked"], lost)
    if again is not None:
        return "locked again at cycle %d with fb stopped" % again
    return None


def check_reserve(case, record, blocks, constants):
    s = record["samples"]
    if record["unfired"]:
        return "the target was never placed"
    placed = record["fired"][-1][0]
    top, bottom = constants["DRIFT_RESERVE_TOP"], constants["DRIFT_RESERVE_BOTTOM"]
    toward = case["expect"]["toward"]
    k, reason = locked_from(record)
    if reason:
        return reason
    band = s["band"][placed]
    if s["band"][k] != band + toward:
        return "locked on band %d, placed on band %d near the %s rail" % (
            s["band"][k], band, "top" if toward > 0 else "bottom")
    code = mean_code(s, k)
    if not bottom <= code <= model.CODES - 1 - top:
        return "locked at code %.1f, within the drift reserve" % code
    return None


def closing(s):
    k = first(s["pump_en"])
    if k is None:
        return None, "the loop never closed"
    return k, None


def port_icp(s, start):
    """The first cycle from start on where the icp register reads other than the pump's code."""
    for k in range(start, len(s["icp"])):
        if s["rdata"][k] != s["icp"][k]:
            return "cycle %d: icp reads %d, the pump gets %d" % (k, s["rdata"][k], s["icp"][k])
    return None


def bent(case, blocks):
    if case.get("ring_gain") is None:
        return blocks
    return BentBlocks(block_tables.load(table_path(case["corner"])), *case["ring_gain"])


def window_reason(blocks, band, code, ndiv, icp, where):
    low, high = bandwidth_estimate(blocks, band, code, ndiv, icp)
    if not in_window(low, high):
        return "icp %d %s in band %d at code %.1f: estimate %.2f to %.2f MHz, outside %.1f to %.1f" % (
            icp, where, band, code, low / 1e6, high / 1e6, logic_window[0] / 1e6, logic_window[1] / 1e6)
    return None


def check_icp_search(case, record, blocks, constants):
    """icp after the search holds the estimate inside the window at the code where the
    searched band runs at the target, because the ring's gain moves by up to 0.4 % a code
    and the preset is the count's guess of that code."""
    s = record["samples"]
    k, reason = closing(s)
    if reason:
        return reason
    blocks = bent(case, blocks)
    code = nearest_code(blocks, s["band"][k], s["ndiv"][k], record["scale"])
    reason = window_reason(blocks, s["band"][k], code, s["ndiv"][k], s["icp"][k], "after the search")
    return reason or port_icp(s, k)


def check_icp_fallback(case, record, blocks, constants):
    """Counts that show no gain leave icp to the fallback table."""
    s = record["samples"]
    k, reason = closing(s)
    if reason:
        return reason
    if k + 1 >= len(s["top"]):
        return "the run ended at the closing"
    expected = table_icp(constants["icp_table"], s["ndiv"][k], s["band"][k], s["top"][k + 1])
    if s["icp"][k] != expected:
        return "icp %d with a flat ring in band %d at preset %d, table gives %d" % (
            s["icp"][k], s["band"][k], s["top"][k + 1], expected)
    return port_icp(s, k)


def check_ring_gain(case, record, blocks, constants):
    """Lock, and the estimate at the locked band and mean code inside the window."""
    s = record["samples"]
    k, reason = held_lock(record)
    if reason:
        return reason
    if len(set(s["band"][k:])) != 1 or len(set(s["icp"][k:])) != 1:
        return "band or icp moved in lock"
    code = mean_code(s, k)
    return window_reason(bent(case, blocks), s["band"][k], code, s["ndiv"][k], s["icp"][k], "in lock") \
        or port_icp(s, k)


def band_moves(s, start):
    return [k for k in range(start + 1, len(s["band"])) if s["band"][k] != s["band"][k - 1]]


def hops_after_closing(record):
    """Samples, the closing cycle and the band hops after it, or the reason there are none."""
    s = record["samples"]
    if record["unfired"]:
        return s, None, [], "the target was never placed"
    k, reason = closing(s)
    if reason:
        return s, None, [], reason
    hops = band_moves(s, k)
    if not hops:
        return s, k, [], "no band hop after the target was placed near the top rail"
    return s, k, hops, None


def check_icp_hop(case, record, blocks, constants):
    s, k, hops, reason = hops_after_closing(record)
    if reason:
        return reason
    # the pump is off for the gain count after each hop, and icp is chosen as it closes again
    for hop in hops:
        again = first(s["pump_en"], hop)
        if again is None or again == hop:
            return "no gain count after the hop at cycle %d" % hop
    locked = first(s["locked"], hops[-1])
    if locked is None:
        return "no lock after the hop"
    code = mean_code(s, locked)
    reason = window_reason(blocks, s["band"][locked], code, s["ndiv"][locked], s["icp"][locked],
                           "after the hop")
    return reason or port_icp(s, record["fired"][-1][0])


def check_icp_manual(case, record, blocks, constants):
    s, k, hops, reason = hops_after_closing(record)
    if reason:
        return reason
    written = case["expect"]["icp"]
    kept = set(s["icp"][k:])
    if kept != {written}:
        return "icp %s with auto 0, %d written" % (sorted(kept), written)
    return port_icp(s, record["fired"][-1][0])


def check_lock_budget(case, record, blocks, constants):
    s = record["samples"]
    k = first(s["locked"], logicsim.RESET_CYCLES)
    if k is None or k - logicsim.RESET_CYCLES > LOCK_BUDGET:
        return "no lock within %.2f us of reset" % (LOCK_BUDGET / model.FREF * 1e6)
    return None


CHECKS = {"icp_search": check_icp_search, "icp_hop": check_icp_hop, "icp_manual": check_icp_manual,
          "icp_fallback": check_icp_fallback, "ring_gain": check_ring_gain,
          "lock_budget": check_lock_budget, "search": check_search, "hold_target": check_hold_target, "cal_fail": check_cal_fail,
          "refusal": check_refusal, "restart": check_restart, "held": check_held,
          "loss": check_loss, "reserve": check_reserve}


def judge(case, record, blocks, constants):
    if record.get("error"):
        return record["error"]
    unknown = sum(record["samples"]["unknown"])
    if unknown:
        return "rdata unknown on %d cycles" % unknown
    return CHECKS[case["check"]](case, record, blocks, constants)


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logicbench"))

    print("unknown_outputs = %d" % reset_test(folder / "reset"))

    text = SEQUENCER.read_text()
    constants = {name: sequencer_constant(text, name) for name in ("MID", "DRIFT_RESERVE_TOP", "DRIFT_RESERVE_BOTTOM", "SHORT_TRIALS")}
    constants["icp_table"] = icp_entries(ICP_TABLE.read_text())
    misses = listed_misses(MISSES.read_text())
    tables = {corner: load_blocks(corner) for corner in CORNERS}
    cases = build_cases(tables, constants)
    build_dir = logicsim.build(folder / "cocotb")
    records = run_all(cases, folder / "cocotb", build_dir)

    failures = missed = 0
    names = {item["name"] for item in cases}
    stale = sorted(set(misses) - names)
    if stale:
        raise BenchError("listed misses name no case: %s" % ", ".join(stale))
    for item, record in zip(cases, records):
        reason = judge(item, record, tables[item["corner"]], constants)
        listed = item["name"] in misses
        if reason is None:
            print("case %s: pass%s" % (item["name"], " (listed as a miss)" if listed else ""))
        elif listed:
            missed += 1
            print("case %s: MISS, listed (%s)" % (item["name"], reason))
        else:
            failures += 1
            print("case %s: FAIL (%s)" % (item["name"], reason))
    print("cases = %d" % len(cases))
    print("listed_misses = %d" % missed)
    print("failures = %d" % failures)
    print("logic_wall_s = %.0f" % (time.monotonic() - started))
    print("bench_cpu_s = %.0f" % cputime.seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimulationError, model.ModelError, block_tables.TableError, OSError) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
