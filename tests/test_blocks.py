import json
from pathlib import Path

import numpy as np
import pytest

from kaurel import blocks, measure
from kaurel.blocks import RecordError, TableError
from kaurel.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

EXPONENT = 0.7
BASE = 700e-6
LSB = 1e-6
GM = 0.7e-3
IPROP_REST = 150e-6
REST = BASE + 128 * LSB + IPROP_REST


def power_law(k, current):
    return k * np.asarray(current) ** EXPONENT


def band_gain(f_mid):
    """k of a band whose ring runs at f_mid at the rest current of code 128."""
    return f_mid / REST ** EXPONENT


# mid-code frequencies 0.6 to 1.3 GHz in steps of 0.1 GHz
MID = [0.6e9 + 0.1e9 * band for band in range(8)]


def small_table():
    currents = BASE + IPROP_REST + LSB * np.array([0, 64, 128, 192, 255])
    dv = np.linspace(-0.3, 0.3, 13)
    vp = np.linspace(0.5, 1.3, 9)
    return {
        "corner": "tt",
        "vdd": 1.8,
        "source": "schematic",
        "filter": {"r_ohm": 3000.0, "c2_f": 7e-13, "vcm_v": 0.9},
        "gm": {"dv_v": dv.tolist(), "iprop_a": (IPROP_REST + GM * dv).tolist()},
        "pump": {
            "icp_code": list(range(8)),
            "up_a": [25e-6 * (code + 1) for code in range(8)],
            "dn_a": [25.2e-6 * (code + 1) for code in range(8)],
            "vp_v": vp.tolist(),
            "up_vp_a": [100e-6] * 9,
            "dn_vp_a": [100.5e-6] * 9,
        },
        "detector": {"reset_s": 1.06e-10, "sign_offset_s": 1.7e-12},
        "dac": {"code": list(range(256)), "i_a": (LSB * np.arange(256)).tolist()},
        "ring": {
            "ictl_base_a": BASE,
            "bands": {
                str(band): {"ictl_a": currents.tolist(),
                            "f_hz": power_law(band_gain(MID[band]), currents).tolist()}
                for band in range(8)
            },
        },
    }


@pytest.fixture
def table():
    return small_table()


# ring interpolation

@pytest.mark.parametrize("current", [0.9e-3, 1.0e-3, 1.07e-3])
def test_ring_frequency_between_points_is_the_power_law(table, current):
    expected = power_law(band_gain(MID[5]), current)
    assert blocks.ring_frequency(table, 5, current) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("current", [0.3e-3, 0.6e-3, 1.4e-3, 2.5e-3])
def test_ring_frequency_extrapolates_as_the_power_law(table, current):
    expected = power_law(band_gain(MID[2]), current)
    assert blocks.ring_frequency(table, 2, current) == pytest.approx(expected, rel=1e-9)


def test_ring_frequency_takes_arrays_and_tells_bands_apart(table):
    currents = np.array([0.8e-3, 1.2e-3])
    slow = blocks.ring_frequency(table, 0, currents)
    fast = blocks.ring_frequency(table, 7, currents)
    assert fast / slow == pytest.approx([MID[7] / MID[0]] * 2, rel=1e-9)


def test_ring_gain_and_inverse(table):
    current = 1.0e-3
    frequency = power_law(band_gain(MID[4]), current)
    assert blocks.ring_gain(table, 4, current) == pytest.approx(EXPONENT * frequency / current, rel=1e-9)
    assert blocks.ring_current(table, 4, frequency) == pytest.approx(current, rel=1e-9)
    assert blocks.ring_current(table, 4, 3 * frequency) == pytest.approx(current * 3 ** (1 / EXPONENT),
                                                                        rel=1e-9)


@pytest.mark.parametrize("current", [0.0, -1e-3, float("nan")])
def test_ring_frequency_refuses_a_current_that_is_not_positive(table, current):
    with pytest.raises(ValueError):
        blocks.ring_frequency(table, 3, current)


@pytest.mark.parametrize("band", [-1, 8, "3"])
def test_ring_frequency_refuses_a_band_outside_the_bank(table, band):
    with pytest.raises(ValueError):
        blocks.ring_frequency(table, band, 1e-3)


