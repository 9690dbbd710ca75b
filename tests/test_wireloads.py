from pathlib import Path

import pytest

from bosvc import wireloads
from bosvc.wireloads import WireLoadError

CASES = Path(__file__).parent / "cases" / "wireloads"


def loads(monkeypatch, nets):
    monkeypatch.setattr(wireloads, "NETS", nets)
    return wireloads.loads(CASES / "flat.spice", CASES, CASES / "top.spice")


def test_flat_less_blocks(monkeypatch):
    got = loads(monkeypatch, ["X1", "D", "R"])
    # X1: 30 + 2 + 0.5 in the macro (its cap to itself left out), 10 + 2 on the block's OUT
    assert got["X1"] == pytest.approx(20.5e-15)
    assert got["D"] == pytest.approx(5e-15)
    assert got["R"] == pytest.approx(0.5e-15)


def test_net_missing_from_macro_fails(monkeypatch):
    with pytest.raises(WireLoadError, match="no capacitance"):
        loads(monkeypatch, ["X1", "Y2"])


def test_block_extraction_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(wireloads, "NETS", ["X1"])
    with pytest.raises(WireLoadError, match="no extraction of bosvc_blk"):
        wireloads.loads(CASES / "flat.spice", tmp_path, CASES / "top.spice")


def test_unread_value_fails():
    with pytest.raises(WireLoadError, match="not read"):
        wireloads.farads("12fF")


def test_written_lines(tmp_path):
    out = tmp_path / "w.inc"
    values = {n: 1e-15 for n in wireloads.NETS}
    wireloads.write(values, out)
    lines = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert len(lines) == len(wireloads.NETS)
    assert "XW5 D VDD cparasitic c=1.0f" in lines
