# ============================================================================
# datasheet_table.py  results tables of the datasheet from sign-off runs
# ============================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Where each bench's figures come from
# ----------------------------------------------------------------------------
# The core is simulated from its Magic extraction (capacitance only) in every
# analog bench of signoff/moipong.toml, and the other blocks from their
# schematics with estimated wire loads.

SOURCES = {
    "pingpong":      "transistors, core extracted",
    "offset":        "transistors, core extracted",
    "droop":         "transistors, core extracted",
    "loops":         "transistors, core extracted",
    "noise":         "transistors, core extracted, .noise estimate",
    "startup":       "transistors, core extracted",
    "model":         "model, parameters from block runs on the extracted core",
    "residual":      "transistors, core extracted",
    "tester":        "transistors, core extracted, tester procedure",
    "tester_droop":  "transistors, core extracted, tester procedure",
    "sequencer":     "RTL in Icarus",
    "flow":          "OpenROAD flow, routed gates",
    "core_hold":     "core alone, extracted",
}


class TableError(RuntimeError):
    pass


def rows(config):
    """Every [[spec]] row of a configuration and its includes, by its about text."""
    found, pending = {}, [config]
    while pending:
        path = ROOT / pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            if row["about"] in found:
                raise TableError(f"two rows share the words '{row['about']}'")
            found[row["about"]] = row
    return found


def table(path):
    """The sign-off command's spec/table.md, as one dictionary a row."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if any(name not in head for name in needed):
        raise TableError(f"{path}: columns {head} lack one of {needed}")
    return [dict(zip(head, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def values(path):
    """The sign-off command's spec/values.csv: every figure of a row with
    where it was taken."""
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                found.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {line}") from None
    return found


def worst_figure(figures, name):
    """A row without a limit has no worse side for the sign-off command,
    which shows its first figure (the tt one). Its worst here is the figure
    of largest magnitude over the corners, with its sign and its corner."""
    if not figures.get(name):
        raise TableError(f"no figures of row {name} in values.csv")
    return max(figures[name], key=lambda figure: abs(figure[0]))


def rst(header, body):
    widths = [max(len(str(line[k])) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:{width}s}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{str(cell):{width}s}" for cell, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(text + [rule])


def results(config, path):
    known = rows(config)
    figures = values(Path(path).with_name("values.csv"))
    body = []
    for entry in table(path):
        row = known.get(entry["Row"])
        if row is None:
            raise TableError(f"{path}: no row of {config} reads '{entry['Row']}'")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"no source named for bench {bench}")
        worst = entry["Worst"] or "not measured"
        where = entry["Where"] or "none"
        if "min" not in row and "max" not in row:
            value, where = worst_figure(figures, row["name"])
            worst = f"{value:.5g}"
        body.append([row["name"], f"{worst} {entry['Unit']}".strip(), entry["Limit"], where,
                     SOURCES[bench], entry["Status"]])
    return rst(["Row", "Worst", "Limit", "Where", "Source", "Status"], body)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words that name the run, for the heading")
    parser.add_argument("--output", default=str(ROOT / "doc/datasheet_results.rst"))
    options = parser.parse_args()
    try:
        parts = [results("signoff/moipong.toml", ROOT / "build/signoff/moipong/spec/table.md"),
                 results("signoff/core.toml", ROOT / "build/signoff/core/spec/table.md")]
    except (OSError, KeyError, TableError) as error:
        print(f"Error: {error}")
        return 1
    text = [f".. Generated by benches/datasheet_table.py from {options.run}. Do not edit.", "",
            "The rows of the whole amplifier, signoff/moipong.toml, are given below.", "",
            parts[0], "", "The row of the drawn core alone, signoff/core.toml, is given below.", "", parts[1], ""]
    Path(options.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