# DAC, transconductor, control current

def test_dac_current(table):
    assert blocks.dac_current(table, 100) == pytest.approx(100e-6)
    assert blocks.dac_current(table, 100.25) == pytest.approx(100.25e-6)
    assert blocks.dac_current(table, 255) == pytest.approx(255e-6)


@pytest.mark.parametrize("code", [-1, 255.5, 256, float("nan")])
def test_dac_current_refuses_codes_outside_the_dac(table, code):
    with pytest.raises(ValueError):
        blocks.dac_current(table, code)


def test_iprop_follows_the_sign_of_vp_minus_vcm(table):
    assert blocks.iprop(table, 0.1) == pytest.approx(IPROP_REST + 0.1 * GM)
    assert blocks.iprop(table, -0.1) == pytest.approx(IPROP_REST - 0.1 * GM)
    assert blocks.gm_at(table) == pytest.approx(GM)


def test_iprop_holds_the_ends_of_the_table(table):
    assert blocks.iprop(table, 0.5) == pytest.approx(IPROP_REST + 0.3 * GM)
    assert blocks.iprop(table, -0.5) == pytest.approx(IPROP_REST - 0.3 * GM)


def test_control_current(table):
    assert blocks.control_current(table, 128) == pytest.approx(REST)
    assert blocks.control_current(table, 10, 0.2) == pytest.approx(BASE + 10 * LSB + IPROP_REST + 0.2 * GM)


# locking point

def test_locking_point_on_a_mid_code(table):
    point = blocks.locking_point(table, 1.0e9)
    assert (point.band, point.code) == (4, 128)
    assert point.kico == pytest.approx(EXPONENT * 1.0e9 / REST, rel=1e-9)


def test_locking_point_off_the_mid_code(table):
    band, code, kico = blocks.locking_point(table, 1.04e9)
    current = REST * (1.04) ** (1 / EXPONENT)
    assert band == 4
    assert code == round((current - BASE - IPROP_REST) / LSB)
    assert kico == pytest.approx(EXPONENT * 1.04e9 / current, rel=1e-9)


@pytest.mark.parametrize("target, band", [(1.049e9, 4), (1.051e9, 5), (0.651e9, 1), (0.649e9, 0)])
def test_locking_point_takes_the_nearest_mid_code(table, target, band):
    assert blocks.locking_point(table, target).band == band


def test_locking_point_out_of_reach(table):
    # bands 30 % apart leave the target between them out of the DAC's reach
    for band in range(8):
        points = table["ring"]["bands"][str(band)]
        points["f_hz"] = power_law(band_gain(0.5e9 * 1.3 ** band), points["ictl_a"]).tolist()
    with pytest.raises(ValueError, match="out of reach"):
        blocks.locking_point(table, 0.5e9 * 1.3 ** 3 * 1.14)


# table files

def test_save_and_load(table, tmp_path):
    path = tmp_path / "blocks.json"
    blocks.save(table, path)
    assert blocks.load(path) == json.loads(json.dumps(table))


def test_load_keeps_added_keys(table, tmp_path):
    table["generator"] = "a test"
    table["ring"]["bands"]["3"]["code"] = [0, 64, 128, 192, 255]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table))
    assert blocks.load(path)["generator"] == "a test"


def drop(table, *keys):
    target = table
    for key in keys[:-1]:
        target = target[key]
    del target[keys[-1]]


def replace(table, value, *keys):
    target = table
    for key in keys[:-1]:
        target = target[key]
    target[keys[-1]] = value


@pytest.mark.parametrize("keys", [
    ("corner",), ("vdd",), ("source",), ("filter",), ("filter", "c2_f"), ("gm", "iprop_a"),
    ("pump", "dn_vp_a"), ("detector", "sign_offset_s"), ("dac", "i_a"), ("ring", "ictl_base_a"),
    ("ring", "bands", "6"), ("ring", "bands", "0", "f_hz"),
])
def test_load_refuses_a_missing_key(table, tmp_path, keys):
    drop(table, *keys)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table))
    with pytest.raises(TableError):
        blocks.load(path)


