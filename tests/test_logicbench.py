"""Logic bench helpers, on synthetic tables and stub logic with known answers."""

import json

import pytest

from conftest import BAND_STEP, table
from kaurel import logicbench, logicsim, model
from kaurel.logicbench import BenchError

PORTS = """
module kaurel_logic (
    input  logic       ref_clk, rstb, fb, sign, we,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       en, ring_en, pump_en, div_rstb,
    output logic [2:0] band,
    output logic [1:0] nsel,
    output logic [2:0] icp,
    output logic [7:0] code, code_fall,
    output logic       locked, cal_fail, err, bias_fast
);
    assign {rdata, en, ring_en, pump_en, div_rstb, band, nsel, icp, code, code_fall, locked, cal_fail, bias_fast} = '0;
    assign err = %s;
endmodule
"""


@pytest.fixture
def blocks():
    return model.Blocks(table())


# reading the design and the reset test

def test_unknown_outputs_reads_its_line():
    assert logicbench.unknown_outputs("unknown_outputs = 3\n9 passed, 3 failed\n") == 3
    assert logicbench.unknown_outputs("start\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "12 passed, 0 failed\n", "unknown_outputs = x\n",
                                  "unknown_outputs = 1\nunknown_outputs = 1\n"])
def test_unknown_outputs_missing_or_garbled_raises(text):
    with pytest.raises(BenchError):
        logicbench.unknown_outputs(text)


def test_sequencer_constant():
    text = "localparam int SETTLE = 4;\n    localparam int DRIFT_RESERVE = 18;  // codes\n"
    assert logicbench.sequencer_constant(text, "DRIFT_RESERVE") == 18
    assert logicbench.sequencer_constant(text, "SETTLE") == 4
    with pytest.raises(BenchError):
        logicbench.sequencer_constant(text, "RESERVE")
    with pytest.raises(BenchError):
        logicbench.sequencer_constant("localparam int MID = mid;", "MID")


def test_sequencer_constants_of_the_design():
    text = logicbench.SEQUENCER.read_text()
    for name in ("MID", "DRIFT_RESERVE_TOP", "DRIFT_RESERVE_BOTTOM"):
        assert 0 < logicbench.sequencer_constant(text, name) < model.CODES


@pytest.mark.parametrize("err, count", [("1'b0", 0), ("1'bx", 1)])
def test_reset_test_counts_unknown_outputs(tmp_path, err, count):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "kaurel_logic.sv").write_text(PORTS % err)
    assert logicbench.reset_test(tmp_path / "run", rtl) == count


def test_reset_test_that_cannot_compile_raises(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "kaurel_logic.sv").write_text("module kaurel_logic (input logic ref_clk);\nendmodule\n")
    with pytest.raises(BenchError):
        logicbench.reset_test(tmp_path / "run", rtl)


# figures from the block tables

def test_band_counts_of_the_synthetic_ring(blocks):
    # band 5 runs at 1 GHz at code 128, neighbours 13 % either side
    counts = logicbench.band_counts(blocks, 10, [128])
    assert counts[5] == pytest.approx(32.0, rel=1e-3)
    assert counts[4] == pytest.approx(32.0 / BAND_STEP, rel=1e-3)
    assert counts[6] == pytest.approx(32.0 * BAND_STEP, rel=1e-3)
    assert logicbench.band_counts(blocks, 8, [128])[5] == pytest.approx(40.0, rel=1e-3)
    assert logicbench.band_counts(blocks, 10, [128], scale=0.5)[5] == pytest.approx(16.0, rel=1e-3)
    dithered = logicbench.band_counts(blocks, 10, [127, 129])[5]
    assert dithered == pytest.approx(32.0, rel=1e-4) and dithered != counts[5]
    with pytest.raises(BenchError):
        logicbench.band_counts(blocks, 10, [])


