import math
from pathlib import Path

import numpy as np
import pytest

from bosvc import ideal
from bosvc.measure import (MeasureError, buck_figures, corner_3db, fourier, loop_gain, offset_current,
                           phase_margin, read_wrdata, settle_time, thd, unity_feedback_loop, window_mean)

CASES = Path(__file__).parent / "cases"


# reading data

def test_read_good_file_complex_and_real():
    d = read_wrdata(CASES / "ac_good.txt")
    assert d["frequency"][1] == 1e4
    assert d["zlp"][2] == complex(-4.0e4, -2.0e4)
    assert d["r1"][0] == 5.0e4
    assert np.isrealobj(d["r1"])


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "nan.txt", "header_only.txt", "missing.txt"])
def test_read_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


# corner

def first_order(f, fc, gain=-5e4):
    return gain / (1 + 1j * f / fc)


@pytest.mark.parametrize("fc", [165e3, 1.1e6])
def test_corner_of_first_order_lowpass(fc):
    f = np.logspace(3, 8, 401)
    assert corner_3db(f, first_order(f, fc)) == pytest.approx(fc, rel=2e-3)


def test_corner_is_not_fooled_by_sign_or_gain():
    f = np.logspace(3, 8, 401)
    assert corner_3db(f, first_order(f, 2e5, gain=+3.0)) == pytest.approx(2e5, rel=2e-3)


def test_corner_of_two_poles_is_lower_than_either():
    f = np.logspace(3, 8, 801)
    h = first_order(f, 1e6) / (1 + 1j * f / 1e6)
    # two equal poles: -3 dB at fc sqrt(sqrt(2) - 1)
    assert corner_3db(f, h) == pytest.approx(1e6 * math.sqrt(math.sqrt(2) - 1), rel=3e-3)


def test_corner_fails_without_a_fall_or_with_a_peak():
    f = np.logspace(3, 5, 50)
    with pytest.raises(MeasureError):
        corner_3db(f, first_order(f, 1e7))
    peaked = 1 / (1 - (f / 1e4) ** 2 + 1j * 0.05 * f / 1e4)
    with pytest.raises(MeasureError):
        corner_3db(f, peaked)


def test_corner_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        corner_3db([1, 2, 3], [1, 0.5])
    with pytest.raises(MeasureError):
        corner_3db([1, 3, 2], [1, 0.9, 0.5])
    with pytest.raises(MeasureError):
        corner_3db([1, 2, 3], [1, np.nan, 0.5])


# loop gain and phase margin

