from pathlib import Path

import pytest

from bosvc.measure import MeasureError
from bosvc.sheet import _transistor_thd


def _run(root: Path, name: str, text: str | None) -> None:
    folder = root / "thd" / "spec" / "thd_code" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


def test_thd_points_leave_out_the_dc_share_runs(tmp_path):
    _run(tmp_path, "ss_cold_code_15.0_ipp_5u", "thd_pct = 0.678058\n")
    _run(tmp_path, "ss_cold_code_15.0_ipp_5u_xdc_-0.05", "thd_pct = 0.62\n")
    _run(tmp_path, "ss_cold_code_15.0_ipp_5u_xdc_0.4", "thd_pct = 1.666\n")
    _run(tmp_path, "tt_code_4.0_ipp_0.5u", "thd_pct = 0.425\n")
    assert sorted(_transistor_thd(tmp_path)) == [("ss_cold", 15, 5.0, 0.678058), ("tt", 4, 0.5, 0.425)]


def test_thd_run_without_figure_fails(tmp_path):
    _run(tmp_path, "tt_code_4.0_ipp_0.5u", None)
    with pytest.raises(MeasureError):
        _transistor_thd(tmp_path)


def test_no_thd_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        _transistor_thd(tmp_path)
