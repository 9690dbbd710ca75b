import math
from pathlib import Path

import numpy as np
import pytest

from bosvc import model
from bosvc.model import CODES, GRID, Blocks, Model, ModelError

CASES = Path(__file__).parent / "cases"


def flat(value):
    return np.full(GRID.shape, value, dtype=complex)


def first_order(g_y=1 / 6e3, c1=20e-12, r1=50e3, icon=15e-6, curve=None):
    """Blocks of an ideal filter: only C1 on Y, ideal mirror, follower and buffer (the HP follower
    with one pole at 50 MHz, so that its response peaks inside the grid), no wire loads, so
    f_c = g_Y / (2 pi C1) and |V_LP| = R1 at DC."""
    s = 2j * math.pi * GRID
    currents = {c: icon * c / 15 for c in CODES}
    i = np.linspace(0.05, 2, 60) * icon
    v = curve(i) if curve else 1.65 - i / g_y
    return Blocks(
        temp_c=27.0, icon=currents, g_y={c: g_y * c / 15 for c in CODES}, c_y={c: 0.0 for c in CODES},
        g_r={c: g_y * c / 60 for c in CODES},
        vy_dc={c: (i * c / 15, v) for c in CODES},
        b1={c: flat(1.0) for c in CODES}, y_mirror={c: flat(0) for c in CODES},
        mirror_dc={c: (i, i) for c in CODES},
        a1=flat(1.0), y_follower1=flat(0), a2=1 / (1 + s / (2 * math.pi * 50e6)), y_follower2=flat(0), vos1=0.0,
        z_y2=flat(1e-3), b2=flat(1.0), y_ibuffer=flat(0), ibuffer_dc=(np.linspace(-50e-6, 50e-6, 11),) * 2,
        icy=dict(currents), icx=dict(currents),
        y_icy={c: flat(0) for c in CODES}, y_icx={c: flat(0) for c in CODES},
        passives={"xc1": s * c1, "xr1": flat(1 / r1), "xr2": flat(1 / r1)}, nets={},
        r_src=1e15, c_src=0.0)


def test_lp_corner_known_first_order():
    m = Model(first_order())
    assert m.corner_lp(15) == pytest.approx(1 / 6e3 / (2 * math.pi * 20e-12), rel=2e-3)
    assert abs(m.lp(15)[0]) == pytest.approx(50e3, rel=1e-3)


def test_lp_corner_follows_g_y_and_c1():
    base = Model(first_order()).corner_lp(15)
    assert Model(first_order(g_y=2 / 6e3)).corner_lp(15) == pytest.approx(2 * base, rel=5e-3)
    assert Model(first_order(c1=40e-12)).corner_lp(15) == pytest.approx(base / 2, rel=5e-3)


def test_lp_corner_with_dc_input_and_code():
    m = Model(first_order())
    assert m.corner_lp(15, i_dc=5e-6) == pytest.approx(m.corner_lp(15) * 10 / 15, rel=5e-3)
    assert m.corner_lp(15) / m.corner_lp(1) == pytest.approx(15, rel=1e-2)


def test_hp_corner_known_first_order():
    m = Model(first_order())
    s = 2j * math.pi * GRID
    tau = 20e-12 * 6e3
    expected = 50e3 * s * tau / (1 + s * tau) / (1 + s / (2 * math.pi * 50e6))
    assert np.allclose(np.abs(m.hp(15)), np.abs(expected), rtol=1e-3)
    assert m.corner_hp(15) == pytest.approx(model.hp_corner(GRID, expected), rel=1e-3)


def test_source_capacitance_lowers_the_corner():
    ideal = first_order()
    loaded = first_order()
    loaded.c_src = 20e-12
    assert Model(loaded).corner_lp(15) == pytest.approx(Model(ideal).corner_lp(15) / 2, rel=5e-3)


def test_g_y_outside_the_run_fails():
    with pytest.raises(ModelError):
        Model(first_order()).g_y(1.0)


def test_thd_linear_port_is_clean_and_square_law_is_not():
    assert Model(first_order()).thd_lp(15, 5e-6) < 0.01
    bent = first_order(curve=lambda i: 2.5 - np.sqrt(i / 15e-6) * 0.1)
    assert Model(bent).thd_lp(15, 5e-6) > 0.1


def test_thd_grows_with_frequency():
    bent = Model(first_order(curve=lambda i: 2.5 - np.sqrt(i / 15e-6) * 0.1))
    assert bent.thd_lp(15, 2e-6, 200e3) / bent.thd_lp(15, 2e-6, 100e3) == pytest.approx(2, rel=0.2)


def test_thd_grows_with_amplitude():
    bent = Model(first_order(curve=lambda i: 2.5 - np.sqrt(i / 15e-6) * 0.1))
    assert bent.thd_lp(15, 4e-6) > 1.5 * bent.thd_lp(15, 2e-6)


def test_thd_with_dc_share_follows_m1_current():
    # with a square-law port, M1 at (1 - x) Icon carries I/I_M1 and f/f_c both larger: HD2 grows
    # as (1 - x)^-1.5
    assert Model(first_order()).thd_lp(15, 5e-6, x_dc=0.4) < 0.01
    bent = Model(first_order(curve=lambda i: 2.5 - np.sqrt(i / 15e-6) * 0.1))
    base = bent.thd_lp(15, 2e-6)
    assert bent.thd_lp(15, 2e-6, x_dc=0.4) / base == pytest.approx(0.6 ** -1.5, rel=0.25)
    assert bent.thd_lp(15, 2e-6, x_dc=-0.05) < base


