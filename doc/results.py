"""Results table of the README from a sign-off run: python3 doc/results.py build/signoff/NAME"""

import csv
import os
import sys
import tomllib

CORNERS = ("typical", "slow_cold", "fast_hot")

# Conditions of a figure that its bench sets and its row's name does not give
CONDITIONS = {"pm_bfvf": "error-amplifier loop open for AC, closed at DC"}


def rows(config):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return [(row, "locked") for row in locked["spec"]] + [(row, "own") for row in own.get("spec", [])]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) + f" {row.get('unit', '')}"
    return text + (" (stretch)" if row.get("stretch") else "")


def statuses(run):
    """Status of each row as signoff's own spec table words it, keyed by the row's about text."""
    found = {}
    with open(os.path.join(run, "spec", "table.md")) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 8 and cells[0] not in ("Row", "---"):
                found[cells[0]] = cells[-1]
    return found


def main():
    run = sys.argv[1]
    config = os.path.join("signoff", os.path.basename(os.path.normpath(run)) + ".toml")
    status = statuses(run)
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)
    print("| Row | Kind | Limit | typical | slow_cold | fast_hot | Status (signoff) |")
    print("|---|---|---|---|---|---|---|")
    for row, kind in rows(config):
        found = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            at = [entry["value"] for entry in found if entry["where"].startswith(corner)]
            judged = corner in row.get("corners", CORNERS) and ("samples" not in row or corner == "typical")
            if len(at) > 2:
                worst = max if "max" in row else min
                cells.append(f"{worst(float(value) for value in at):.4g} (worst of {len(at)})")
            elif at:
                cells.append(", ".join(f"{float(value):.4g}" for value in at))
            else:
                cells.append("not run" if judged else "-")
        words = status.get(row.get("about", ""), "no bench yet")
        figure = row["figure"] + (f"; {CONDITIONS[row['name']]}" if row["name"] in CONDITIONS else "")
        print(f"| `{row['name']}` ({figure}) | {kind} | {limit(row)} | " + " | ".join(cells) + f" | {words} |")


if __name__ == "__main__":
    main()