@pytest.mark.parametrize("value, keys", [
    ([1e-6] * 255, ("dac", "i_a")),
    (list(range(1, 257)), ("dac", "code")),
    ([25e-6] * 7, ("pump", "up_a")),
    ([0.0] * 12, ("gm", "iprop_a")),
    ([1e-3, 1.1e-3], ("ring", "bands", "4", "f_hz")),
    (float("nan"), ("filter", "r_ohm")),
    (float("inf"), ("detector", "reset_s")),
    ("fast", ("detector", "sign_offset_s")),
    (-3000.0, ("filter", "r_ohm")),
    ([1e-3, float("nan"), 1.1e-3, 1.2e-3, 1.3e-3], ("ring", "bands", "2", "ictl_a")),
    ([1.2e-3, 1.1e-3, 1.3e-3, 1.4e-3, 1.5e-3], ("ring", "bands", "2", "ictl_a")),
    ([0.3, 0.2] + [0.4 + 0.01 * k for k in range(11)], ("gm", "dv_v")),
    ([1.0, 0.9, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7], ("pump", "vp_v")),
    (None, ("ring", "bands", "1", "f_hz")),
    ({}, ("ring", "bands")),
])
def test_load_refuses_a_garbled_value(table, tmp_path, value, keys):
    replace(table, value, *keys)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table))
    with pytest.raises(TableError):
        blocks.load(path)


def test_save_refuses_a_garbled_table(table, tmp_path):
    table["pump"]["dn_a"][3] = float("nan")
    with pytest.raises(TableError):
        blocks.save(table, tmp_path / "blocks.json")


def test_load_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(TableError):
        blocks.load(tmp_path / "none.json")
    path = tmp_path / "broken.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(TableError):
        blocks.load(path)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_tables_load(corner):
    table = blocks.load(CASES / ("blocks_%s.json" % corner))
    assert table["corner"] == corner
    assert table["generator"].startswith("generated by tools/make_block_tables.py")
    figures = dict(blocks.summary(table))
    assert figures["lock_1000mhz_band"] in range(8)


# ngspice records

def test_records_of_a_canned_run():
    records = blocks.parse_records((CASES / "blocks_records.txt").read_text(), "ictl")
    assert records["rest"] == [{"vcm_v": 0.899005, "ib_vco_a": 0.000695583, "iprop_a": 0.000144959}]
    assert blocks.column(records, "dac", "code").tolist() == [0, 1, 2]
    assert blocks.column(records, "dac", "i_a").tolist() == [2.46275e-10, 1.0113e-06, 2.02236e-06]
    assert blocks.column(records, "gm", "dv_v", 3).tolist() == [-0.398904, -0.388929, 0.0]


def test_records_need_the_end_line():
    text = (CASES / "blocks_records.txt").read_text().replace("rec end ictl", "")
    with pytest.raises(RecordError, match="did not finish"):
        blocks.parse_records(text, "ictl")
    with pytest.raises(RecordError):
        blocks.parse_records((CASES / "blocks_records.txt").read_text(), "pump")


@pytest.mark.parametrize("old, new", [
    ("i_a=1.0113E-06", "i_a="),
    ("i_a=1.0113E-06", "i_a=nan"),
    ("i_a=1.0113E-06", "i_a=1.0113E-06x"),
    ("rec dac code=1", "rec dac code 1"),
    ("rec end ictl\n", "rec end ictl\nrec gm dv_v=0.1 iprop_a=1e-4\n"),
])
def test_records_refuse_garbled_lines(old, new):
    text = (CASES / "blocks_records.txt").read_text()
    assert old in text
    with pytest.raises(RecordError):
        blocks.parse_records(text.replace(old, new, 1), "ictl")


def test_column_counts_and_names():
    records = blocks.parse_records((CASES / "blocks_records.txt").read_text(), "ictl")
    with pytest.raises(RecordError):
        blocks.column(records, "dac", "i_a", 256)
    with pytest.raises(RecordError):
        blocks.column(records, "dac", "f_hz")
    with pytest.raises(RecordError):
        blocks.column(records, "pump", "i_a")


# waveform measurements