def test_search_bands():
    assert logicbench.search_bands([20.0, 28.3, 32.0, 36.2]) == [2]
    # 1.5 and 2.0 counts off lie within the counter's reach of each other, in either order
    assert logicbench.search_bands([26.0, 30.5, 34.0, 38.0]) == [1, 2]
    assert logicbench.search_bands([26.0, 30.0, 33.5, 38.0]) == [1, 2]
    assert logicbench.search_bands([25.0, 29.0, 33.0, 37.0]) == [2]
    assert logicbench.search_bands([21.0, 25.0, 29.0, 33.0]) == [3]
    assert logicbench.search_bands([33.0, 37.0, 41.0]) == [0]


def test_ring_and_scale(blocks):
    assert logicbench.ring_hz(blocks, 5, 128) == pytest.approx(1e9, rel=1e-3)
    half = logicbench.ring_hz(blocks, 5, 128.5)
    assert logicbench.ring_hz(blocks, 5, 128) < half < logicbench.ring_hz(blocks, 5, 129)
    assert logicbench.ring_hz(blocks, 5, 128, scale=2.0) == pytest.approx(2e9, rel=1e-3)
    assert logicbench.scale_for(blocks, 5, 128, 10) == pytest.approx(1.0, rel=1e-3)
    assert logicbench.scale_for(blocks, 5, 128, 8) == pytest.approx(0.8, rel=1e-3)
    assert logicbench.nearest_code(blocks, 5, 10) == 128
    assert logicbench.nearest_code(blocks, 5, 10, scale=1.01) < 128


# per-cycle records

def samples(band, pump_en, div_rstb, rdata):
    return {"band": band, "pump_en": pump_en, "div_rstb": div_rstb, "rdata": rdata}


def test_search_steps_and_their_direction():
    # the move to band 4 with the divider in reset is the start, not a step
    record = samples(band=[3, 4, 4, 6, 6, 5, 5, 5, 5],
                     pump_en=[0, 0, 0, 0, 0, 0, 0, 1, 1],
                     div_rstb=[0, 0, 1, 1, 1, 1, 1, 1, 1],
                     rdata=[0, 0, 0, 29, 29, 35, 35, 35, 35])
    steps = logicbench.search_steps(record)
    assert steps == [(3, 4, 6, 29), (5, 6, 5, 35)]
    assert logicbench.wrong_steps(steps) == []
    wrong = [(3, 4, 6, 35), (5, 6, 5, 29), (7, 5, 4, 32), (9, 4, 5, 32)]
    assert logicbench.wrong_steps(wrong) == wrong[:2]

    # the first windows are short and count against 16
    short = [(3, 4, 2, 20), (5, 2, 3, 12), (7, 3, 2, 35), (9, 2, 3, 29)]
    assert logicbench.wrong_steps(short, short=2) == []
    assert logicbench.wrong_steps(short, short=0) == short[:1]
    assert logicbench.wrong_steps(short, short=4) == short[3:]


def test_first_and_drops():
    assert logicbench.first([0, 0, 1, 1, 0, 1]) == 2
    assert logicbench.first([0, 0, 1, 1, 0, 1], start=3, level=0) == 4
    assert logicbench.first([0, 0]) is None
    assert logicbench.drops([1, 1, 0, 1, 0], 1) == [2, 4]


def refusal_record(err_after):
    s = {"band": [5] * 8, "rdata": [2] * 8, "locked": [0, 1, 1, 1, 1, 1, 1, 1],
         "err": [0, 0, 0, 0] + [err_after] * 4}
    return {"samples": s, "fired": [(4, "write")], "unfired": []}


def test_refusal_check():
    case = {"expect": {}}
    assert logicbench.check_refusal(case, refusal_record(1), None, {}) is None
    assert "err" in logicbench.check_refusal(case, refusal_record(0), None, {})
    kept = refusal_record(1)
    kept["samples"]["rdata"][6] = 7
    assert "read" in logicbench.check_refusal(case, kept, None, {})


