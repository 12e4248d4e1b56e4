"""The datasheet generator: pins from the symbol and the yaml agree, figures come from the checker's JSON."""
from __future__ import annotations

import json

import pytest
import yaml

from ibris import datasheet, spec
from ibris.errors import IbrisError


def _check_json(tmp_path, status="PASS", value=50.0):
    rows = []
    for r in spec.load().rows:
        rows.append({"id": r.id, "brief": r.brief, "limit": r.limit.text(r.unit), "unit": r.unit,
                     "values": {"tt_1v80_27": {"value": value, "estimate": False, "file": "x"}},
                     "worst_corner": "tt_1v80_27", "margin": 1.0, "margin_pct": 1.0, "status": status})
    path = tmp_path / "check.json"
    path.write_text(json.dumps({"spec": "s", "results": "r", "rows": rows, "passed": status == "PASS"}))
    return path


def test_every_symbol_pin_is_described_in_order():
    table = datasheet.pin_table(datasheet.load_source())
    assert [n for n, *_ in table] == [n for n, _ in datasheet.symbol_pins("rx_lane")]
    assert all(w for *_, w in table)


def test_a_pin_the_symbol_lacks_is_an_error(tmp_path):
    doc = yaml.safe_load(datasheet.SOURCE.read_text())
    doc["pins"]["clk"] = {"kind": "digital", "what": "no such pin"}
    src = tmp_path / "datasheet.yaml"
    src.write_text(yaml.safe_dump(doc))
    with pytest.raises(IbrisError, match="not in the symbol: clk"):
        datasheet.pin_table(datasheet.load_source(src), src)


def test_an_undescribed_pin_is_an_error(tmp_path):
    doc = yaml.safe_load(datasheet.SOURCE.read_text())
    del doc["pins"]["vdcc"]
    src = tmp_path / "datasheet.yaml"
    src.write_text(yaml.safe_dump(doc))
    with pytest.raises(IbrisError, match="undescribed: vdcc"):
        datasheet.write(_check_json(tmp_path), tmp_path / "none.json", tmp_path / "ds.md", src)


def test_figures_and_status_come_from_the_check(tmp_path):
    text = datasheet.write(_check_json(tmp_path, "FAIL", 12.345), tmp_path / "none.json", tmp_path / "ds.md")
    assert "12.35" in text and "| FAIL |" in text and "not run" in text
    assert f"{len(spec.load().rows)} rows, {len(spec.load().rows)} not passing" in text


def test_missing_check_is_one_line_error(tmp_path):
    with pytest.raises(IbrisError, match="run `make sim check` first"):
        datasheet.write(tmp_path / "nope.json", tmp_path / "none.json", tmp_path / "ds.md")


def test_malformed_source_is_one_line_error(tmp_path):
    src = tmp_path / "datasheet.yaml"
    src.write_text("cell: [unclosed")
    with pytest.raises(IbrisError, match="malformed datasheet source"):
        datasheet.load_source(src)