def test_window_mean():
    t = np.linspace(0, 10e-9, 1001)
    y = t * 1e9
    assert blocks.window_mean(t, y, 2e-9, 6e-9) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        blocks.window_mean(t, y, 2e-9, 12e-9)


def test_ring_segments():
    # 1.0 GHz with 1 mA, then 1.25 GHz with 1.2 mA
    t = np.linspace(0, 40e-9, 80001)
    phase = np.where(t < 20e-9, 1.0e9 * t, 20 + 1.25e9 * (t - 20e-9))
    clock = 0.9 - 0.9 * np.cos(2 * np.pi * phase)
    current = np.where(t < 20e-9, 1.0e-3, 1.2e-3)
    segments = [(0.0, 3e-9, 20e-9), (20e-9, 23e-9, 40e-9), (40e-9, 40e-9, 40e-9)]
    rows = blocks.ring_segments(t, clock, {"ictl_a": current}, segments, 0.9)
    assert rows[0]["f_hz"] == pytest.approx(1.0e9, rel=1e-6)
    assert rows[1]["f_hz"] == pytest.approx(1.25e9, rel=1e-6)
    assert rows[0]["ictl_a"] == pytest.approx(1.0e-3, rel=1e-6)
    assert rows[1]["ictl_a"] == pytest.approx(1.2e-3, rel=1e-6)
    assert rows[0]["cycles"] == 16 and rows[1]["cycles"] == 20
    assert rows[2] == {"cycles": 0}


def test_ring_plan_leaves_whole_windows():
    segments, tmax, stop = blocks.ring_plan((0, 255), 1e9, 2e9)
    assert segments[0][0] == 0 and segments[1][0] == segments[0][2] == pytest.approx(segments[1][0])
    assert segments[1][2] - segments[1][1] == pytest.approx(blocks.WINDOW_CYCLES / 1e9)
    assert tmax == pytest.approx(1 / (blocks.POINTS_PER_CYCLE * 2e9))
    assert stop == segments[-1][2]


def test_ring_sources_step_each_bit():
    segments, _, _ = blocks.ring_plan((0, 255, 128), 1e9, 1e9)
    sources = blocks.ring_sources((0, 255, 128), segments, 1.8)
    start1, start2 = segments[1][0], segments[2][0]
    assert sources["vq7"] == [(0.0, 0.0), (start1, 0.0), (start1 + blocks.EDGE, 1.8)]
    assert sources["vq0"] == [(0.0, 0.0), (start1, 0.0), (start1 + blocks.EDGE, 1.8),
                              (start2, 1.8), (start2 + blocks.EDGE, 0.0)]


def pump_waves(plan, up, dn, vcm, slope, charge):
    """Ammeter current of an ideal pump: up positive, dn negative, plus C dv/dt."""
    t = np.linspace(0, plan[-1]["stop"], 200001)
    offset = np.zeros_like(t)
    current = np.zeros_like(t)
    for segment in plan:
        inside = (t >= segment["start"]) & (t < segment["stop"])
        level = up if segment["up"] else -dn
        if segment["ramp"]:
            local = t[inside] - segment["start"] - blocks.PUMP_SEGMENT
            rising = np.clip(local / blocks.PUMP_RAMP, 0, 1)
            falling = np.clip(local / blocks.PUMP_RAMP - 1, 0, 1)
            offset[inside] = blocks.PUMP_RAMP_END * (-1 + 2 * rising - 2 * falling)
            rate = np.gradient(offset, t)[inside]
            current[inside] = level * (1 + slope * offset[inside]) - charge * rate
        else:
            current[inside] = level
    return t, current, vcm + offset


