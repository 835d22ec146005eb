"""The routed logic's power at the typical Liberty corner, from its switching activity in lock."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from kaurel import logicsim

ROOT = logicsim.ROOT
TABLE = ROOT / "tests" / "cases" / "blocks_tt.json"
DUMP_MODULE = ROOT / "flow" / "activity_dump.v"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
VARIANT = Path("sky130hd") / "kaurel_logic" / "base"
REPORT = "6_power_activity.rpt"

NDIV = 10
SETTLE = 50                 # ref cycles in lock before the dump starts
SPAN = 400                  # ref cycles dumped
LOCK_WITHIN = 2000
REF_PERIOD_PS = 10000


class PowerError(RuntimeError):
    """The activity run or the power step failed."""


def build(folder, rtl=ROOT / "rtl"):
    """The logic with the dump module as a second root, compiled for cocotb."""
    from cocotb_tools.runner import get_runner
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    arguments = ["-s", "kaurel_logic_dump", f"-Pkaurel_logic_dump.SETTLE={SETTLE}"]
    try:
        get_runner("icarus").build(sources=logicsim.sources(rtl) + [DUMP_MODULE], hdl_toplevel=logicsim.TOP,
                                   build_dir=folder / "build", build_args=arguments,
                                   timescale=("1ps", "1ps"), always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise PowerError(f"iverilog failed ({error}), see {log}") from None
    return folder / "build"


def vcd_span(path):
    """First and last time stamp (ps) of a VCD and how many value changes it holds."""
    times = []
    changes = 0
    body = False
    with open(path, errors="replace") as stream:
        for line in stream:
            if not body:
                body = line.startswith("$enddefinitions")
                continue
            if line.startswith("#"):
                times.append(int(line[1:]))
            elif line[:1] in "01xzbr":
                changes += 1
    if not body or len(times) < 2:
        raise PowerError(f"{path}: no value changes after the header")
    return times[0], times[-1], changes


def activity(folder, table=TABLE, rtl=ROOT / "rtl"):
    """VCD of kaurel_logic over SPAN cycles, SETTLE cycles after lock, with the model at N = NDIV.

    Cocotb's runner passes -none to vvp when it builds without waves, which drops every
    $dumpvars, so we append -vcd through SIM_CMD_SUFFIX, which the runner puts last.
    """
    folder = Path(folder)
    build_dir = build(folder, rtl)
    case = dict(name="activity", ndiv=NDIV, cycles=LOCK_WITHIN + SETTLE + SPAN,
                stop_locked=SETTLE + SPAN - 1, pre_always=True)
    before = os.environ.get("SIM_CMD_SUFFIX")
    os.environ["SIM_CMD_SUFFIX"] = "-vcd"
    try:
        record = logicsim.run(table, [case], folder, build_dir=build_dir)[0]
    finally:
        if before is None:
            del os.environ["SIM_CMD_SUFFIX"]
        else:
            os.environ["SIM_CMD_SUFFIX"] = before

    locked = record["locked_cycle"]
    if locked is None or record["cal_fail"] or record["err"]:
        raise PowerError(f"the logic did not lock at N = {NDIV} within {LOCK_WITHIN} cycles")
    held = record["trace"]["locked"][locked + SETTLE:]
    if len(held) != SPAN or not all(held):
        raise PowerError("the logic left lock inside the dumped span")
    path = folder / "run0" / "activity.vcd"
    if not path.is_file():
        raise PowerError(f"{path}: no VCD written")
    first, last, changes = vcd_span(path)
    cycles = (last - first) / REF_PERIOD_PS
    if abs(cycles - SPAN) > 0.5:
        raise PowerError(f"{path}: spans {cycles:.1f} ref cycles, not {SPAN}")
    return {"path": path, "locked_cycle": locked, "band": record["band"], "code": record["code"],
            "cycles": cycles, "changes": changes}


# RTL names onto the routed netlist

BIT = re.compile(r"^(.*)\[(\d+)\]$")
RANGE = re.compile(r"^\[(\d+)(?::(\d+))?\]$")
REGISTER = re.compile(r"^(.+)\$_[A-Z]+_[A-Z0-9]+_$")


def vcd_bits(path):
    """Every bit of the VCD's wires and registers: {dotted name below the top scope: (id, index)}.

    The index counts from the left of the VCD's value string.
    """
    bits = {}
    scopes = []
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "$enddefinitions":
                break
            if words[0] == "$scope":
                scopes.append(words[2])
            elif words[0] == "$upscope":
                scopes.pop()
            elif words[0] == "$var":
                if len(words) < 6 or words[-1] != "$end":
                    raise PowerError(f"{path}:{number}: unexpected variable {line.strip()!r}")
                kind, width, code, name = words[1], int(words[2]), words[3], words[4]
                if kind not in ("wire", "reg", "logic"):
                    continue
                prefix = ".".join(scopes[1:] + [name])
                bounds = RANGE.match(words[5]) if len(words) == 7 else None
                if len(words) == 7 and bounds is None:
                    raise PowerError(f"{path}:{number}: unexpected range {words[5]!r}")
                if bounds is None:
                    if width != 1:
                        raise PowerError(f"{path}:{number}: {width} bits without a range")
                    bits[prefix] = (code, 0)
                    continue
                left = int(bounds.group(1))
                right = int(bounds.group(2)) if bounds.group(2) is not None else left
                if abs(left - right) + 1 != width:
                    raise PowerError(f"{path}:{number}: range {words[5]} is not {width} bits")
                step = -1 if left >= right else 1
                for offset, index in enumerate(range(left, right + step, step)):
                    bits[f"{prefix}[{index}]"] = (code, offset)
        else:
            raise PowerError(f"{path}: no end of definitions")
    if not bits:
        raise PowerError(f"{path}: no wires or registers")
    return bits


def netlist_drivers(text):
    """The driver of every net from the nets list: {net: (kind, driver)}."""
    drivers = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 3 or fields[0] not in ("pin", "port"):
            raise PowerError(f"nets list, line {number}: unexpected line {line!r}")
        kind, net, driver = fields
        if net in drivers:
            raise PowerError(f"nets list, line {number}: net {net} has two drivers")
        drivers[net] = (kind, driver)
    if not drivers:
        raise PowerError("nets list: no nets")
    return drivers


def sta_pin(kind, driver):
    """The driver's name as OpenSTA looks it up in a VCD.

    Instance names from escaped Verilog identifiers keep their brackets in the netlist,
    and OpenSTA holds those brackets escaped.
    """
    if kind == "port":
        return driver
    instance, port = driver.rsplit("/", 1)
    return instance.replace("[", "\\[").replace("]", "\\]") + "/" + port


def rtl_names(net, kind, driver):
    """RTL names a net can carry: a register's own name from its instance, then the net's."""
    names = []
    if kind == "pin":
        instance, port = driver.rsplit("/", 1)
        found = REGISTER.match(instance)
        if found and port == "Q":
            names.append(found.group(1))
    names.append(net)
    return names


def match_nets(bits, drivers):
    """Driver pins that carry an RTL signal's name, and the names left out.

    The flow buffers register outputs onto new nets, so a register is found by its
    instance name, which synthesis builds from the RTL name. A register that synthesis
    re-encoded (a state machine made one-hot) keeps its RTL name but has other bits, so
    a name whose netlist bits fall outside its RTL range is left out whole.
    """
    ranges = {}
    for name in bits:
        found = BIT.match(name)
        base, index = (found.group(1), int(found.group(2))) if found else (name, None)
        ranges.setdefault(base, set()).add(index)
    recoded = set()
    for net, (kind, driver) in drivers.items():
        for name in rtl_names(net, kind, driver):
            found = BIT.match(name)
            base, index = (found.group(1), int(found.group(2))) if found else (name, None)
            if base in ranges and index not in ranges[base]:
                recoded.add(base)
    matched = {}
    for net, (kind, driver) in drivers.items():
        for name in rtl_names(net, kind, driver):
            found = BIT.match(name)
            if name in bits and (found.group(1) if found else name) not in recoded:
                matched[sta_pin(kind, driver)] = bits[name]
                break
    return matched, sorted(recoded)


def port_periods(path, bits):
    """Mean period (ns) of every top-level one-bit signal that toggles in the VCD."""
    top = {code: name for name, (code, _) in bits.items() if "." not in name and "[" not in name}
    counts = dict.fromkeys(top, 0)
    times = []
    body = False
    with open(path, errors="replace") as stream:
        for line in stream:
            if line.startswith("#"):
                body = True
                times.append(int(line[1:]))
            elif body and line[:1] in "01xz" and line[1:].strip() in counts:
                counts[line[1:].strip()] += 1
    if len(times) < 2:
        raise PowerError(f"{path}: no value changes after the header")
    span = times[-1] - times[0]
    # the first count is the value that $dumpvars writes, not a transition
    return {top[code]: 2 * span / (count - 1) / 1000 for code, count in counts.items() if count > 2}


def _bit_values(value, width):
    """A VCD vector value as one character a bit, left-extended to width."""
    digits = value[1:].lower()
    pad = digits[0] if digits and digits[0] in "xz" else "0"
    return digits.rjust(width, pad)[-width:]


def pin_vcd(source, target, matched):
    """A VCD of the matched driver pins, with the source's times and values."""
    widths = {}
    header = []
    with open(source, errors="replace") as stream:
        for line in stream:
            words = line.split()
            if words[:1] == ["$var"]:
                widths[words[3]] = int(words[2])
            if words[:1] == ["$timescale"]:
                header.append(line)
                for line in stream:
                    header.append(line)
                    if line.strip() == "$end":
                        break
            if words[:1] == ["$enddefinitions"]:
                break
        if not header:
            raise PowerError(f"{source}: no timescale")

        pins = sorted(matched)
        codes = {pin: f"p{number}" for number, pin in enumerate(pins)}
        by_code = {}
        for pin in pins:
            code, offset = matched[pin]
            by_code.setdefault(code, []).append((offset, codes[pin]))
        last = {}
        with open(target, "w") as out:
            out.writelines(header)
            out.write("$scope module kaurel_logic $end\n")
            for pin in pins:
                out.write(f"$var wire 1 {codes[pin]} {pin} $end\n")
            out.write("$upscope $end\n$enddefinitions $end\n")
            timed = False
            for line in stream:
                text = line.strip()
                if text.startswith("#"):
                    timed = True
                    out.write(text + "\n")
                    continue
                if not timed or not text or text.startswith("$"):
                    continue
                if text[0] in "bBrR":
                    value, code = text.split()
                    if code not in by_code:
                        continue
                    values = _bit_values(value, widths[code])
                else:
                    code = text[1:]
                    if code not in by_code:
                        continue
                    values = text[0].lower()
                for offset, pin_code in by_code[code]:
                    bit = values[offset] if len(values) > 1 else values
                    if last.get(pin_code) != bit:
                        last[pin_code] = bit
                        out.write(f"{bit}{pin_code}\n")
    return len(pins)


