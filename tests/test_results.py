import pytest

from bosvc import results
from bosvc.measure import MeasureError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner at code 15 | at least 0.7, at most 1.4 | 1.3377 | MHz | ff_hot | 1.0433 | 1.3377 | met |
| model against \\| transistors | at most 5 | 0.38 | % | ff_hot | 0.2 | 0.38 | met |
"""

CONFIG = """
[[spec]]
name = "lp_corner_top"
figure = "lp_ac.f_top_mhz"
about = "corner at code 15"

[[spec]]
name = "model_corner"
figure = "model.err_pct"
about = "model against | transistors"
"""


def setup(tmp_path, monkeypatch, table=TABLE):
    monkeypatch.setattr(results, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(CONFIG)
    out = tmp_path / "build" / "signoff" / "demo" / "spec"
    out.mkdir(parents=True)
    (out / "table.md").write_text(table)
    return config


def test_table_names_each_row_with_its_source(tmp_path, monkeypatch):
    text = results.table([setup(tmp_path, monkeypatch)], "a run")
    assert "   * - lp_corner_top" in text
    assert "1.3377 MHz" in text
    assert "extracted core; met" in text
    assert "model; met" in text
    assert "model against \\| transistors" in text
    assert text.startswith(results.HEADER)


def test_missing_row_fails(tmp_path, monkeypatch):
    config = setup(tmp_path, monkeypatch, TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n")
    with pytest.raises(MeasureError):
        results.table([config], "a run")


def test_garbled_table_fails(tmp_path, monkeypatch):
    config = setup(tmp_path, monkeypatch, TABLE + "| a | b |\n")
    with pytest.raises(MeasureError):
        results.table([config], "a run")


def test_missing_table_fails(tmp_path, monkeypatch):
    config = setup(tmp_path, monkeypatch)
    (tmp_path / "build" / "signoff" / "demo" / "spec" / "table.md").unlink()
    with pytest.raises(MeasureError):
        results.table([config], "a run")
