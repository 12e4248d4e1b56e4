"""xschem is the cell's topology source: its netlist must match the SPICE cell, and a wrong wire must not."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from ibris import netlist
from ibris.errors import IbrisError

CELL = "ctle_r2r"
SCH = netlist.DESIGN / CELL / f"{CELL}.sch"
REF = netlist.DESIGN / CELL / f"{CELL}.spice"

pytestmark = pytest.mark.skipif(not (shutil.which("xschem") and shutil.which("netgen")),
                                reason="xschem and netgen are needed")

_INST = re.compile(r"^C \{(?P<sym>[^}]*)\} (?P<x>\S+) (?P<y>\S+) (?P<rot>\S+) (?P<flip>\S+) \{(?P<props>.*)\}$")


def _instances(text: str) -> list[tuple[int, re.Match]]:
    return [(i, m) for i, line in enumerate(text.splitlines()) if (m := _INST.match(line))]


def _label_at(lines: list[str], x: float, y: float) -> int:
    """Index of the lab_pin on the terminal at (x, y): at the terminal or at the end of its wire stub."""
    for _ in range(2):
        hits = [i for i, m in _instances("\n".join(lines))
                if m["sym"] == "lab_pin.sym" and float(m["x"]) == x and float(m["y"]) == y]
        if hits:
            assert len(hits) == 1, f"expected one label at ({x}, {y}), found {len(hits)}"
            return hits[0]
        for line in lines:
            if line.startswith("N "):
                x1, y1, x2, y2 = map(float, line.split()[1:5])
                if (x1, y1) == (x, y):
                    x, y = x2, y2
                    break
                if (x2, y2) == (x, y):
                    x, y = x1, y1
                    break
    raise AssertionError(f"no label on the terminal at ({x}, {y})")


def _drain_label(lines: list[str], device: str) -> int:
    for _, m in _instances("\n".join(lines)):
        if re.search(rf"(^|\s)name={device}(\s|$)", m["props"]):
            assert m["sym"].endswith("nfet_01v8.sym") and m["rot"] == "0" and m["flip"] == "0"
            return _label_at(lines, float(m["x"]) + 20, float(m["y"]) - 30)  # kit nfet: D at (20, -30)
    raise AssertionError(f"{device} not in {SCH}")


def _gate_label(lines: list[str], device: str) -> int:
    for _, m in _instances("\n".join(lines)):
        if re.search(rf"(^|\s)name={device}(\s|$)", m["props"]):
            return _label_at(lines, float(m["x"]) - 20, float(m["y"]))  # kit fets: G at (-20, 0)
    raise AssertionError(f"{device} not in {SCH}")


def _relabel(line: str, net: str) -> str:
    return re.sub(r"lab=\S+?(?=[\s}])", f"lab={net}", line)


def test_xschem_netlists_the_cell(tmp_path):
    out = netlist.netlist(CELL, out=tmp_path)
    assert out == tmp_path / f"{CELL}.spice"
    got = netlist.read_subckt(out, CELL)
    ref = netlist.read_subckt(REF, CELL)
    assert got.ports == ref.ports == ("vdd", "vss", "inp", "inn", "outp", "outn", "bst1", "bst2", "ibias")
    assert set(got.devices) == set(ref.devices) and len(ref.devices) > 80
    # the expressions stay expressions: sizes come from design/params.spice, not from the drawing
    assert got.devices["XMN1"].params["w"] == "{ctle_wn}"


def test_netgen_matches_the_spice_cell(tmp_path):
    c = netlist.compare(CELL, out=tmp_path)
    assert c.topology_errors == [], c.summary()
    assert c.parameter_errors == [], c.summary()
    assert c.passed
    assert c.devices[0] == c.devices[1] > 80
    assert c.nets[0] == c.nets[1] > 40
    assert c.instances[0] == c.instances[1]


def test_swapped_n_pair_drains_fail(tmp_path):
    lines = SCH.read_text().splitlines()
    i1, i2 = _drain_label(lines, "MN1"), _drain_label(lines, "MN2")
    assert "lab=dn1" in lines[i1] and "lab=dn2" in lines[i2]
    lines[i1], lines[i2] = _relabel(lines[i1], "dn2"), _relabel(lines[i2], "dn1")
    bad = tmp_path / f"{CELL}.sch"
    bad.write_text("\n".join(lines) + "\n")
    c = netlist.compare(CELL, sch=bad, out=tmp_path / "out")
    assert not c.passed
    assert c.topology_errors, "netgen must see the swapped drains"
    assert c.parameter_errors == []  # the sizes are untouched: only the wiring is wrong


def test_changed_expression_fails(tmp_path):
    text = SCH.read_text()
    assert text.count("name=MN2 W=\\{ctle_wn\\}") == 1
    bad = tmp_path / f"{CELL}.sch"
    bad.write_text(text.replace("name=MN2 W=\\{ctle_wn\\}", "name=MN2 W=\\{ctle_wp\\}"))
    c = netlist.compare(CELL, sch=bad, out=tmp_path / "out")
    assert not c.passed and c.topology_errors == []
    assert any(e.startswith("XMN2: w=") for e in c.parameter_errors), c.parameter_errors


def test_open_net_is_an_error(tmp_path):
    # xschem flags undriven inputs (exit 10), e.g. a gate on a net of its own; a lone inout pin such
    # as a drain passes xschem and is left to the comparison (test_swapped_n_pair_drains_fail)
    lines = SCH.read_text().splitlines()
    i = _gate_label(lines, "MN1")
    bad = tmp_path / f"{CELL}.sch"
    lines[i] = _relabel(lines[i], "gn1_stray")
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(IbrisError, match="open"):
        netlist.netlist(CELL, sch=bad, out=tmp_path / "out")