def test_pump_currents_known_answers():
    plan, _ = blocks.pump_plan(ramps=True)
    t, current, vp = pump_waves(plan, 96e-6, 97e-6, 0.9, 0.02, 150e-15)
    up, dn, sweeps = blocks.pump_currents(t, current, vp, plan)
    assert up == pytest.approx(96e-6, rel=1e-6)
    assert dn == pytest.approx(97e-6, rel=1e-6)
    vp_up, up_vp = sweeps["up"]
    vp_dn, dn_vp = sweeps["dn"]
    grid = np.arange(-blocks.PUMP_SWING, blocks.PUMP_SWING + 1e-6, blocks.PUMP_VP_STEP)
    assert vp_up == pytest.approx(0.9 + grid, abs=1e-6)
    assert vp_dn == pytest.approx(0.9 + grid, abs=1e-6)
    # the charging current of the vp node cancels between the two ramps
    assert up_vp == pytest.approx(96e-6 * (1 + 0.02 * grid), rel=1e-4)
    assert dn_vp == pytest.approx(97e-6 * (1 + 0.02 * grid), rel=1e-4)


def test_pump_currents_need_both_sides():
    plan, _ = blocks.pump_plan(ramps=False)
    t, current, vp = pump_waves(plan, 96e-6, 97e-6, 0.9, 0, 0)
    with pytest.raises(MeasureError):
        blocks.pump_currents(t, current, vp, plan[:1])


def test_pump_sources_keep_time_ascending():
    plan, stop = blocks.pump_plan(ramps=True)
    for points in blocks.pump_sources(plan, 1.8).values():
        times = [point[0] for point in points]
        assert all(b > a for a, b in zip(times, times[1:]))
        assert times[-1] <= stop


def test_pump_plan_holds_up_then_dn():
    plan, stop = blocks.pump_plan(ramps=False)
    assert [(segment["up"], segment["dn"]) for segment in plan] == [(1, 0), (0, 1)]
    assert [time for segment in plan for time in (segment["start"], segment["stop"])] == pytest.approx(
        [30e-9, 60e-9, 65e-9, 95e-9], abs=1e-15)
    assert stop == pytest.approx(100e-9, abs=1e-15)
    plan, _ = blocks.pump_plan(ramps=True)
    assert [(segment["up"], segment["ramp"]) for segment in plan[2:]] == [(0, True), (1, True)]
    assert plan[3]["stop"] - plan[3]["start"] == pytest.approx(1030e-9, abs=1e-15)


