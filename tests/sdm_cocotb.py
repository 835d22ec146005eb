"""cocotb side of the modulator test: kaurel_sdm alone, its codes read at every edge."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

HALF = 5000     # ps


def _read(signal):
    try:
        return int(signal.value)
    except ValueError:
        return None


@cocotb.test()
async def codes(dut):
    plan = json.loads(Path(os.environ["KAUREL_SDM_PLAN"]).read_text())
    out = Path(os.environ["KAUREL_SDM_RECORDS"])
    records = {"reset": [], "cycles": []}

    dut.clk.value = 0
    dut.rstb.value = 0
    dut.acc.value = plan["reset_acc"]
    await Timer(HALF, unit="ps")

    # in reset, a few whole cycles
    for _ in range(3):
        dut.clk.value = 1
        await ReadOnly()
        records["reset"].append([_read(dut.code), _read(dut.code_fall)])
        await Timer(HALF, unit="ps")
        dut.clk.value = 0
        await ReadOnly()
        records["reset"].append([_read(dut.code), _read(dut.code_fall)])
        await Timer(HALF, unit="ps")
    dut.rstb.value = 1
    await Timer(HALF, unit="ps")

    # acc changes just after each rising edge, as the accumulator's register does
    for acc in plan["acc"]:
        dut.clk.value = 1
        await ReadOnly()
        code = _read(dut.code)
        held = _read(dut.code_fall)
        await Timer(1, unit="ps")
        dut.acc.value = acc
        await Timer(HALF - 1, unit="ps")
        dut.clk.value = 0
        await ReadOnly()
        records["cycles"].append({"code": code, "code_fall_before": held,
                                  "code_after_fall": _read(dut.code), "code_fall": _read(dut.code_fall)})
        await Timer(HALF, unit="ps")
    out.write_text(json.dumps(records))
