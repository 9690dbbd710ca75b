import numpy as np
from pathlib import Path

f = np.logspace(3, 8, 101)
s = 1j * f
zlp = -49e3 / (1 + s / 1e5)
zhp = -47.5e3 * (s / 1e5) / (1 + s / 1e5) / (1 + s / 1e7)
rows = ["frequency zlp zlp zhp zhp r1 r2"]
for k in range(f.size):
    values = (f[k], zlp[k].real, zlp[k].imag, zhp[k].real, zhp[k].imag, 50e3, 50e3)
    rows.append(" ".join(f"{x:.10e}" for x in values))
(Path(__file__).parent / "sweep_first_order.txt").write_text("\n".join(rows) + "\n")
