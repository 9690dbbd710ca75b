from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, offset_current, read_wrdata  # noqa: E402
from .model import GRID, X_DC, Model, ModelError, read_blocks  # noqa: E402
from .sweep import code_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SHOWN = (1, 2, 4, 8, 15)
AMPLITUDES = np.array([0.25, 0.5, 1, 1.5, 2, 3, 4, 5]) * 1e-6


def _folder(out: Path, bench: str, where: str) -> Path:
    folder = out / "spec" / bench / where
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run of {bench} at {where}")
    return folder


def model_in(folder: Path) -> Model:
    return Model(read_blocks(folder, folder / "header.spice", folder / "cells.spice"))


def rated_amplitude(m: Model, code: int, f: float = 100e3, limit: float = 1.0, x_dc: float = 0.0) -> float:
    """The largest peak-to-peak input (up to 5 uA) for at most `limit` % LP THD at f on a DC share
    x_dc of Icon, by bisection."""
    lo, hi = 0.02e-6, 5e-6

    def worst(ipp):
        return m.thd_lp(code, ipp, f, x_dc=x_dc)

    if worst(hi) <= limit:
        return hi
    if worst(lo) > limit:
        raise ModelError(f"code {code}: {limit} % is exceeded at {lo * 1e6:g} uApp")
    for _ in range(20):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if worst(mid) <= limit else (lo, mid)
    return lo


def _finish(fig, axis, png: Path, xlabel: str, ylabel: str, title: str = "", legend: dict | None = None,
            log_grid: bool = False) -> None:
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if title:
        axis.set_title(title, fontsize=8 if len(title) > 70 else 9)
    axis.legend(**(legend or {"fontsize": 8}))
    axis.grid(alpha=0.3, **({"which": "both"} if log_grid else {}))
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def response(out: Path, models: dict, doc: Path) -> None:
    m = models["tt"]
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    r1 = 1 / m.b.passives["xr1"][0].real
    for k, code in enumerate((1, 4, 8, 15)):
        color = f"C{k}"
        axis.semilogx(GRID, 20 * np.log10(np.abs(m.lp(code)) / r1), color=color, label=f"code {code}")
        axis.semilogx(GRID, 20 * np.log10(np.abs(m.hp(code)) / r1), color=color, ls="--")
        d = read_wrdata(_folder(out / "main", "code_sweep", "tt") / f"code_sweep_{code}.txt")
        pick = slice(None, None, 4)
        axis.semilogx(d["frequency"][pick], 20 * np.log10(np.abs(d["zlp"][pick]) / np.median(d["r1"])),
                      ".", color=color, ms=4)
        axis.semilogx(d["frequency"][pick], 20 * np.log10(np.abs(d["zhp"][pick]) / np.median(d["r2"])),
                      ".", color=color, ms=4)
    axis.set_ylim(-30, 3)
    axis.set_xlim(1e4, 1e8)
    _finish(fig, axis, doc / "datasheet_response.png", "frequency (Hz)", "|V| / (R I_in) (dB)",
            "LP (solid) and HP (dashed), tt: model lines, transistor points")


def corners(out: Path, models: dict, doc: Path) -> dict:
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    codes = np.arange(1, 16)
    table = {}
    for k, where in enumerate(CORNERS):
        m = models[where]
        f_model = [m.corner_lp(int(c)) / 1e6 for c in codes]
        folder = _folder(out / "main", "code_sweep", where)
        f_tr = [code_figures(read_wrdata(folder / f"code_sweep_{c}.txt"))["f_lp"] / 1e6 for c in codes]
        axis.plot(codes, f_model, color=f"C{k}", label=f"{where}, model")
        axis.plot(codes, f_tr, "o", color=f"C{k}", ms=4, mfc="none", label=f"{where}, transistors")
        table[where] = (f_model, f_tr)
    _finish(fig, axis, doc / "datasheet_corner.png", "code", "LP -3 dB corner (MHz)",
            "LP corner against code (extracted core)", legend={"fontsize": 7})
    return table


