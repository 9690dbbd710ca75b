import pytest

from bosvc import results
from bosvc.measure import MeasureError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner at code 15 | at least 0.7, at most 1.4 | 1.3377 | MHz | ff_hot | 1.0433 | 1.3377 | met |
| model against \\| transistors | at most 5 | 0.38 | % | ff_hot | 0.2 | 0.38 | met |
"""

CONFIG = """
[library]
cells = ["a", "b", "c"]

[[cell]]
name = "a"
layout = "a.gds"

[[cell]]
name = "b"
extracted = "b.spice"

[[spec]]
name = "lp_corner_top"
figure = "lp_ac.f_top_mhz"
min = 0.7
max = 1.4
about = "corner at code 15"

[[spec]]
name = "model_corner"
figure = "model.err_pct"
max = 5.0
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
    assert "2 of 3 blocks extracted; met" in text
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


def test_margin_takes_the_nearer_bound():
    row = {"name": "r", "min": 0.7, "max": 1.4}
    assert results.margin(row, "1.3") == pytest.approx(0.1)
    assert results.margin(row, "0.8") == pytest.approx(0.1)
    assert results.margin({"name": "r", "max": 5.0}, "0.38") == pytest.approx(4.62)
    with pytest.raises(MeasureError):
        results.margin({"name": "r"}, "1")
    with pytest.raises(ValueError):
        results.margin(row, "met")


def test_summary_into_the_readme(tmp_path, monkeypatch):
    config = setup(tmp_path, monkeypatch)
    monkeypatch.setattr(results, "SUMMARY", ("lp_corner_top", "model_corner"))
    text = results.summary([config], "a run")
    assert "| lp_corner_top | 1.3377 MHz | at least 0.7, at most 1.4 | 0.0623 MHz | ff_hot | 2 of 3 blocks extracted |" in text
    assert "| model_corner | 0.38 % | at most 5 | 4.62 % | ff_hot | model |" in text
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    results.write_summary(readme, text)
    assert "old" not in readme.read_text() and readme.read_text().endswith("tail\n")
    readme.write_text("# no markers\n")
    with pytest.raises(MeasureError):
        results.write_summary(readme, text)


def test_summary_row_missing_fails(tmp_path, monkeypatch):
    config = setup(tmp_path, monkeypatch)
    monkeypatch.setattr(results, "SUMMARY", ("lp_corner_top", "power"))
    with pytest.raises(MeasureError):
        results.summary([config], "a run")


def test_summary_unmeasured_row(tmp_path, monkeypatch):
    unmeasured = TABLE.replace("| at least 0.7, at most 1.4 | 1.3377 | MHz | ff_hot | 1.0433 | 1.3377 | met |",
                               "| at least 0.7, at most 1.4 |  | MHz |  |  |  | not measured: no such cell |")
    config = setup(tmp_path, monkeypatch, unmeasured)
    monkeypatch.setattr(results, "SUMMARY", ("lp_corner_top", "model_corner"))
    text = results.summary([config], "a run")
    assert "| lp_corner_top | not measured by signoff (see lp_corner_ip) | at least 0.7, at most 1.4 | - | - | - |" in text
    monkeypatch.setattr(results, "STAND_IN", {})
    with pytest.raises(MeasureError, match="no figure"):
        results.summary([config], "a run")
