"""The loop model with the logic (kaurel_logic) in Icarus, driven by cocotb."""

import json
import math
import os
import sys
import threading
import time
from pathlib import Path

from kaurel import blocks as block_tables, model

ROOT = Path(__file__).resolve().parent.parent
TOP = "kaurel_logic"
PS = 1e-12

# register map
CTRL, NDIV, ICP, KI, BAND, DAC, STATUS, COUNT = range(8)
CTRL_EN, CTRL_AUTO, CTRL_HOLD = 1, 2, 4

RESET_CYCLES = 4
PORT_WAIT = 3           # the logic releases its own reset two ref edges after rstb
CLOSE_WITHIN = 2000

DEFAULTS = {
    "name": "scenario",
    "ndiv": 10,
    "auto": 1,              # 1: band search from reset, 0: band and dac as given
    "band": 3,
    "dac": 128,
    "ki": None,             # register left at reset when None
    "hold": 0,              # 1 freezes the accumulator
    "icp": None,
    "scale": 1.0,           # ring frequencies times this
    "phase": 0.0,           # ring phase at start, cycles
    "vp": None,             # filter node at closing, V (None: where it has relaxed to)
    "close_skew_s": None,   # ring placed so that the first comparison after closing sees this skew
    "step_s": 0.0,          # reference phase step, positive late
    "step_cycle": 0,        # in cycles after closing when close_skew_s is given, else after reset
    "pm": [],               # modulation segments (start, cycles, amplitude s, frequency Hz)
    "pm_from_lock": False,  # segment starts counted from the cycle locked rises, else from reset
    "cycles": 1000,         # ref cycles after reset release, at most
    "stop_locked": None,    # stop this many cycles after locked first rises
    "stop_closed": None,    # stop this many cycles after the loop closes
    "edge_cycles": 0,       # keep the ring's edges over the last this many cycles
    "pre_always": False,    # prescaler output in lock too, not only while the pump is off
    "trace": True,          # per-cycle records
}


class SimulationError(RuntimeError):
    """The logic simulation failed or gave outputs the model cannot take."""


def scenario(**fields):
    unknown = set(fields) - set(DEFAULTS)
    if unknown:
        raise SimulationError(f"unknown scenario fields: {sorted(unknown)}")
    merged = dict(DEFAULTS)
    merged.update(fields)
    if merged["ndiv"] not in (8, 9, 10):
        raise SimulationError(f"{merged['name']}: N = {merged['ndiv']} is not 8, 9 or 10")
    if merged["cycles"] < 1:
        raise SimulationError(f"{merged['name']}: no cycles to run")
    return merged


def register_writes(case):
    """Register port writes after reset release, in order; band and ndiv come last
    because a write to either restarts the sequencer."""
    writes = []
    hold = CTRL_HOLD if case["hold"] else 0
    if case["auto"]:
        writes.append((CTRL, CTRL_EN | CTRL_AUTO | hold))
    else:
        writes.append((CTRL, CTRL_EN | hold))
        writes.append((DAC, case["dac"]))
    if case["ki"] is not None:
        writes.append((KI, case["ki"]))
    if case["icp"] is not None:
        writes.append((ICP, case["icp"]))
    if not case["auto"]:
        writes.append((BAND, case["band"]))
    writes.append((NDIV, case["ndiv"]))
    return writes


# cocotb side

OUTPUTS = ("en", "ring_en", "pump_en", "div_rstb", "band", "nsel", "icp", "code", "code_fall",
           "locked", "cal_fail", "err", "bias_fast")
CONTROLS = ("en", "ring_en", "pump_en", "div_rstb", "band", "ndiv", "icp", "code", "code_fall")
RESET_STATE = dict(en=0, ring_en=0, pump_en=0, div_rstb=0, band=3, nsel=2, icp=3, code=128,
                   code_fall=128, locked=0, cal_fail=0, err=0, bias_fast=1)
ACCUMULATOR_PATHS = ("integ.acc", "acc")


def _read(dut, name):
    try:
        return int(getattr(dut, name).value)
    except ValueError:
        raise SimulationError(f"logic output {name} is {getattr(dut, name).value}, not 0/1") from None


def _find(dut, paths):
    for path in paths:
        handle = dut
        try:
            for part in path.split("."):
                handle = getattr(handle, part)
            return handle
        except AttributeError:
            continue
    return None


