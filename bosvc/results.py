from __future__ import annotations

import sys
import tomllib
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
HEADER = (".. this table is written by python3 -m bosvc.results from the reports of signoff run;"
          " edit the generator, not the table")


def rows_of(config: Path) -> list[dict]:
    """The rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_table(path: Path) -> dict[str, list[str]]:
    """signoff's spec/table.md, by the row's about text: limit, worst, unit, where, status."""
    if not path.is_file():
        raise MeasureError(f"{path}: no table (run signoff run first)")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise MeasureError(f"{path}: a line without eight columns: {line!r}")
        found[cells[0]] = cells[1:5] + [cells[7]]
    return found


def source(row: dict, config_name: str) -> str:
    if row["figure"].startswith("model."):
        return "model"
    if config_name == "bosvc_core":
        return "extracted core alone"
    return "extracted core"


def table(configs: list[Path], run: str) -> str:
    lines = [HEADER, "", ".. list-table::", "   :header-rows: 1", "   :widths: 18 30 14 12 12 14", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Where", "     - Source"]
    for config in configs:
        name = config.stem
        measured = read_table(ROOT / "build" / "signoff" / name / "spec" / "table.md")
        for row in rows_of(config):
            if row["about"] not in measured:
                raise MeasureError(f"{name}: row {row['name']} is not in the table")
            limit, worst, unit, where, status = measured[row["about"]]
            kind = "stretch, " if row.get("stretch") else ""
            worst_text = f"{worst} {unit}".strip() if worst else status
            about = row["about"].replace("|", "\\|")
            lines += [f"   * - {row['name']}", f"     - {about}", f"     - {limit}",
                      f"     - {worst_text}", f"     - {where}", f"     - {kind}{source(row, name)}; {status}"]
    lines += ["", f"Run: {run}.", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: python3 -m bosvc.results OUT.rst 'RUN' CONFIG...", file=sys.stderr)
        return 2
    try:
        text = table([ROOT / c for c in argv[2:]], argv[1])
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
