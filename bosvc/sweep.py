from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, corner_3db, hp_corner, print_figures, read_wrdata

CODES = range(1, 16)


def least_step(values) -> float:
    """The least ratio of each value to the one before it (below 1 where the sequence falls)."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise MeasureError("least_step: needs two or more positive numbers")
    return float(np.min(v[1:] / v[:-1]))


def code_figures(data: dict) -> dict:
    """LP and HP corners (Hz), LP DC transimpedance against R1 (%) and the HP path's largest gain
    over R2, from one code's .ac (zlp, zhp: V - VREF per ampere into IIN; r1, r2 from the twins)."""
    f = data["frequency"]
    r1, r2 = float(np.median(data["r1"].real)), float(np.median(data["r2"].real))
    if not (r1 > 0 and r2 > 0):
        raise MeasureError("R1 and R2 must be positive")
    # V_LP = VREF - R1 I_in: the transimpedance is the negative real part at the lowest frequency
    zt = -data["zlp"][0].real
    return {"f_lp": corner_3db(f, data["zlp"]), "f_hp": hp_corner(f, data["zhp"]),
            "zt_pct": 100 * (zt / r1 - 1), "g_hp": float(np.max(np.abs(data["zhp"]))) / r2}


def sweep(folder: str | Path) -> dict:
    """Figures of bench code_sweep from its files code_sweep_1.txt .. code_sweep_15.txt."""
    rows = {code: code_figures(read_wrdata(Path(folder) / f"code_sweep_{code}.txt")) for code in CODES}
    out = {}
    for key, name, scale in (("f_lp", "f_lp_c{}_mhz", 1e-6), ("f_hp", "f_hp_c{}_mhz", 1e-6),
                             ("zt_pct", "zt_c{}_pct", 1), ("g_hp", "g_hp_c{}", 1)):
        out |= {name.format(code): rows[code][key] * scale for code in CODES}
    f_lp = [rows[code]["f_lp"] for code in CODES]
    f_hp = [rows[code]["f_hp"] for code in CODES]
    zt = [rows[code]["zt_pct"] for code in CODES]
    out["lp_step_min"] = least_step(f_lp)
    out["hp_step_min"] = least_step(f_hp)
    out["lp_ratio"] = f_lp[-1] / f_lp[0]
    out["zt_worst_pct"] = max(zt, key=abs)
    return out


def main(argv: list[str]) -> int:
    if argv:
        print("usage: python3 -m bosvc.sweep (in the project's root, SIGNOFF_DIR naming the run)", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = sweep(folder)
    except (MeasureError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"bosvc.sweep: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "bosvc.sweep")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