def _value(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


class Driver:
    """Moves Icarus and the loop model together, one half reference period at a time.

    Every logic output but code_fall changes on the rising edge of ref, and code_fall
    changes on the falling edge and reaches the DAC on the next rising edge. So the model
    can run a half period ahead of Icarus on the outputs read at the last edge, and then
    replay its fb and sign edges into Icarus at their own times.
    """

    def __init__(self, dut, blocks):
        self.dut = dut
        self.blocks = blocks
        self.base = 0
        self.model_wall = 0.0
        self.read_only = False

    async def at(self, t):
        from cocotb.triggers import Timer
        from cocotb.simtime import get_sim_time
        target = self.base + int(round(t / PS))
        now = int(get_sim_time("ps"))
        if self.read_only:
            target = max(target, now + 1)
        if target > now:
            await Timer(target - now, unit="ps")
            self.read_only = False

    async def replay(self, loop):
        for t, name, value in loop.events:
            await self.at(t)
            getattr(self.dut, name).value = value
        loop.events.clear()

    def advance(self, loop, t):
        started = time.perf_counter()
        loop.advance(t)
        self.model_wall += time.perf_counter() - started

    async def outputs(self, in_reset):
        """Logic outputs after a rising edge of ref. While rstb is held, outputs the
        registers have not reached yet read as everything off."""
        from cocotb.triggers import ReadOnly
        await ReadOnly()
        self.read_only = True
        try:
            values = {name: _read(self.dut, name) for name in OUTPUTS}
        except SimulationError:
            if not in_reset:
                raise
            values = dict(RESET_STATE)
        values["ndiv"] = 8 + values.pop("nsel")
        return values

    async def code_fall(self, in_reset):
        """The second half-cycle code, once the falling-edge register has taken it."""
        from cocotb.triggers import ReadOnly, Timer
        await ReadOnly()
        try:
            value = _read(self.dut, "code_fall")
        except SimulationError:
            if not in_reset:
                raise
            value = RESET_STATE["code_fall"]
        # A subclass may write inputs before its next wait, which the read-only phase
        # refuses, so we leave it at once. An fb or sign edge due inside this picosecond
        # then reaches Icarus up to 1 ps late.
        await Timer(1, unit="ps")
        self.read_only = False
        return value

    async def run(self, case):
        from cocotb.simtime import get_sim_time
        dut = self.dut
        started = time.perf_counter()
        self.model_wall = 0.0
        self.base = int(get_sim_time("ps"))
        accumulator = _find(dut, ACCUMULATOR_PATHS)

        loop = model.Loop(self.blocks, ndiv=case["ndiv"], scale=case["scale"], phase=case["phase"],
                          edges=case["edge_cycles"] > 0, pre_always=case["pre_always"])
        reference = model.Reference(segments=case["pm"],
                                    offset=10 ** 9 if case["pm_from_lock"] else 0)
        if case["close_skew_s"] is None:
            reference.step_s = case["step_s"]
            reference.step_cycle = case["step_cycle"]

        writes = register_writes(case)
        checking = None
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.sign.value = loop.sign
        dut.fb.value = 0
        dut.pre.value = 0
        dut.ref_clk.value = 0
        dut.rstb.value = 0

        trace = {key: [] for key in ("t", "skew", "sign", "code", "code_fall", "acc", "band", "icp",
                                     "locked", "vp", "ring_en", "pump_en", "x_in", "x_out")}
        released = reference.fall(RESET_CYCLES - 1)
        closed_at = None
        closed_band = None
        closed_icp = None
        locked_at = None
        last = RESET_CYCLES + case["cycles"]
        comparisons = 0
        for k in range(last):
            # rising edge of ref: the detector, then the logic's new outputs
            t_rise = reference.rise(k)
            self.advance(loop, t_rise)
            await self.replay(loop)
            await self.at(t_rise)
            dut.ref_clk.value = 1
            state = await self.outputs(k < RESET_CYCLES)
            if checking is not None:
                read = _read(dut, "rdata")
                if read != checking[1]:
                    raise SimulationError(f"{case['name']}: register {checking[0]} reads {read} "
                                          f"after a write of {checking[1]}")
                checking = None
            loop.ref_rise()
            x_out = loop.output_deviation()
            vp = loop.vp
            if closed_at is None and state["pump_en"] and k >= RESET_CYCLES:
                closed_at = k
                closed_band = state["band"]
                closed_icp = state["icp"]
                if case["close_skew_s"] is not None:
                    self.place_ring(loop, state, reference, k, case)
                    reference.step_s = case["step_s"]
                    reference.step_cycle = k + 1 + case["step_cycle"]
            # the logic counts pre for its lock windows until it locks
            loop.set(counting=not state["locked"], **{name: state[name] for name in CONTROLS})
            if state["locked"] and locked_at is None and k >= RESET_CYCLES:
                locked_at = k
                if case["pm_from_lock"]:
                    reference.offset = k + 1

            # half period: the DAC retimes code on the falling edge, and code_fall moves
            t_fall = reference.fall(k)
            self.advance(loop, t_fall)
            await self.replay(loop)
            await self.at(t_fall)
            dut.ref_clk.value = 0
            loop.ref_fall()
            if k == RESET_CYCLES - 1:
                dut.rstb.value = 1
            # register port: the writes, then each register read back
            dut.we.value = 0
            index = k - RESET_CYCLES - PORT_WAIT
            if 0 <= index < len(writes):
                dut.we.value = 1
                dut.addr.value, dut.wdata.value = writes[index]
            elif 0 <= index - len(writes) < len(writes):
                dut.addr.value = writes[index - len(writes)][0]
                checking = writes[index - len(writes)]
            code_fall = await self.code_fall(k < RESET_CYCLES)
            loop.set(code_fall=code_fall)

            if case["trace"]:
                trace["t"].append(t_rise)
                trace["code"].append(state["code"])
                trace["code_fall"].append(code_fall)
                trace["band"].append(state["band"])
                trace["icp"].append(state["icp"])
                trace["locked"].append(state["locked"])
                trace["ring_en"].append(state["ring_en"])
                trace["pump_en"].append(state["pump_en"])
                trace["vp"].append(vp)
                trace["x_in"].append(reference.deviation(k))
                trace["x_out"].append(x_out)
                trace["acc"].append(_value(accumulator) if accumulator is not None else None)
            if (locked_at is not None and case["stop_locked"] is not None
                    and k >= locked_at + case["stop_locked"]) or \
                    (closed_at is not None and case["stop_closed"] is not None
                     and k >= closed_at + case["stop_closed"]):
                last = k + 1
                break

        # finish the last period so that its comparison completes
        self.advance(loop, reference.rise(last))
        await self.replay(loop)
        await self.at(reference.rise(last))
        dut.we.value = 0

        by_ref = {c[0]: c for c in loop.comparisons}
        if case["trace"]:
            for t in trace["t"]:
                found = by_ref.get(t)
                trace["skew"].append(found[2] if found else None)
                trace["sign"].append(found[3] if found else None)
            comparisons = sum(1 for s in trace["skew"] if s is not None)

        simulated = reference.rise(last) - released
        record = {
            "name": case["name"],
            "ndiv": case["ndiv"],
            "scale": case["scale"],
            "released_s": released,
            "closed_cycle": closed_at,
            "closed_band": closed_band,
            "locked_cycle": locked_at,
            "lock_s": None if locked_at is None else reference.rise(locked_at) - released,
            "band": state["band"],
            "closed_icp": closed_icp,
            "icp": state["icp"],
            "code": state["code"],
            "code_fall": code_fall,
            "cal_fail": state["cal_fail"],
            "err": state["err"],
            "cycles": last,
            "comparisons": comparisons,
            "simulated_s": simulated,
            "model_wall_s": self.model_wall,
            "wall_s": time.perf_counter() - started,
            "edges": None,
            "trace": trace if case["trace"] else None,
        }
        if loop.edges is not None:
            keep = reference.rise(max(0, last - case["edge_cycles"]))
            record["edges"] = [t for t in loop.edges if t >= keep]
        return record

    def place_ring(self, loop, state, reference, k, case):
        """Shift the ring's phase so that fb rises at the next ref edge plus the skew asked for.

        A copy of the loop with the detector off runs to that time on the same logic
        outputs, and the phase it reaches shows how far to move the ring.
        """
        skew = case["close_skew_s"]
        if not -0.5 * reference.period < skew < 0.5 * reference.period:
            raise SimulationError(f"{case['name']}: closing skew {skew} s is over half a period")
        probe = loop.copy()
        probe.set(**dict({name: state[name] for name in CONTROLS}, pump_en=0))
        probe.advance(reference.fall(k))
        probe.ref_fall()
        probe.advance(reference.rise(k + 1) + skew)
        if loop.next_rise is None:
            raise SimulationError(f"{case['name']}: the loop closed with the divider in reset")
        loop.phase -= probe.phase - loop.next_rise
        if case["vp"] is not None:
            loop.vp = float(case["vp"])


def _cocotb_test():
    import cocotb

    @cocotb.test()
    async def scenarios(dut):
        blocks = model.Blocks(block_tables.load(os.environ["KAUREL_TABLE"]))
        cases = json.loads(Path(os.environ["KAUREL_SCENARIOS"]).read_text())
        out = Path(os.environ["KAUREL_RECORDS"])
        driver = Driver(dut, blocks)
        records = []
        for case in cases:
            records.append(await driver.run(case))
            out.write_text(json.dumps(records))

    return scenarios


if os.environ.get("COCOTB_TOPLEVEL") == TOP:
    scenarios = _cocotb_test()


# runner side

def sources(rtl):
    found = sorted(Path(rtl).glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise SimulationError(f"{TOP}.sv is missing from {rtl}")
    return found


def build(folder, rtl=ROOT / "rtl"):
    """Compile the logic once into folder/build."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    runner = get_runner("icarus")
    log = folder / "build.log"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ps", "1ps"), always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"iverilog failed ({error}), see {log}") from None
    return folder / "build"


def _simulate(build_dir, folder, table_path, cases):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner
    folder.mkdir(parents=True, exist_ok=True)
    scenarios_path = folder / "scenarios.json"
    records_path = folder / "records.json"
    scenarios_path.write_text(json.dumps(cases, indent=1))
    if records_path.exists():
        records_path.unlink()
    runner = get_runner("icarus")
    env = {"KAUREL_TABLE": str(table_path), "KAUREL_SCENARIOS": str(scenarios_path),
           "KAUREL_RECORDS": str(records_path), "COCOTB_LOG_LEVEL": "WARNING"}
    log = folder / "simulation.log"
    try:
        results = runner.test(test_module="kaurel.logicsim", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                              build_dir=build_dir,
                              test_dir=folder, extra_env=env, log_file=log,
                              results_xml=str(folder / "results.xml"), timescale=("1ps", "1ps"))
        total, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"simulation in {folder} failed ({error}), see {log}") from None
    if total != 1 or failed:
        raise SimulationError(f"simulation in {folder} failed, see {log}")
    records = json.loads(records_path.read_text())
    if len(records) != len(cases):
        raise SimulationError(f"simulation in {folder} returned {len(records)} of {len(cases)} records")
    return records


def run(table_path, cases, folder, jobs=1, build_dir=None, rtl=ROOT / "rtl"):
    """Run scenarios in `jobs` simulations on one build; records come back in order."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    folder = Path(folder)
    cases = [scenario(**case) for case in cases]
    if build_dir is None:
        build_dir = build(folder, rtl)
    # longest cases first, each to the job with the fewest cycles so far
    jobs = max(1, min(jobs, len(cases)))
    groups = [[] for _ in range(jobs)]
    loads = [0] * jobs
    for i in sorted(range(len(cases)), key=lambda i: -cases[i]["cycles"]):
        j = loads.index(min(loads))
        groups[j].append(i)
        loads[j] += cases[i]["cycles"]
    results = [None] * jobs
    errors = []

    def work(j):
        try:
            results[j] = _simulate(build_dir, folder / f"run{j}", Path(table_path).resolve(),
                                   [cases[i] for i in groups[j]])
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=work, args=(j,)) for j in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    records = [None] * len(cases)
    for j, group in enumerate(groups):
        for i, record in zip(group, results[j]):
            records[i] = record
    return records


def speed(records):
    """Wall seconds of the model alone, and of model and logic, per simulated microsecond."""
    simulated = sum(r["simulated_s"] for r in records) * 1e6
    if simulated <= 0:
        raise SimulationError("no simulated time")
    return (sum(r["model_wall_s"] for r in records) / simulated,
            sum(r["wall_s"] for r in records) / simulated)


def step_response(table_path, folder, band, preset, ki, ndiv, cycles, skew_s=None, step_s=0.0,
                  vp=None, icp=None, scale=1.0):
    """Skew at each comparison after closing, from the transistor run's own start.

    The loop closes with the band and DAC preset written (auto 0), and either the ring
    placed so that the first comparison sees skew_s, or a reference phase step of
    step_s one cycle after closing.
    """
    case = dict(name="step", auto=0, band=band, dac=preset, ki=ki, ndiv=ndiv, icp=icp, vp=vp,
                scale=scale, close_skew_s=skew_s if skew_s is not None else 0.0,
                step_s=step_s, step_cycle=0, cycles=CLOSE_WITHIN + cycles, stop_closed=cycles + 1)
    record = run(table_path, [case], folder)[0]
    closed = record["closed_cycle"]
    if closed is None:
        raise SimulationError("the logic never closed the loop")
    skews = record["trace"]["skew"][closed + 1:closed + 1 + cycles]
    if len(skews) < cycles:
        raise SimulationError(f"only {len(skews)} comparisons after closing")
    return [math.nan if s is None else s for s in skews]
