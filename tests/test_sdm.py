"""The modulator (kaurel_sdm) in Icarus against the serial two-step modulator and known answers."""

import json
import random
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ONE = 1 << 14
LONG = 1 << 13          # cycles after which a residue stepping by 2x returns to its start


def serial(accumulators, residue=0):
    """Half-cycle codes of a first-order modulator stepping twice a cycle, one half step
    after the other, from the accumulator held over each cycle."""
    codes = []
    for acc in accumulators:
        whole, fraction = acc // ONE, acc % ONE
        for _ in range(2):
            residue += fraction
            carry = residue // ONE
            residue -= carry * ONE
            codes.append(min(255, whole + carry))
    return codes


def plan():
    rng = random.Random(11)
    segments = [("mean_203000", 0x203000, LONG), ("mean_048d15", 0x048D15, LONG),
                ("mean_000001", 0x000001, LONG), ("mean_3fbfff", 0x3FBFFF, LONG),
                ("half_1fe000", 0x1FE000, 64), ("top", 0x3FFFFF, 64), ("top_whole", 0x3FC001, 64),
                ("bottom", 0x000000, 64)]
    accumulators, spans = [], {}
    for name, acc, cycles in segments:
        spans[name] = (len(accumulators), acc, cycles)
        accumulators += [acc] * cycles

    # a seeded walk with steps of up to a few codes
    walk, acc = [], 0x200000
    for _ in range(2000):
        acc = min(max(acc + rng.randint(-3 * ONE, 3 * ONE), 0), (1 << 22) - 1)
        walk.append(acc)
    spans["walk"] = (len(accumulators), None, len(walk))
    accumulators += walk
    return accumulators, spans


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    from cocotb_tools.runner import get_runner
    folder = tmp_path_factory.mktemp("sdm")
    accumulators, spans = plan()
    plan_path, records_path = folder / "plan.json", folder / "records.json"
    plan_path.write_text(json.dumps({"reset_acc": 0x2A5555, "acc": accumulators}))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "kaurel_sdm.sv"], hdl_toplevel="kaurel_sdm",
                 build_dir=folder / "build", timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module="sdm_cocotb", hdl_toplevel="kaurel_sdm", hdl_toplevel_lang="verilog",
                build_dir=folder / "build", test_dir=folder, log_file=folder / "sim.log",
                extra_env={"KAUREL_SDM_PLAN": str(plan_path), "KAUREL_SDM_RECORDS": str(records_path)},
                results_xml=str(folder / "results.xml"), timescale=("1ps", "1ps"))
    records = json.loads(records_path.read_text())
    cycles = records["cycles"]
    assert len(cycles) == len(accumulators)
    # the codes of cycle k come from the accumulator set in cycle k - 1
    held = [0x2A5555] + accumulators[:-1]
    return records, cycles, held, spans


def half_cycle_codes(cycles, first, count):
    codes = []
    for cycle in cycles[first:first + count]:
        codes += [cycle["code"], cycle["code_fall"]]
    return codes


def test_reset_values(run):
    records, *_ = run
    assert records["reset"] and all(pair == [128, 128] for pair in records["reset"])


def test_bit_exact_against_the_serial_modulator(run):
    _, cycles, held, _ = run
    assert half_cycle_codes(cycles, 0, len(cycles)) == serial(held)


@pytest.mark.parametrize("name", ["mean_203000", "mean_048d15", "mean_000001", "mean_3fbfff"])
def test_mean_of_both_codes_is_the_accumulator(run, name):
    _, cycles, _, spans = run
    first, acc, count = spans[name]
    # from the cycle after the accumulator is set, whole turns of the residue
    codes = half_cycle_codes(cycles, first + 1, count)
    assert len(codes) == 2 * LONG
    assert Fraction(sum(codes), len(codes)) == Fraction(acc, ONE)
    assert max(codes) - min(codes) == 1
    # the first half alone is not the accumulator at every fraction
    if name == "mean_203000":
        assert Fraction(sum(codes[0::2]), LONG) != Fraction(acc, ONE)


def test_half_fraction_alternates_within_the_cycle(run):
    _, cycles, _, spans = run
    first, acc, count = spans["half_1fe000"]
    codes = half_cycle_codes(cycles, first + 1, count - 1)
    assert set(codes) == {127, 128}
    assert all(a != b for a, b in zip(codes, codes[1:]))
    assert len(set(codes[0::2])) == 1 and len(set(codes[1::2])) == 1


@pytest.mark.parametrize("name, code", [("top", 255), ("top_whole", 255), ("bottom", 0)])
def test_rails_hold_both_codes(run, name, code):
    _, cycles, _, spans = run
    first, _, count = spans[name]
    assert set(half_cycle_codes(cycles, first + 1, count - 1)) == {code}


def test_code_fall_moves_on_the_falling_edge_only(run):
    _, cycles, _, _ = run
    changed = 0
    for earlier, cycle in zip(cycles, cycles[1:]):
        assert cycle["code_fall_before"] == earlier["code_fall"]
        assert cycle["code_after_fall"] == cycle["code"]
        changed += cycle["code_fall"] != earlier["code_fall"]
    assert changed > 100


def test_serial_reference_known_answers():
    # 0.25 of a code: one bump every other cycle, in the second half
    assert serial([0x200000 + ONE // 4] * 4) == [128, 128, 128, 129, 128, 128, 128, 129]
    assert serial([0x3FFFFF] * 2) == [255] * 4
    assert serial([0x1FE000] * 2) == [127, 128, 127, 128]