def two_pole_loop(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(2, 10, 1601)
    a0, p1, p2 = 1e4, 1e3, 1e7
    t = two_pole_loop(f, a0, p1, p2)
    pm, fu = phase_margin(f, t)
    assert abs(two_pole_loop(fu, a0, p1, p2)) == pytest.approx(1, rel=1e-2)
    expected = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    assert pm == pytest.approx(expected, abs=0.3)
    assert 45 < pm < 60


def test_loop_gain_from_two_injections_sign():
    # an inverting stage from A to B and a follower back
    f = np.logspace(2, 9, 400)
    a = -1e3 / (1 + 1j * f / 1e4)          # v(B)/v(A)
    b = 0.9 / (1 + 1j * f / 2e7)           # v(A)/v(B)
    t = loop_gain(a, b)
    assert t[0].real > 0                    # negative feedback
    pm, fu = phase_margin(f, t)
    expected = 180 - math.degrees(math.atan(fu / 1e4) + math.atan(fu / 2e7))
    assert pm == pytest.approx(expected, abs=0.3)
    # swapping the sign of one stage (positive feedback) must not pass as a margin
    with pytest.raises(MeasureError):
        phase_margin(f, loop_gain(-a, b))


def test_unity_feedback_loop_recovers_open_loop():
    f = np.logspace(2, 9, 700)
    a = two_pole_loop(f, 1e4, 1e3, 1e7)
    h = a / (1 + a)
    assert np.allclose(unity_feedback_loop(h), a, rtol=1e-9)
    pm, _ = phase_margin(f, unity_feedback_loop(h))
    assert pm == pytest.approx(phase_margin(f, a)[0], abs=1e-6)
    with pytest.raises(MeasureError):
        unity_feedback_loop(np.array([1.0, 0.5]))


def test_phase_margin_from_start_gain_ignores_common_mode_artifact():
    f = np.logspace(2, 9, 1401)
    a_d = two_pole_loop(f, 2e4, 3e2, 3e7)
    a_c = 1.4 / (1 + 1j * f / 3e2) / (1 + 1j * f / 3e7)   # common-mode gain, CMRR about 83 dB
    h = (a_d + a_c / 2) / (1 + a_d - a_c / 2)
    t_est = unity_feedback_loop(h)
    assert t_est[0].real < 0          # the estimate inverts at low frequency
    with pytest.raises(MeasureError):
        phase_margin(f, t_est)
    pm, fu = phase_margin(f, t_est, start_gain=100)
    pm_true, fu_true = phase_margin(f, a_d - a_c / 2)
    assert pm == pytest.approx(pm_true, abs=0.2)
    assert fu == pytest.approx(fu_true, rel=1e-3)


def test_phase_margin_fails_without_crossing():
    f = np.logspace(2, 5, 100)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole_loop(f, 1e6, 1e1, 1e9))
    with pytest.raises(MeasureError):
        phase_margin(f, 0.5 * np.ones_like(f, dtype=complex))


# THD and Fourier

def sine_record(f0=100e3, cycles=12, h2=0.0, h3=0.0, n=6000, jitter=True):
    t = np.linspace(0, cycles / f0, n)
    if jitter:  # a simulator's uneven steps
        t[1:-1] += (np.random.default_rng(1).random(n - 2) - 0.5) * 0.2 * (t[1] - t[0])
    w = 2 * math.pi * f0 * t
    return t, 0.1 * np.sin(w) + h2 * 0.1 * np.cos(2 * w) + h3 * 0.1 * np.sin(3 * w) + 0.02


def test_thd_of_known_harmonics():
    t, v = sine_record(h2=0.01, h3=0.005)
    assert thd(t, v, 100e3, cycles=10) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-2)


def test_thd_of_pure_sine_is_small():
    t, v = sine_record()
    assert thd(t, v, 100e3, cycles=10) < 1e-3


def test_thd_catches_wrong_fundamental():
    t, v = sine_record(h2=0.01)
    # taking 200 kHz as the fundamental finds a different answer
    assert thd(t, v, 200e3, cycles=10) != pytest.approx(1.0, rel=0.2)


def test_thd_fails_on_short_record():
    t, v = sine_record(cycles=5)
    with pytest.raises(MeasureError):
        thd(t, v, 100e3, cycles=10)


def test_fourier_amplitude_and_phase():
    t = np.linspace(0, 10e-6, 5001)
    v = 3e-6 * np.cos(2 * math.pi * 2e6 * t - 0.3)
    c = fourier(t, v, 2e6, 2e6, 10)
    assert abs(c) == pytest.approx(3e-6, rel=1e-3)
    assert np.angle(c) == pytest.approx(-0.3, abs=1e-3)


def ripple_record(out_mv, supply_mv=50.0, other_mv=0.0):
    """VDD ripple at 2 MHz, the output's at 2 MHz and 90 degrees away, plus a tone at 4 MHz on the
    output that the figure must ignore; 12 periods."""
    t = np.linspace(0, 6e-6, 6001)
    w = 2 * math.pi * 2e6 * t
    supply = supply_mv * 1e-3 * np.sin(w) + 1.65
    out = out_mv * 1e-3 * np.cos(w) + other_mv * 1e-3 * np.sin(2 * w) - 0.3e-3
    return t, out, supply


