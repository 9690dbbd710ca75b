from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ideal  # noqa: E402
from .measure import MeasureError, read_wrdata  # noqa: E402


def _run(out: Path, bench: str) -> Path:
    folder = out / "spec" / bench / "tt"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run of {bench} at tt")
    return folder


def buck(out: Path, png: Path) -> None:
    d = read_wrdata(_run(out, "buck") / "buck.txt")
    t = d["time"] * 1e6
    keep = t >= t[-1] - 5.0
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t[keep], d["ipin"][keep] * 1e6, color="k")
    top.set_ylabel("I into IIN (uA)")
    top.set_title("bosvc buck bench, code 4, tt (macro extracted, signoff sim buck --corner tt)", fontsize=9)
    bottom.plot(t[keep], d["elp"][keep] * 1e3, label="VLP - VREF")
    bottom.plot(t[keep], d["ehp"][keep] * 1e3, label="VHP - VREF")
    bottom.set_ylabel("output (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def transfer(out: Path, png: Path) -> None:
    folder = _run(out, "transfer")
    log = (folder / "run.log").read_text()
    fig, axis = plt.subplots(figsize=(7, 4.2))
    for code, color in ((15, "C0"), (4, "C1")):
        found = re.search(rf"transfer_code{code} gy=(\S+) r1=(\S+) r2=(\S+) c1=(\S+)", log)
        if not found:
            raise MeasureError(f"no operating-point line for code {code}")
        gy, r1, r2, c1 = map(float, found.groups())
        d = read_wrdata(folder / f"transfer_{code}.txt")
        f = d["frequency"]
        axis.semilogx(f, 20 * np.log10(np.abs(d["zlp"]) / r1), color=color, label=f"LP, code {code}")
        axis.semilogx(f, 20 * np.log10(np.abs(d["zhp"]) / r2), color=color, ls="--", label=f"HP, code {code}")
        axis.semilogx(f, 20 * np.log10(np.abs(ideal.lp(f, r1, c1, 1 / gy)) / r1), color=color, ls=":", lw=1)
        axis.semilogx(f, 20 * np.log10(np.abs(ideal.hp(f, r2, c1, 1 / gy)) / r2), color=color, ls=":", lw=1)
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|V/I| over R (dB)")
    axis.set_title("bosvc .ac at tt (macro extracted, signoff sim transfer); dotted: ideal with C1 and r_Y", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main(argv: list[str]) -> int:
    plots = {"buck": buck, "transfer": transfer}
    if len(argv) != 3 or argv[0] not in plots:
        print("usage: python3 -m bosvc.plots {buck|transfer} OUT_FOLDER PNG", file=sys.stderr)
        return 2
    try:
        plots[argv[0]](Path(argv[1]), Path(argv[2]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"bosvc.plots {argv[0]}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
