from __future__ import annotations

import math

import numpy as np


def lp(freq, r1: float, c1: float, r_y: float):
    """Complex V_LP/I_in in Ohm."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return -r1 / (1 + s * c1 * r_y)


def hp(freq, r2: float, c1: float, r_y: float):
    """Complex V_HP/I_in in Ohm."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return -r2 * s * c1 * r_y / (1 + s * c1 * r_y)


def corner(c1: float, r_y: float) -> float:
    """1/(2 pi C1 r_Y) in Hz."""
    return 1 / (2 * math.pi * c1 * r_y)


def deviation_db(freq, measured, ideal, f_max: float) -> float:
    """Largest |20 log10 |measured/ideal|| in dB up to f_max."""
    freq = np.asarray(freq, dtype=float)
    keep = freq <= f_max
    if not np.any(keep):
        raise ValueError("deviation_db: no frequency up to f_max")
    ratio = np.abs(np.asarray(measured)[keep] / np.asarray(ideal)[keep])
    return float(np.max(np.abs(20 * np.log10(ratio))))