def _transistor_thd(out: Path) -> list[tuple[str, int, float, float]]:
    """(corner, code, uApp, %) of each thd_code run of make datasheet with no DC share (the rows'
    xdc runs, whose folders name their xdc, are left out); every run must give its figure."""
    points = []
    root = out / "thd" / "spec" / "thd_code"
    folders = sorted(f for f in root.glob("*") if "_xdc_" not in f.name) if root.is_dir() else []
    if not folders:
        raise MeasureError(f"{root}: no thd_code runs")
    for folder in folders:
        code = re.search(r"code_(\d+)", folder.name)
        ipp = re.search(r"ipp_([0-9.]+)u", folder.name)
        log = folder / "post.log"
        value = re.search(r"thd_pct = (\S+)", log.read_text()) if log.is_file() else None
        if not (code and ipp and value):
            raise MeasureError(f"{folder}: no THD figure")
        points.append((folder.name.split("_code")[0], int(code.group(1)), float(ipp.group(1)),
                       float(value.group(1))))
    return points


def thd(out: Path, models: dict, doc: Path) -> dict:
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    for k, code in enumerate(SHOWN):
        for where, style in (("ss_cold", "-"), ("tt", ":")):
            values = [models[where].thd_lp(code, a) for a in AMPLITUDES]
            axis.loglog(AMPLITUDES * 1e6, values, style, color=f"C{k}",
                        label=f"code {code}" if where == "ss_cold" else None)
    for where, code, ipp, value in _transistor_thd(out):
        if code in SHOWN:
            marker = "o" if where == "ss_cold" else "s"
            axis.loglog(ipp, value, marker, color=f"C{SHOWN.index(code)}", ms=4, mfc="none")
    axis.axhline(1.0, color="k", lw=0.8)
    axis.set_xticks([0.25, 0.5, 1, 2, 5], ["0.25", "0.5", "1", "2", "5"])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    _finish(fig, axis, doc / "datasheet_thd.png", "input (uA peak-to-peak) at 100 kHz", "LP THD (%)",
            "LP THD, model: ss_cold solid, tt dotted; transistors: circles ss_cold, squares tt",
            legend={"fontsize": 7}, log_grid=True)
    return {where: {c: (rated_amplitude(models[where], c),
                        min(rated_amplitude(models[where], c, x_dc=x) for x in X_DC)) for c in range(1, 16)}
            for where in CORNERS}


def noise(out: Path, models: dict, doc: Path) -> dict:
    m = models["tt"]
    f = np.logspace(4, 6, 41)
    terms = [m.noise_terms(15, x) for x in f]
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.loglog(f, [math.sqrt(sum(v * v for v in t.values())) * 1e12 for t in terms], "k", label="model, total")
    for name in ("yxmirror", "idac", "r1", "ystage", "follower", "ibuffer"):
        axis.loglog(f, [t[name] * 1e12 for t in terms], lw=0.8, label=name)
    bench = read_wrdata(_folder(out / "tt", "noise", "tt") / "noise.txt")
    axis.loglog(bench["frequency"], np.abs(bench["inoise"]) * 1e12, "o", color="k", ms=3, mfc="none",
                label=".noise of the filter")
    _finish(fig, axis, doc / "datasheet_noise.png", "frequency (Hz)", "input current noise (pA/rtHz)",
            "input-referred noise at code 15, tt", legend={"fontsize": 7, "ncol": 2}, log_grid=True)
    return {"model": m.noise() * 1e12,
            "bench": float(np.interp(5.0, np.log10(bench["frequency"]), np.abs(bench["inoise"]))) * 1e12}


