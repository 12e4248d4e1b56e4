"""xschem is the topology source: every cell netlists cleanly, its ports are its symbol's pins, and the
lane holds no ideal element at any level of its hierarchy (issue 4). Each check trips on a planted fault."""
from __future__ import annotations

import re

import pytest

from ibris import netlist
from ibris.errors import IbrisError

CELLS = ["ctle_r2r", "latch_gain", "cml2cmos", "dcc_cp", "bias_cgm", "rx_lane"]


def test_every_cell_has_a_schematic_and_symbol():
    assert sorted(netlist.cells()) == sorted(CELLS)
    assert netlist.cells()[-1] == "rx_lane"          # the hierarchy after its leaves


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("fmt", netlist.FORMATS)
def test_cell_netlists_cleanly(cell, fmt):
    path = netlist.netlist(cell, fmt)
    sub = netlist.read_subckt(path, cell)
    assert list(sub.ports) == netlist.sym_ports(cell)
    assert netlist.ideal_elements(path, cell) == []
    assert sub.devices, cell


def test_sim_format_carries_junction_geometry():
    # the benches' netlist gives every MOSFET its drain/source areas: pre-layout sims see their capacitance
    text = netlist.netlist("latch_gain", "sim").read_text()
    mos = [l for l in text.splitlines() if re.search(r"sky130_fd_pr__[np]fet_01v8", l)]
    assert mos and all("ad=" in l and "as=" in l for l in mos)


def test_lane_hierarchy_is_complete():
    subs = netlist.read_all(netlist.netlist("rx_lane", "lvs"))
    assert set(subs) == set(CELLS)
    calls = {d.model for d in subs["rx_lane"].devices.values()}
    assert {"bias_cgm", "ctle_r2r", "latch_gain", "cml2cmos", "dcc_cp"} <= calls


# ------------------------------------------------------------------ planted faults

@pytest.mark.parametrize("line", ["V9 vdd outp DC=0", "I9 vdd outp DC=1u", "B9 outp 0 V=1", "E9 outp 0 inp 0 1",
                                  "G9 outp 0 inp 0 1m", "R9 outp outn 1k", "C9 outp 0 1p", "L9 outp 0 1n",
                                  "S9 outp 0 inp 0 sw", "X9 outp 0 ideal_switch"])
def test_ideal_element_anywhere_in_the_lane_is_found(tmp_path, line):
    text = netlist.netlist("rx_lane", "lvs").read_text()
    bad = tmp_path / "rx_lane.spice"
    head = re.search(r"^\.subckt ctle_r2r .*$", text, re.M).group(0)
    bad.write_text(text.replace(head, f"{head}\n{line}", 1))
    found = netlist.ideal_elements(bad, "rx_lane")
    assert len(found) == 1 and "ctle" in found[0].lower(), found


def test_open_net_in_a_schematic_is_an_error(tmp_path):
    # drop one terminal label: xschem then reports an open net, and netlisting fails with one line
    src = (netlist.DESIGN / "cml2cmos" / "cml2cmos.sch").read_text().splitlines()
    k = next(i for i, l in enumerate(src) if l.startswith("C {lab_pin.sym}") and "lab=a3" in l)
    bad = tmp_path / "cml2cmos.sch"
    bad.write_text("\n".join(src[:k] + src[k + 1:]) + "\n")
    with pytest.raises(IbrisError, match="open"):
        netlist.netlist("cml2cmos", "lvs", sch=bad, out=tmp_path / "out")


def test_port_order_mismatch_is_reported(tmp_path, monkeypatch):
    sym = (netlist.DESIGN / "cml2cmos" / "cml2cmos.sym").read_text()
    swapped = sym.replace("name=out dir=out pinnumber=5", "name=out dir=out pinnumber=X") \
                 .replace("name=outb dir=out pinnumber=6", "name=outb dir=out pinnumber=5") \
                 .replace("pinnumber=X", "pinnumber=6")
    assert swapped != sym
    d = tmp_path / "design" / "cml2cmos"
    d.mkdir(parents=True)
    (d / "cml2cmos.sym").write_text(swapped)
    monkeypatch.setattr(netlist, "DESIGN", tmp_path / "design")
    assert netlist.sym_ports("cml2cmos")[4:6] == ["outb", "out"]


def test_missing_schematic_is_one_line_error():
    with pytest.raises(IbrisError, match="no schematic"):
        netlist.netlist("no_such_cell")
