# ==============================================================================
# results.py  table of row figures at every corner from a signoff run
# ==============================================================================
"""Print a Markdown table of the specification rows at every corner.

Reads the values.csv and table.md that `signoff run` or `signoff sim` leaves in its spec folder,
and takes the row names, limits and about texts from the sign-off configuration.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low", "ff_cold_high")


def limits(config):
    """Row name to (about, limit text, worst of two values) from the configuration and includes."""
    rows = {}
    files = [Path(config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        if "include" in data:
            files.append(Path(data["include"]))
        for spec in data.get("spec", []):
            unit = spec.get("unit", "")
            parts = []
            if "min" in spec and "max" in spec and spec["min"] == spec["max"]:
                parts.append(f"exactly {spec['min']:g}")
            else:
                if "min" in spec:
                    parts.append(f"at least {spec['min']:g}")
                if "max" in spec:
                    parts.append(f"at most {spec['max']:g}")
            worst = min if "min" in spec and "max" not in spec else max
            rows[spec["name"]] = (spec.get("about", spec["name"]),
                                  " ".join(parts) + (f" {unit}" if unit else ""), worst)
    return rows


def figures(values):
    """Row name to {corner: [values]} from a values.csv."""
    table = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            if corner not in CORNERS:
                raise SystemExit(f"results: unknown corner in {record['where']!r} of {values}")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def main(config, *folders):
    if not folders:
        raise SystemExit("usage: results.py CONFIG SPEC_FOLDER [SPEC_FOLDER ...]")
    rows = limits(config)
    found = {}
    for folder in folders:
        path = Path(folder) / "values.csv"
        if not path.is_file():
            raise SystemExit(f"results: {path} not found")
        for row, by_corner in figures(path).items():
            found.setdefault(row, {}).update(by_corner)
    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    # A row with no figure at any corner was refused, not measured or has no bench yet.
    for name, (about, limit, worst) in rows.items():
        if name not in found:
            print(f"| {about} | {limit} | " + " | ".join(["none"] * len(CORNERS)) + " |")
            continue
        cells = [f"{worst(found[name][c]):.4g}" if c in found[name] else "-" for c in CORNERS]
        print(f"| {about} | {limit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