def source_wave(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def ideal_detector(t, ref, fb, loop_en, level):
    """up (dn) set by a rising ref (fb) edge while loop_en is high, both cleared while it is low."""
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(1, len(t)):
        if loop_en[k] < level:
            continue
        up[k] = 1.8 if up[k - 1] or (ref[k] > level >= ref[k - 1]) else 0.0
        dn[k] = 1.8 if dn[k - 1] or (fb[k] > level >= fb[k - 1]) else 0.0
    return up, dn


def pump_edges(ramps, swap=False):
    plan, stop = blocks.pump_plan(ramps=ramps)
    sources = blocks.pump_sources(plan, 1.8)
    t = np.linspace(0, stop, int(stop / 10e-12) + 1)
    ref, fb = source_wave(t, sources["vrefsrc"]), source_wave(t, sources["vfbsrc"])
    if swap:
        ref, fb = fb, ref
    loop_en = 1.8 - source_wave(t, sources["vloopen"])
    return plan, t, ref, fb, loop_en


@pytest.mark.parametrize("ramps", [False, True])
def test_pump_sources_put_the_edges_at_the_segments(ramps):
    plan, t, ref, fb, loop_en = pump_edges(ramps)
    for wave, side in ((ref, "up"), (fb, "dn")):
        rises = measure.crossings(t, wave, 0.9)
        falls = measure.crossings(t, wave, 0.9, rising=False)
        starts = [segment["start"] for segment in plan if segment[side]]
        stops = [segment["stop"] for segment in plan if segment[side]]
        assert rises == pytest.approx(np.add(starts, blocks.EDGE / 2), abs=1e-12)
        # the input falls only once loop_en has dropped
        assert falls == pytest.approx(np.add(stops, blocks.PUMP_RELEASE + blocks.EDGE / 2), abs=1e-12)
    enables = measure.crossings(t, loop_en, 0.9)
    drops = measure.crossings(t, loop_en, 0.9, rising=False)
    assert enables == pytest.approx([segment["start"] - blocks.PUMP_ENABLE + blocks.EDGE / 2
                                     for segment in plan], abs=1e-12)
    assert drops == pytest.approx([segment["stop"] + blocks.EDGE / 2 for segment in plan], abs=1e-12)


@pytest.mark.parametrize("ramps", [False, True])
def test_pump_states_of_the_planned_edges(ramps):
    plan, t, ref, fb, loop_en = pump_edges(ramps)
    up, dn = ideal_detector(t, ref, fb, loop_en, 0.9)
    blocks.pump_states(t, up, dn, plan, 0.9)
    with pytest.raises(MeasureError):
        blocks.pump_states(t, dn, up, plan, 0.9)


def test_pump_states_catch_swapped_inputs():
    plan, t, ref, fb, loop_en = pump_edges(False, swap=True)
    up, dn = ideal_detector(t, ref, fb, loop_en, 0.9)
    with pytest.raises(MeasureError, match="segment 0: up fell"):
        blocks.pump_states(t, up, dn, plan, 0.9)


def test_pump_states_catch_a_side_lost_during_a_sweep():
    plan, t, ref, fb, loop_en = pump_edges(True)
    up, dn = ideal_detector(t, ref, fb, loop_en, 0.9)
    # the idle side of the last sweep fires late, so the detector resets both
    late = (t > plan[3]["start"] + 700e-9) & (t <= plan[3]["stop"])
    dn[late] = 1.8
    with pytest.raises(MeasureError, match="segment 3: dn rose"):
        blocks.pump_states(t, up, dn, plan, 0.9)
    dn[late] = 0.0
    up[late] = 0.0
    with pytest.raises(MeasureError, match="segment 3: up fell"):
        blocks.pump_states(t, up, dn, plan, 0.9)


@pytest.mark.parametrize("change", [
    lambda plan: plan.clear(),
    lambda plan: plan[0].update(dn=1),
    lambda plan: plan[1].update(dn=0),
    lambda plan: plan[1].update(start=plan[0]["stop"] + 1e-9),
    lambda plan: plan[1].update(stop=plan[1]["start"] + 20e-9),
    lambda plan: plan[0].update(start=1e-9),
    lambda plan: plan[0].pop("ramp"),
    lambda plan: plan.append("up"),
])
def test_pump_sources_refuse_a_garbled_plan(change):
    plan, _ = blocks.pump_plan(ramps=True)
    change(plan)
    with pytest.raises(ValueError):
        blocks.pump_sources(plan, 1.8)


TT_UP = [23.9e-6, 47.8e-6, 71.7e-6, 95.6e-6, 119.4e-6, 143.3e-6, 167.1e-6, 190.9e-6]
TT_DN = [24.0e-6, 48.1e-6, 72.1e-6, 96.1e-6, 120.2e-6, 144.2e-6, 168.2e-6, 192.2e-6]
SS_UP = [20.1e-6, 40.5e-6, 62.1e-6, 83.0e-6, 111.1e-6, 132.5e-6, 155.2e-6, 177.2e-6]
SS_DN = [19.9e-6, 40.0e-6, 60.9e-6, 81.4e-6, 105.4e-6, 126.3e-6, 148.1e-6, 169.5e-6]


def changed(values, code, value):
    values = list(values)
    values[code] = value
    return values


@pytest.mark.parametrize("up, dn, good", [
    (TT_UP, TT_DN, True),
    (SS_UP, SS_DN, True),
    ([0.57 * i for i in TT_UP], [0.57 * i for i in TT_DN], True),       # weaker pump: a bandwidth figure
    ([2.0 * i for i in TT_UP], [2.0 * i for i in TT_DN], True),
    (changed(TT_UP, 3, 0.2e-6), TT_DN, False),                           # one code's bias without current
    (TT_UP, changed(TT_DN, 0, 0.0), False),
    (TT_UP, changed(TT_DN, 0, 2.1 * TT_DN[0]), False),                   # a code at twice its share
    (changed(TT_UP, 7, TT_UP[3]), TT_DN, False),                         # code 7 reading code 3
    (TT_UP, changed(TT_DN, 7, TT_DN[3]), False),
    (TT_DN[::-1], TT_UP[::-1], False),                                   # codes in reverse order
    ([0.17e-6 * (k + 1) for k in range(8)], [0.17e-6 * (k + 1) for k in range(8)], False),  # dead table
    ([i * 1.18 for i in TT_UP], [i * 0.85 for i in TT_DN], False),       # up and dn 39 % apart
    (TT_UP[:7], TT_DN, False),
    (TT_UP, changed(TT_DN, 2, float("nan")), False),
])
def test_check_pump_table(up, dn, good):
    if good:
        blocks.check_pump_table(up, dn)
    else:
        with pytest.raises(MeasureError):
            blocks.check_pump_table(up, dn)


def test_check_bias():
    t = np.linspace(0, 100e-9, 101)
    working = np.full_like(t, 0.6)
    blocks.check_bias(t, working, 1.8)
    dead = np.full_like(t, 0.01)
    with pytest.raises(MeasureError, match="at 0 s"):
        blocks.check_bias(t, dead, 1.8)
    dip = working.copy()
    dip[40] = 0.3
    with pytest.raises(MeasureError, match="at 4e-08 s"):
        blocks.check_bias(t, dip, 1.8)
    with pytest.raises(MeasureError):
        blocks.check_bias(t, np.full_like(t, 1.7), 1.8)
    with pytest.raises(MeasureError):
        blocks.check_bias(t[:0], working[:0], 1.8)


def edge(t, time, rise=20e-12, rising=True):
    level = np.clip((t - time) / rise + 0.5, 0, 1)
    return 1.8 * (level if rising else 1 - level)


def detector_waves(skews, reset, sign_high):
    """Ref and fb edges a period apart, the last pulse pair and a sign level."""
    t = np.linspace(0, 13e-9, 260001)
    period = blocks.DETECTOR_PERIOD
    starts = blocks.DETECTOR_START + period * np.arange(len(skews))
    ref = sum(edge(t, start) - edge(t, start + period / 2) for start in starts)
    fb = sum(edge(t, start + skew) - edge(t, start + skew + period / 2) for start, skew in zip(starts, skews))
    later = starts[-1] + max(skews[-1], 0) + 80e-12
    dn = edge(t, later) - edge(t, later + reset + 5e-12)
    up = edge(t, later - 10e-12) - edge(t, later + reset)
    sign = np.full_like(t, 1.8 if sign_high else 0.0)
    return t, ref, fb, up, dn, sign


@pytest.mark.parametrize("skew, high", [(3e-12, True), (-3e-12, False)])
def test_detector_trial(skew, high):
    waves = detector_waves([200e-12, skew, skew], 106e-12, high)
    skews, reset, decision = blocks.detector_trial(*waves, 0.9, 3)
    assert skews == pytest.approx([200e-12, skew, skew], abs=1e-14)
    assert reset == pytest.approx(106e-12, abs=1e-14)
    assert decision is high


def test_detector_trial_counts_edges():
    waves = detector_waves([200e-12, 0.0, 0.0], 106e-12, True)
    with pytest.raises(MeasureError):
        blocks.detector_trial(*waves, 0.9, 4)


def test_detector_sources_put_fb_after_ref_for_a_positive_lead():
    sources = blocks.detector_sources(1.8, [0.0, 5e-12])
    ref_rises = [time for (time, value), (_, previous) in
                 zip(sources["vrefsrc"][1:], sources["vrefsrc"]) if value == 1.8 and previous == 0.0]
    fb_rises = [time for (time, value), (_, previous) in
                zip(sources["vfbsrc"][1:], sources["vfbsrc"]) if value == 1.8 and previous == 0.0]
    assert np.subtract(fb_rises, ref_rises) == pytest.approx([0.0, 5e-12], abs=1e-18)


# netlist source

def test_netlist_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "kaurel_lf.spice").read_text()
                       + (ROOT / "circuits" / "kaurel_gm.spice").read_text())
    assert blocks.netlist_source(netlist) == "schematic"
    netlist.write_text(netlist.read_text().replace("l=6.58", "l=6.7", 1))
    assert blocks.netlist_source(netlist) == "netlist"


