"""Port labels of the drawn detector and pump against the schematic's port list."""

import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}


def schematic_ports(path=ROOT / "circuits" / "kaurel_pfdcp.spice"):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "kaurel_pfdcp"]:
            return words[2:]
    raise ValueError(f"no .subckt kaurel_pfdcp line in {path}")


def unlabelled(cell, ports):
    """Ports with no label on a metal's label datatype lying on that metal's drawing."""
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    found = set()
    for label in flat.labels:
        if label.layer not in METALS or label.texttype != 5:
            continue
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == (label.layer, 20)]
        if any(gdstk.inside([label.origin], p)[0] for p in shapes):
            found.add(label.text)
    return [port for port in ports if port not in found]


@pytest.fixture(scope="module")
def top_cell(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "kaurel_pfdcp.gds"
    subprocess.run([sys.executable, str(ROOT / "tools" / "layout" / "kaurel_pfdcp.py"), str(gds)], check=True)
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["kaurel_pfdcp"]
    return tops[0]


def test_schematic_port_list():
    assert schematic_ports() == ("vdda vddd vss ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn").split()


def test_every_port_labelled(top_cell):
    assert unlabelled(top_cell, schematic_ports()) == []


def test_missing_label_found(top_cell):
    cell = top_cell.copy("without_icp1")
    cell.remove(*[label for label in cell.labels if label.text == "icp1"])
    assert unlabelled(cell, schematic_ports()) == ["icp1"]


def test_label_off_metal_found(top_cell):
    cell = top_cell.copy("fb_in_the_air")
    for label in cell.labels:
        if label.text == "fb":
            label.origin = (label.origin[0] + 50.0, label.origin[1] + 200.0)
    assert unlabelled(cell, schematic_ports()) == ["fb"]
