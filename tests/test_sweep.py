import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bosvc import sweep
from bosvc.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
FC, FP = 1e5, 1e7


def write(path, f, zlp, zhp, r1, r2):
    rows = ["frequency zlp zlp zhp zhp r1 r2"]
    for k in range(f.size):
        values = (f[k], zlp[k].real, zlp[k].imag, zhp[k].real, zhp[k].imag, r1[k], r2[k])
        rows.append(" ".join(f"{x:.10e}" for x in values))
    path.write_text("\n".join(rows) + "\n")


def case_folder(folder, order=None, flip_lp=(), gain=None):
    """code_sweep_N.txt for N = 1..15 from the case sweep_first_order.txt, which holds at 20 points
    a decade from 1 kHz to 100 MHz zlp = -49 kOhm / (1 + jf/100 kHz),
    zhp = -47.5 kOhm (jf/100 kHz) / (1 + jf/100 kHz) / (1 + jf/10 MHz) and R1 = R2 = 50 kOhm.

    Code N takes the case's frequencies times order[N] (N itself unless given); the LP sign is
    flipped at the codes in flip_lp and the LP gain multiplied by gain[N] where given.
    """
    d = read_wrdata(CASES / "sweep_first_order.txt")
    order = order or {}
    gain = gain or {}
    for code in range(1, 16):
        zlp = d["zlp"] * gain.get(code, 1) * (-1 if code in flip_lp else 1)
        write(folder / f"code_sweep_{code}.txt", d["frequency"] * order.get(code, code), zlp, d["zhp"],
              d["r1"], d["r2"])


def hp_expected():
    """The HP case's corner below its largest gain, and that gain over R2, on a fine grid."""
    x = np.logspace(-2, 3, 500001)
    mag = 0.95 * x / np.sqrt(1 + x * x) / np.sqrt(1 + (x * FC / FP) ** 2)
    peak = np.argmax(mag)
    below = np.nonzero(mag[: peak + 1] <= mag[peak] / math.sqrt(2))[0][-1]
    return x[below] * FC, mag[peak]


def test_known_first_order_answer(tmp_path):
    case_folder(tmp_path)
    figures = sweep.sweep(tmp_path)
    f_hp, g_hp = hp_expected()
    assert f_hp == pytest.approx(0.9806 * FC, rel=1e-3)
    for code in range(1, 16):
        assert figures[f"f_lp_c{code}_mhz"] == pytest.approx(code * FC / 1e6, rel=3e-3)
        assert figures[f"f_hp_c{code}_mhz"] == pytest.approx(code * f_hp / 1e6, rel=3e-3)
        assert figures[f"zt_c{code}_pct"] == pytest.approx(100 * (0.98 / 1.0001 - 1), abs=0.01)
        assert figures[f"g_hp_c{code}"] == pytest.approx(g_hp, rel=1e-3)
    assert figures["lp_step_min"] == pytest.approx(15 / 14, rel=1e-3)
    assert figures["hp_step_min"] == pytest.approx(15 / 14, rel=1e-3)
    assert figures["lp_ratio"] == pytest.approx(15, rel=1e-3)


@pytest.mark.parametrize("low,high", [(3, 4), (13, 14)])
def test_swapped_codes_are_not_monotonic(tmp_path, low, high):
    case_folder(tmp_path, order={low: high, high: low})
    figures = sweep.sweep(tmp_path)
    assert figures["lp_step_min"] == pytest.approx(low / high, rel=1e-3)
    assert figures["hp_step_min"] == pytest.approx(low / high, rel=1e-3)
    assert figures[f"f_lp_c{low}_mhz"] == pytest.approx(high * FC / 1e6, rel=3e-3)


def test_corner_twice_as_high_at_one_code(tmp_path):
    case_folder(tmp_path, order={8: 16})
    figures = sweep.sweep(tmp_path)
    assert figures["f_lp_c8_mhz"] == pytest.approx(1.6, rel=3e-3)
    assert figures["lp_step_min"] == pytest.approx(9 / 16, rel=1e-3)


@pytest.mark.parametrize("first,second", [(1.01, 0.97), (0.97, 1.01)])
def test_worst_transimpedance_in_either_order(tmp_path, first, second):
    case_folder(tmp_path, gain={2: first / 0.98, 11: second / 0.98})
    figures = sweep.sweep(tmp_path)
    assert figures["zt_worst_pct"] == pytest.approx(-3.0, abs=0.02)
    assert figures["zt_c2_pct"] == pytest.approx(100 * (first / 1.0001 - 1), abs=0.01)


def test_swapped_sign_of_the_lp_output(tmp_path):
    case_folder(tmp_path, flip_lp=(5,))
    figures = sweep.sweep(tmp_path)
    assert figures["zt_c5_pct"] == pytest.approx(-198, abs=0.1)
    assert figures["zt_worst_pct"] == pytest.approx(-198, abs=0.1)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    case_folder(tmp_path)
    (tmp_path / "code_sweep_9.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main([]) == 1
    captured = capsys.readouterr()
    assert "code_sweep_9.txt" in captured.err and captured.out == ""


@pytest.mark.parametrize("bad", ["garbled.txt", "short_row.txt", "nan.txt", "header_only.txt"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, bad):
    case_folder(tmp_path)
    shutil.copy(CASES / bad, tmp_path / "code_sweep_5.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main([]) == 1
    assert capsys.readouterr().out == ""


def test_file_without_hp_column_fails(tmp_path, monkeypatch):
    case_folder(tmp_path)
    shutil.copy(CASES / "ac_good.txt", tmp_path / "code_sweep_1.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main([]) == 1


def test_main_prints_every_code(tmp_path, monkeypatch, capsys):
    case_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main([]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f_lp_c15_mhz"]) == pytest.approx(1.5, rel=3e-3)
    assert all(f"f_hp_c{code}_mhz" in lines for code in range(1, 16))


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main([]) == 1
    assert sweep.main(["extra"]) == 2


def test_hp_corner_needs_the_passband_inside_the_record():
    f = np.logspace(3, 6, 61)
    with pytest.raises(MeasureError):
        sweep.hp_corner(f, (1j * f / 1e7) / (1 + 1j * f / 1e7))
    with pytest.raises(MeasureError):
        sweep.hp_corner(f, 1 / (1 + 1j * f / 1e5))


def test_least_step_rejects_bad_input():
    assert sweep.least_step([1, 2, 1.5, 3]) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        sweep.least_step([1.0])
    with pytest.raises(MeasureError):
        sweep.least_step([1.0, 0.0, 2.0])