def test_judge_fails_an_errored_or_unknown_case():
    case = {"check": "loss", "expect": {}}
    assert logicbench.judge(case, {"error": "logic output band is x"}, None, {}) == \
        "logic output band is x"
    record = refusal_record(1)
    record["samples"]["unknown"] = [0, 0, 1, 0, 0, 0, 0, 0]
    assert "unknown" in logicbench.judge({"check": "refusal", "expect": {}}, record, None, {})


# actions on the register port, through the logic in Icarus

def test_actions_fire_on_their_edge(tmp_path):
    path = tmp_path / "synthetic.json"
    path.write_text(json.dumps(table()))
    build_dir = logicsim.build(tmp_path / "build")
    after = 30
    cases = [logicbench.case("write_ki", "tt", "refusal", cycles=after + 10,
                             actions=[dict(kind="write", addr=logicsim.KI, data=5, since="reset",
                                           after=after)]),
             logicbench.case("refuse_ki", "tt", "refusal", cycles=after + 10,
                             actions=[dict(kind="observe", addr=logicsim.KI, since="reset", after=after),
                                      dict(kind="write", addr=logicsim.KI, data=9, after=2)])]
    written, refused = logicbench.simulate(build_dir, tmp_path / "run", path, cases)
    assert written["fired"] == [[after, "write"]]
    assert written["samples"]["rdata"][after - 1] != 5
    assert set(written["samples"]["rdata"][after:]) == {5}
    assert not any(written["samples"]["err"])
    assert refused["fired"] == [[after, "observe"], [after + 2, "write"]]
    assert set(refused["samples"]["rdata"][after:]) == {1}
    assert refused["samples"]["err"][after + 1] == 0 and all(refused["samples"]["err"][after + 2:])


# icp table and listed misses

TABLE_TEXT = """
    logic [0:0] region;
    always_comb begin
        case ({nsel, band, region})
%s            default: icp = 3'd3;
        endcase
    end
"""