def test_window_mean_on_uneven_steps():
    t = np.array([0, 1, 1.5, 4, 10.0])
    v = 2 * t + 1
    assert window_mean(t, v, 1, 9) == pytest.approx(11.0)


def test_window_mean_outside_record_fails():
    with pytest.raises(MeasureError):
        window_mean([0, 1, 2], [0, 0, 0], 1, 3)


def test_offset_current_sign_and_scale():
    t = np.linspace(0, 30e-6, 301)
    # VLP 25 mV below VREF with R1 = 50 kOhm: the output stands for +0.5 uA into IIN
    ios = offset_current(t, -25e-3 * np.ones_like(t), 50e3, 20e-6, 30e-6)
    assert ios == pytest.approx(0.5e-6)
    with pytest.raises(MeasureError):
        offset_current(t, np.zeros_like(t), 0.0, 20e-6, 30e-6)


def test_settle_time_of_exponential():
    t = np.linspace(0, 200e-6, 20001)
    v = 1.65 * (1 - np.exp(-t / 10e-6))
    # |v - 1.65| <= 5 mV from t = tau ln(1.65/5e-3)
    assert settle_time(t, v, 5e-3, 180e-6) == pytest.approx(10e-6 * math.log(1.65 / 5e-3), rel=2e-3)


def test_settle_time_fails_when_not_settled():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(t, t * 1e3, 5e-3, 90e-6)


# buck figures

def buck_record(lp_error=0.0, hp_gain=0.8, r=50e3):
    t = np.linspace(0, 20e-6, 20001)
    phase = (t * 2e6) % 1
    i_pin = 2e-6 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)  # 0..2 uA, mean 1 uA
    v_lp = -r * (1e-6 - lp_error) * np.ones_like(t)
    fund = fourier(t, i_pin, 2e6, 2e6, 10)
    v_hp = -hp_gain * r * abs(fund) * np.cos(2 * math.pi * 2e6 * t + np.angle(fund))
    return t, v_lp, v_hp, i_pin


def test_buck_figures_exact():
    t, v_lp, v_hp, i_pin = buck_record(lp_error=0.1e-6, hp_gain=0.8)
    err, gain = buck_figures(t, v_lp, v_hp, i_pin, 50e3, 50e3, 2e6)
    assert err == pytest.approx(0.1e-6, rel=1e-3)
    assert gain == pytest.approx(0.8, rel=1e-3)


def test_buck_figures_catch_sign_and_wrong_resistor():
    t, v_lp, v_hp, i_pin = buck_record()
    err, _ = buck_figures(t, -v_lp, v_hp, i_pin, 50e3, 50e3, 2e6)
    assert err == pytest.approx(2e-6, rel=1e-3)   # a non-inverting output is an error of 2 I
    _, gain = buck_figures(t, v_lp, v_hp, i_pin, 50e3, 100e3, 2e6)
    assert gain == pytest.approx(0.4, rel=1e-3)


# ideal transfers

def test_ideal_transfers_sum_to_r_and_cross_at_corner():
    f = np.array([1e3, 1.1e6, 1e8])
    c1, r_y, r = 20e-12, 1 / 160e-6, 50e3
    fc = ideal.corner(c1, r_y)
    assert fc == pytest.approx(1 / (2 * math.pi * 20e-12 * 6250))
    lp, hp = ideal.lp(f, r, c1, r_y), ideal.hp(f, r, c1, r_y)
    assert np.allclose(lp + hp, -r)          # the two outputs split the input current
    assert abs(ideal.lp(fc, r, c1, r_y)) == pytest.approx(r / math.sqrt(2))
    assert lp[0].real < 0 and hp[-1].real < 0  # both invert


def test_deviation_db():
    f = np.logspace(3, 7, 50)
    h = ideal.lp(f, 5e4, 20e-12, 6250)
    assert ideal.deviation_db(f, h * 1.122, h, 1e6) == pytest.approx(20 * math.log10(1.122), rel=1e-6)