def test_thd_dc_share_outside_the_port_curve_fails():
    with pytest.raises(ModelError):
        Model(first_order()).thd_lp(15, 1e-6, x_dc=0.99)


def test_offset_sums_in_quadrature():
    b = first_order()
    b.nominal = {"idac": 1e-8, "yxmirror": 1.0, "followers": 0.0}
    b.sigma = {"idac": 3e-8, "yxmirror": 4e-8 / 15e-6, "followers": 0.0}
    mean, sigma = Model(b).offset()
    assert mean == pytest.approx(1e-8)
    assert sigma == pytest.approx(5e-8, rel=1e-6)


def test_offset_sign_of_the_follower():
    b = first_order()
    b.nominal = {"idac": 0.0, "yxmirror": 1.0, "followers": 5e-3}
    b.sigma = {"idac": 0.0, "yxmirror": 0.0, "followers": 0.0}
    assert Model(b).offset()[0] == pytest.approx(-5e-3 / 50e3, rel=1e-3)


def test_devices_merge_fingers_and_drop_dummies():
    devs = model.devices(CASES / "model_devices.spice", "blk")
    assert sorted(len(d.names) for d in devs) == [1, 2]
    nmos = next(d for d in devs if d.kind == "sg13_hv_nmos")
    assert nmos.area_um2 == pytest.approx(16.0)
    assert nmos.sigma_vt() == pytest.approx(7.0e-3 / 4)
    pmos = next(d for d in devs if d.kind == "sg13_hv_pmos")
    assert pmos.area_um2 == pytest.approx(10.0)
    assert pmos.paths("xdut") == ["@n.xdut.x3.nsg13_hv_pmos"]


def test_devices_missing_cell_fails():
    with pytest.raises(ModelError):
        model.devices(CASES / "model_devices.spice", "nocell")


def test_read_sensitivity_known_case():
    devs = model.devices(CASES / "model_devices.spice", "blk")
    nominal, sigma = model.read_sensitivity(CASES / "model_sens.txt", devs)
    assert nominal == pytest.approx(1e-6)
    expected = 0.0
    for dev, (step, gm, ids) in zip(devs, ((0.1e-6, 1e-4, 1e-5), (-0.1e-6, 2e-4, 2e-5))):
        s_vt = step / model.VT_STEP
        expected += (s_vt * dev.sigma_vt()) ** 2 + (s_vt * ids / gm * dev.sigma_beta()) ** 2
    assert sigma == pytest.approx(math.sqrt(expected), rel=1e-9)


def test_read_sensitivity_wrong_rows_fail(tmp_path):
    devs = model.devices(CASES / "model_devices.spice", "blk")
    short = tmp_path / "sens.txt"
    short.write_text(" 0 1e-6 0 0\n")
    with pytest.raises(ModelError):
        model.read_sensitivity(short, devs)
    with pytest.raises(ModelError):
        model.read_sensitivity(tmp_path / "none.txt", devs)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1e-6 0 0\n 0 x 0 0\n 0 1 0 0\n")
    with pytest.raises(ModelError):
        model.read_sensitivity(garbled, devs)


def test_points_parse_and_fail():
    out = "ystage_op code=1 icon=1e-6\nnoise\nystage_op code=2 icon=2e-6\n"
    assert [p["icon"] for p in model._points(out, "ystage_op")] == [1e-6, 2e-6]
    with pytest.raises(ModelError):
        model._points(out, "idac_op")
    with pytest.raises(ModelError):
        model._points("ystage_op code=1 icon=\n", "ystage_op")


def test_top_passives_of_the_filter():
    found = {name.lower(): (a, b, tail.split()[0]) for name, a, b, tail in model.top_passives()}
    assert found["xr1"] == ("X1", "VREF", "rppd")
    assert all(found[f"xc1{unit}"] == ("IIN", "Y2", "cap_cmim") for unit in "abcd")
    assert all(kind == "cparasitic" for name, (_, _, kind) in found.items() if name.startswith("xw"))
    assert found["xw2"] == ("Y2", "VSS", "cparasitic")


def test_units_of_one_passive_added():
    y = np.ones(3)
    added = model._units_added({"xc1a": y, "xc1b": 2 * y, "xr1": y, "xw10": y, "xcr": y})
    assert sorted(added) == ["xc1", "xcr", "xr1", "xw10"]
    assert np.allclose(added["xc1"], 3 * y)


def test_top_passives_none_fails(tmp_path):
    empty = tmp_path / "top.spice"
    empty.write_text(".subckt top A\n.ends top\n")
    with pytest.raises(ModelError):
        model.top_passives(empty, empty)


def test_source_impedance_of_the_host(tmp_path):
    host = tmp_path / "host.inc"
    host.write_text(".param rsrc=4.7meg csrc=2p\nRsrc isrc vref {rsrc}\nCsrc isrc vref {csrc}\n")
    assert model.source_impedance(host) == (pytest.approx(4.7e6), pytest.approx(2e-12))
    plain = tmp_path / "plain.inc"
    plain.write_text("Rsrc isrc vref 10meg\nCsrc isrc vref 1p\n")
    assert model.source_impedance(plain) == (pytest.approx(10e6), pytest.approx(1e-12))
    none = tmp_path / "none.inc"
    none.write_text("* no source here\n")
    with pytest.raises(ModelError):
        model.source_impedance(none)
