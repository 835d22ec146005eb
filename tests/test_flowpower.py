import tempfile
from pathlib import Path

import pytest

from kaurel import flowpower
from kaurel.flowpower import PowerError

CASES = Path(__file__).parent / "cases" / "flow"
# a small VCD of the RTL's names, written for each run rather than kept as a waveform file
VCD_TEXT = """$date
	today
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module kaurel_logic $end
$var wire 1 ! fb $end
$var wire 1 " ref_clk $end
$var wire 3 # band [2:0] $end
$scope module fcount $end
$var wire 1 " clk $end
$var reg 2 % state [1:0] $end
$var reg 4 & count [3:0] $end
$var parameter 32 ' WINDOW $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b100000 '
$end
#1000
$dumpvars
0!
1"
b100 #
b0 %
b1 &
$end
#6000
0"
#11000
1"
1!
b1011 &
#16000
0"
#21000
1"
0!
b1 %
#26000
0"
#31000
1"
1!
bx1 &
#36000
0"
#41000
1"
0!
"""
VCD = Path(tempfile.mkdtemp(prefix="flowpower")) / "activity.vcd"
VCD.write_text(VCD_TEXT)

NETS = "\n".join([
    "port\tfb\tfb",
    "port\tref_clk\tref_clk",
    "pin\tfcount.count[0]\tfcount.count[0]$_DFF_PN0_/Q",
    "pin\tnet20\tfcount.count[3]$_DFFE_PP0P_/Q",
    "pin\tband[2]\toutput5/X",
    "pin\tfcount.state[0]\tfcount.state[0]$_DFF_PN1_/Q",
    "pin\tnet31\tfcount.state[2]$_DFF_PN0_/Q",
    "pin\t_0001_\t_1234_/Y",
])


# the RTL's VCD

def test_bits_of_every_wire_and_register():
    bits = flowpower.vcd_bits(VCD)
    assert bits["fb"] == ("!", 0)
    assert bits["fcount.clk"] == ('"', 0)
    assert bits["band[2]"] == ("#", 0)
    assert bits["band[0]"] == ("#", 2)
    assert bits["fcount.count[3]"] == ("&", 0)
    assert bits["fcount.count[0]"] == ("&", 3)
    assert "fcount.WINDOW" not in bits


def test_span_of_the_dump():
    first, last, _ = flowpower.vcd_span(VCD)
    assert (first, last) == (1000, 41000)


def test_periods_of_the_top_level_signals():
    periods = flowpower.port_periods(VCD, flowpower.vcd_bits(VCD))
    assert periods["ref_clk"] == pytest.approx(10.0)
    assert periods["fb"] == pytest.approx(20.0)


@pytest.mark.parametrize("old, new, message", [
    ("$enddefinitions $end\n", "", "no end of definitions"),
    ("count [3:0]", "count [2:0]", "is not 4 bits"),
    ("count [3:0]", "count {3:0}", "unexpected range"),
])
def test_garbled_vcd_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.vcd"
    path.write_text(VCD.read_text().replace(old, new))
    with pytest.raises(PowerError, match=message):
        flowpower.vcd_bits(path)


def test_vcd_without_changes_fails(tmp_path):
    path = tmp_path / "empty.vcd"
    path.write_text(VCD.read_text().split("#1000")[0])
    with pytest.raises(PowerError, match="no value changes"):
        flowpower.vcd_span(path)


# RTL names on the netlist

def test_registers_by_instance_and_nets_by_name():
    matched, recoded = flowpower.match_nets(flowpower.vcd_bits(VCD), flowpower.netlist_drivers(NETS))
    assert matched == {
        "fb": ("!", 0),
        "ref_clk": ('"', 0),
        "fcount.count\\[0\\]$_DFF_PN0_/Q": ("&", 3),
        "fcount.count\\[3\\]$_DFFE_PP0P_/Q": ("&", 0),
        "output5/X": ("#", 0),
    }
    assert recoded == ["fcount.state"]


@pytest.mark.parametrize("text, message", [
    ("pin\tfb", "unexpected line"),
    ("wire\tfb\tfb", "unexpected line"),
    ("pin\tn1\ta/X\npin\tn1\tb/X", "two drivers"),
    ("", "no nets"),
])
def test_garbled_nets_list_fails(text, message):
    with pytest.raises(PowerError, match=message):
        flowpower.netlist_drivers(text)


def test_pin_vcd_carries_each_bit(tmp_path):
    matched, _ = flowpower.match_nets(flowpower.vcd_bits(VCD), flowpower.netlist_drivers(NETS))
    target = tmp_path / "pins.vcd"
    assert flowpower.pin_vcd(VCD, target, matched) == 5
    lines = target.read_text().splitlines()
    codes = {line.split()[4]: line.split()[3] for line in lines if line.startswith("$var")}
    assert set(codes) == set(matched)
    assert lines[:3] == ["$timescale", "\t1ps", "$end"]

    def trace(pin):
        values, now = [], None
        for line in lines[lines.index("$enddefinitions $end") + 1:]:
            if line.startswith("#"):
                now = int(line[1:])
            elif line[1:] == codes[pin]:
                values.append((now, line[0]))
        return values

    assert trace("fb") == [(1000, "0"), (11000, "1"), (21000, "0"), (31000, "1"), (41000, "0")]
    assert trace("fcount.count\\[0\\]$_DFF_PN0_/Q") == [(1000, "1")]
    assert trace("fcount.count\\[3\\]$_DFFE_PP0P_/Q") == [(1000, "0"), (11000, "1"), (31000, "x")]
    assert trace("output5/X") == [(1000, "1")]
    assert sum(line.startswith("#") for line in lines) == 9


# the activity run

def test_activity_run_dumps_the_span_in_lock(tmp_path):
    dumped = flowpower.activity(tmp_path / "activity")
    assert dumped["cycles"] == pytest.approx(flowpower.SPAN)
    bits = flowpower.vcd_bits(dumped["path"])
    assert len(bits) > 100
    periods = flowpower.port_periods(dumped["path"], bits)
    assert periods["ref_clk"] == pytest.approx(10.0, rel=0.01)
    assert periods["fb"] == pytest.approx(10.0, rel=0.01)