def offset(out: Path, models: dict, doc: Path) -> dict:
    samples = []
    for folder in sorted((out / "tt" / "spec" / "offset").glob("tt_sample_*")):
        d = read_wrdata(folder / "offset.txt")
        t = d["time"]
        samples.append(offset_current(t, d["elp"], float(np.median(d["r1"])), t[-1] - 10e-6, t[-1]) * 1e6)
    if len(samples) < 2:
        raise MeasureError("offset: fewer than two mismatch samples")
    mean, sigma = models["tt"].offset()
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.hist(samples, bins=12, color="C0", alpha=0.7, label=f"{len(samples)} samples, transistors")
    x = np.linspace(-4, 4, 200) * sigma * 1e6 + mean * 1e6
    width = (max(samples) - min(samples)) / 12
    axis.plot(x, len(samples) * width / (sigma * 1e6 * math.sqrt(2 * math.pi))
              * np.exp(-0.5 * ((x - mean * 1e6) / (sigma * 1e6)) ** 2), "k", label="model")
    _finish(fig, axis, doc / "datasheet_offset.png", "input-referred offset at code 15, tt (uA)", "samples")
    return {"samples_mean_ua": float(np.mean(samples)), "samples_sigma_ua": float(np.std(samples, ddof=1)),
            "model_mean_ua": mean * 1e6, "model_sigma_ua": sigma * 1e6}


def temperature(out: Path, models: dict, doc: Path) -> dict:
    runs = [model_in(folder) for folder in (out / "temp" / "spec" / "model").glob("tt_temp_*")]
    runs = sorted(runs + [models["tt"]], key=lambda m: m.b.temp_c)
    temps = [m.b.temp_c for m in runs]
    f15 = [m.corner_lp(15) / 1e6 for m in runs]
    f1 = [m.corner_lp(1) / 1e6 for m in runs]
    if len(temps) < 3:
        raise MeasureError("temperature: fewer than two model runs across temperature")
    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(temps, f15, "o-", label="code 15")
    axis.plot(temps, [10 * x for x in f1], "s-", label="code 1, x10")
    _finish(fig, axis, doc / "datasheet_temperature.png", "temperature (C), tt process, 3.3 V",
            "LP corner (MHz)", "LP corner against temperature, model")
    return {"temp_c": temps, "f15_mhz": f15, "f1_mhz": f1}


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m bosvc.sheet RUNS DOC (RUNS holds the runs of make datasheet: main, tt, temp, thd)",
              file=sys.stderr)
        return 2
    out, doc = Path(argv[0]), Path(argv[1])
    try:
        models = {where: model_in(_folder(out / "main", "model", where)) for where in CORNERS}
        response(out, models, doc)
        table = corners(out, models, doc)
        rated = thd(out, models, doc)
        noise_figures = noise(out, models, doc)
        offset_figures = offset(out, models, doc)
        temp_figures = temperature(out, models, doc)
    except (MeasureError, ModelError, OSError) as error:
        print(f"sheet: {error}", file=sys.stderr)
        return 1
    lines = ["LP corner (MHz), model / transistors"]
    lines += [f"  code {c:2d}: " + "  ".join(f"{w} {table[w][0][c - 1]:.3f} / {table[w][1][c - 1]:.3f}"
                                            for w in CORNERS) for c in range(1, 16)]
    lines += ["largest input for 1 % LP THD at 100 kHz (uApp), model: no DC / worst end of the DC share"]
    lines += [f"  code {c:2d}: " + "  ".join(f"{w} {rated[w][c][0] * 1e6:.2f} / {rated[w][c][1] * 1e6:.2f}"
                                            for w in CORNERS) for c in range(1, 16)]
    lines += ["transistor THD points (corner, code, uApp, %)"]
    lines += [f"  {w} {c} {a:g} {v:.3f}" for w, c, a, v in _transistor_thd(out)]
    lines += [f"noise at 100 kHz, code 15, tt (pA/rtHz): model {noise_figures['model']:.3f}, "
              f".noise {noise_figures['bench']:.3f}"]
    lines += ["offset at code 15, tt (uA): " + ", ".join(f"{k} {v:.4f}" for k, v in offset_figures.items())]
    lines += ["LP corner against temperature, tt, model: " + ", ".join(
        f"{t:g} C {a:.3f} / {b:.3f} MHz" for t, a, b in zip(*temp_figures.values()))]
    text = "\n".join(lines) + "\n"
    (out / "datasheet.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