# sign threshold search

@pytest.mark.parametrize("threshold", [1.3e-12, -5.2e-12, 17e-12])
def test_threshold_search_finds_the_flip(threshold):
    # pin skews sit 0.2 ps after the lead, and sign is 1 for fb late past the threshold
    def trial(lead):
        return lead + 0.2e-12, lead + 0.2e-12 > threshold

    resolution = 2 * blocks.SIGN_WINDOW / 2 ** blocks.SIGN_STEPS
    assert blocks.threshold_search(trial) == pytest.approx(threshold, abs=resolution / 2)


@pytest.mark.parametrize("decision", [True, False])
def test_threshold_search_refuses_a_flip_outside_the_window(decision):
    with pytest.raises(blocks.BenchError):
        blocks.threshold_search(lambda lead: (lead, decision))


def test_threshold_search_refuses_a_swapped_sign():
    with pytest.raises(blocks.BenchError):
        blocks.threshold_search(lambda lead: (lead, lead < 1e-12))


# DAC table from its bits

def dac_runs(offset=0.2e-6, lsb=1.01e-6, bend=0.0):
    currents = [offset + lsb * code - bend * (code / 255) ** 2 for code in blocks.ICTL_CODES]
    return blocks.ICTL_CODES, currents


def test_dac_table_adds_the_bits():
    codes, currents = dac_runs()
    table, gap = blocks.dac_table(codes, currents)
    assert table == pytest.approx(0.2e-6 + 1.01e-6 * np.arange(256), rel=1e-9)
    assert gap == pytest.approx(0, abs=1e-9)