def openroad(step, env, log):
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)],
                                env=dict(env, POWER_STEP=step), stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise PowerError(f"openroad ({step}) exited with {status}, see {log}")


def power(work, vcd, report):
    """report_power of the routed netlist at the typical corner with the VCD's activity."""
    work = Path(work)
    results = work / "results" / VARIANT
    spef = results / "6_final.spef"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lef = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd" / "lef"
    files = dict(POWER_LIBERTY=kit / LIBERTY, POWER_NETLIST=results / "6_final.v",
                 POWER_SDC=results / "6_final.sdc", POWER_TECH_LEF=lef / "sky130_fd_sc_hd.tlef",
                 POWER_CELL_LEF=lef / "sky130_fd_sc_hd_merged.lef")
    for path in files.values():
        if not path.is_file():
            raise PowerError(f"{path}: missing")
    folder = Path(vcd).parent
    env = dict(os.environ, **{key: str(path) for key, path in files.items()},
               POWER_SPEF=str(spef) if spef.is_file() else "", POWER_NETS=str(folder / "nets.txt"),
               POWER_VCD=str(folder / "pins.vcd"), POWER_SCOPE=logicsim.TOP)

    openroad("nets", env, folder / "nets.log")
    bits = vcd_bits(vcd)
    matched, recoded = match_nets(bits, netlist_drivers((folder / "nets.txt").read_text()))
    pins = pin_vcd(vcd, folder / "pins.vcd", matched)
    periods = port_periods(vcd, bits)
    env["POWER_PERIODS"] = " ".join(f"{name} {period:.4f}" for name, period in sorted(periods.items()))
    openroad("power", env, report)
    return pins, recoded, periods


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the finished flow's work folder")
    arguments = parser.parse_args(argv)
    work = arguments.work.resolve()
    report = work / "reports" / VARIANT / REPORT
    try:
        report.unlink(missing_ok=True)
        dumped = activity(work / "activity")
        pins, recoded, periods = power(work, dumped["path"], report)
        run = {"table": TABLE.relative_to(ROOT), "ndiv": NDIV, "lock_cycle": dumped["locked_cycle"],
               "first_cycle": dumped["locked_cycle"] + SETTLE, "cycles": f"{dumped['cycles']:.0f}",
               "band": dumped["band"], "code": dumped["code"], "liberty": LIBERTY,
               "parasitics": "6_final.spef" if (work / "results" / VARIANT / "6_final.spef").is_file() else "none",
               "pins": pins, "recoded": ",".join(recoded) or "none",
               "fb_period_ns": f"{periods.get('fb', float('nan')):.3f}"}
        with open(report, "a") as stream:
            stream.write("\nactivity run\n")
            for key, value in run.items():
                stream.write(f"{key} {value}\n")
    except (PowerError, logicsim.SimulationError, OSError) as error:
        print(f"flow power failed: {error}", file=sys.stderr)
        return 1
    print(f"flow power: {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