def small_table(change=None):
    # icp counts up with the index and one more for each N, so every field of it tells
    lines = ["            6'b%s: icp = 3'd%d;\n" % (format(i, "06b"), (i + i // 16) % 8) for i in range(48)]
    if change is not None:
        lines = change(lines)
    return TABLE_TEXT % "".join(lines)


def test_icp_entries_by_n_band_and_region():
    table = logicbench.icp_entries(small_table())
    entries, bits = table
    assert bits == 1 and len(entries) == 48
    # N 10, band 5, upper codes: index 10 101 1 is 43, so icp (43 + 2) % 8
    assert logicbench.table_icp(table, 10, 5, 200) == 5
    assert logicbench.table_icp(table, 10, 5, 100) == 4
    # N 8, band 2, upper codes: index 00 010 1 is 5
    assert logicbench.table_icp(table, 8, 2, 200) == 5
    assert logicbench.table_icp(table, 8, 2, 127) == 4
    # N 9, band 6, lower codes: index 01 110 0 is 28
    assert logicbench.table_icp(table, 9, 6, 0) == 5
    assert logicbench.table_icp(table, 9, 3, 255) == 0


@pytest.mark.parametrize("change", [lambda lines: lines[:-1], lambda lines: lines + lines[:1],
                                    lambda lines: [lines[0].replace("6'b000000", "5'b00000")] + lines[1:]])
def test_icp_entries_missing_or_garbled_raise(change):
    with pytest.raises(BenchError):
        logicbench.icp_entries(small_table(change))
    with pytest.raises(BenchError):
        logicbench.icp_entries(small_table().replace("logic [0:0] region;", ""))


def test_icp_entries_of_the_design():
    entries, bits = logicbench.icp_entries(logicbench.ICP_TABLE.read_text())
    assert len(entries) == 3 * (model.BANDS << bits)
    assert set(entries.values()) <= set(range(model.ICP_CODES))


def test_listed_misses():
    text = "# header\n\nlock_code_tt_+0.35 never reverses twice in 64 cycles\n"
    assert logicbench.listed_misses(text) == {"lock_code_tt_+0.35": "never reverses twice in 64 cycles"}
    assert logicbench.listed_misses("") == {}
    with pytest.raises(BenchError):
        logicbench.listed_misses("lock_code_tt_+0.35\n")
    logicbench.listed_misses(logicbench.MISSES.read_text())


def icp_record(icp, rdata, band, top, pump_en=None, ndiv=10, code=None):
    size = len(icp)
    return {"scale": 1.0, "samples": {"icp": icp, "rdata": rdata, "band": band, "top": top, "ndiv": [ndiv] * size,
                        "code": code or top, "code_fall": code or top,
                        "pump_en": pump_en or [0, 0] + [1] * (size - 2), "locked": [0] * (size - 1) + [1]},
            "fired": [(1, "observe")], "unfired": []}


def test_bandwidth_estimate_of_the_synthetic_ring(blocks):
    # band 5 at mid code is 1 GHz; icp 6 is the only code inside 4.0 to 5.4 MHz
    inside = [icp for icp in range(model.ICP_CODES)
              if logicbench.in_window(*logicbench.bandwidth_estimate(blocks, 5, 128, 10, icp))]
    assert inside == [6]
    low, high = logicbench.bandwidth_estimate(blocks, 5, 128, 10, 6)
    assert 4.5e6 < low < high < 5.0e6
    # the same ring run at 0.8 GHz with N = 8 has the same gain over N
    scaled = logicbench.bandwidth_estimate(blocks, 5, 128, 8, 6)
    assert scaled[0] == pytest.approx(low, rel=1e-6)


def test_bent_ring_scales_its_gain_about_the_pivot(blocks):
    pivot = float(blocks.control(128, 0.0))
    bent = logicbench.BentBlocks(table(), 2.0, pivot)
    assert float(bent.ring(5, pivot)) == pytest.approx(float(blocks.ring(5, pivot)), rel=1e-9)
    assert bent.kico(5, 128) == pytest.approx(2 * blocks.kico(5, 128), rel=1e-4)
    flatter = logicbench.BentBlocks(table(), 0.5, pivot)
    assert flatter.kico(5, 128) == pytest.approx(0.5 * blocks.kico(5, 128), rel=1e-4)
    # Twice the gain wants 3.5 pump units for icp 6's seven, and 3 or 4 units (icp 2 or 3)
    # miss the window on either side: the pump's low codes are too coarse for it.
    assert logicbench.bandwidth_estimate(bent, 5, 128, 10, 2)[0] < 4.0e6
    assert logicbench.bandwidth_estimate(bent, 5, 128, 10, 3)[1] > 5.4e6
    with pytest.raises(BenchError):
        logicbench.BentBlocks(table(), 0.0, pivot)
    with pytest.raises(BenchError):
        logicbench.BentBlocks(table(), 1.0, -1.0)


def test_icp_checks(blocks):
    table_entries = logicbench.icp_entries(small_table())
    constants = {"icp_table": table_entries}
    # at the search's closing, band 5 and preset 128: icp 6 inside the window, 5 and 7 not
    good = icp_record([6] * 4, [6] * 4, [5] * 4, [128] * 4)
    assert logicbench.check_icp_search({}, good, blocks, constants) is None
    low = icp_record([5] * 4, [5] * 4, [5] * 4, [128] * 4)
    assert "3.88 to 4.16 MHz" in logicbench.check_icp_search({}, low, blocks, constants)
    high = icp_record([7] * 4, [7] * 4, [5] * 4, [128] * 4)
    assert "5.42 to 5.64 MHz" in logicbench.check_icp_search({}, high, blocks, constants)
    unread = icp_record([6] * 4, [6, 6, 6, 7], [5] * 4, [128] * 4)
    assert "reads 7" in logicbench.check_icp_search({}, unread, blocks, constants)

    # with a flat ring the fallback table decides: band 5 at preset 200, N 10 gives 5
    flat = icp_record([5] * 4, [5] * 4, [5] * 4, [200] * 4)
    assert logicbench.check_icp_fallback({}, flat, blocks, constants) is None
    other = icp_record([3] * 4, [3] * 4, [5] * 4, [200] * 4)
    assert "table gives 5" in logicbench.check_icp_fallback({}, other, blocks, constants)

    # a hop needs the pump off for the gain count, and the icp in lock inside the window
    hop = icp_record([6] * 6, [6] * 6, [4, 4, 5, 5, 5, 5], [128] * 6, pump_en=[0, 1, 0, 0, 1, 1])
    assert logicbench.check_icp_hop({}, hop, blocks, constants) is None
    unmeasured = icp_record([6] * 6, [6] * 6, [4, 4, 5, 5, 5, 5], [128] * 6, pump_en=[0, 1, 1, 1, 1, 1])
    assert "no gain count" in logicbench.check_icp_hop({}, unmeasured, blocks, constants)
    stale = icp_record([4] * 6, [4] * 6, [4, 4, 5, 5, 5, 5], [128] * 6, pump_en=[0, 1, 0, 0, 1, 1])
    assert "outside" in logicbench.check_icp_hop({}, stale, blocks, constants)
    still = icp_record([6] * 5, [6] * 5, [5] * 5, [128] * 5)
    assert "no band hop" in logicbench.check_icp_hop({}, still, blocks, constants)

    # auto 0 keeps the written code through the hop
    manual = {"expect": {"icp": 1}}
    kept = icp_record([1] * 5, [1] * 5, [5, 5, 5, 2, 2], [200, 200, 200, 100, 100])
    assert logicbench.check_icp_manual(manual, kept, None, constants) is None
    taken = icp_record([1, 1, 1, 4, 4], [1, 1, 1, 4, 4], [5, 5, 5, 2, 2], [200, 200, 200, 100, 100])
    assert "auto 0" in logicbench.check_icp_manual(manual, taken, None, constants)


def test_ring_gain_check(blocks):
    locked = icp_record([6] * 4, [6] * 4, [5] * 4, [128] * 4)
    locked["samples"]["locked"] = [0, 1, 1, 1]
    assert logicbench.check_ring_gain({}, locked, blocks, {}) is None
    case = {"ring_gain": (2.0, float(blocks.control(128, 0.0))), "corner": "tt"}
    # the bent table is read from the corner's file, so use the plain one by hand here
    assert "outside" in logicbench.window_reason(logicbench.BentBlocks(table(), 2.0, case["ring_gain"][1]),
                                                 5, 128, 10, 6, "in lock")
    dropped = icp_record([6] * 4, [6] * 4, [5] * 4, [128] * 4)
    dropped["samples"]["locked"] = [0, 1, 0, 1]
    assert "lock lost" in logicbench.check_ring_gain({}, dropped, blocks, {})
    never = icp_record([6] * 4, [6] * 4, [5] * 4, [128] * 4)
    never["samples"]["locked"] = [0] * 4
    assert "no lock" in logicbench.check_ring_gain({}, never, blocks, {})


def test_lock_budget_check():
    start = logicsim.RESET_CYCLES
    on_time = {"samples": {"locked": [0] * (start + logicbench.LOCK_BUDGET) + [1]}}
    late = {"samples": {"locked": [0] * (start + logicbench.LOCK_BUDGET + 1) + [1]}}
    never = {"samples": {"locked": [0] * 500}}
    assert logicbench.check_lock_budget({}, on_time, None, {}) is None
    assert "no lock" in logicbench.check_lock_budget({}, late, None, {})
    assert "no lock" in logicbench.check_lock_budget({}, never, None, {})


def test_mean_code_counts_both_halves():
    # at half a code the first half holds the lower code and the second the upper
    samples = {"code": [90, 100, 100, 100], "code_fall": [90, 101, 101, 101]}
    assert logicbench.mean_code(samples, 1) == 100.5
    assert logicbench.mean_code({"code": samples["code_fall"], "code_fall": samples["code"]}, 1) == 100.5
    with pytest.raises(KeyError):
        logicbench.mean_code({"code": [100]}, 0)