def test_dac_table_refuses_bits_that_do_not_add():
    codes, currents = dac_runs(bend=2e-6)
    with pytest.raises(MeasureError, match="off the sum of its bits"):
        blocks.dac_table(codes, currents)


def test_dac_table_needs_every_bit():
    with pytest.raises(MeasureError):
        blocks.dac_table([0, 1, 2, 4, 8, 16, 32, 128], [0.0, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6, 128e-6])


def test_sweep_means_cancel_the_charging_current():
    t = np.linspace(0, 1.1e-6, 110001)
    points = [(0.0, 0.0)] + blocks.sweep_points(0.0, 30e-9, 500e-9, 0.42)
    offset = np.interp(t, *zip(*points))
    # a block whose output lags its input by 1 ns, plus 1 pF charged by the sweep
    lagged = np.interp(t - 1e-9, t, offset)
    current = 1e-3 * lagged + 1e-12 * np.gradient(offset, t)
    grid = np.arange(-0.4, 0.401, 0.1)
    swept, out = blocks.sweep_means(t, [offset, current], 0.0, 30e-9, 500e-9, 0.42, grid, 2e-9)
    assert swept == pytest.approx(grid, abs=1e-9)
    assert out == pytest.approx(1e-3 * grid, abs=1e-9)


# tables of some ring bands (the loop bench's)

def test_partial_table_holds_the_bands_it_names(synthetic):
    whole = synthetic["ring"]["bands"]
    synthetic["ring"]["bands"] = {"4": whole["4"]}
    with pytest.raises(TableError, match="0 to 7"):
        blocks.check(synthetic)
    synthetic["ring"]["bands_run"] = [4]
    blocks.check(synthetic)
    synthetic["ring"]["bands_run"] = [3]
    with pytest.raises(TableError, match=r"\[3\]"):
        blocks.check(synthetic)
    for garbled in ([], [4, 4], [8], ["4"], [True], 4):
        synthetic["ring"]["bands_run"] = garbled
        with pytest.raises(TableError, match="bands_run"):
            blocks.check(synthetic)
    # naming band 4 alone while holding all eight is refused too
    synthetic["ring"]["bands"] = whole
    synthetic["ring"]["bands_run"] = [4]
    with pytest.raises(TableError, match=r"\[4\]"):
        blocks.check(synthetic)


def test_characterise_refuses_bands_outside_0_to_7(tmp_path):
    with pytest.raises(TableError, match="not some of 0 to 7"):
        blocks.characterise("header.spice", "netlist.spice", tmp_path, 1.8, "tt", bands=[8])
    with pytest.raises(TableError, match="not some of 0 to 7"):
        blocks.characterise("header.spice", "netlist.spice", tmp_path, 1.8, "tt", bands=[])
