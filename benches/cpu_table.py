# ============================================================================
# cpu_table.py  time of each bench from a sign-off run's folders
# ============================================================================
# Every simulation of a sign-off run has a folder of its own, and each runs
# one ngspice thread, so the span from the folder's first file to its last is
# that run's time on one core. The table sums the spans of each bench, planted
# faults apart, and is printed as Markdown for the README.
#
#     python3 benches/cpu_table.py build/signoff/core build/signoff/moipong

import sys
from pathlib import Path

# files that a run leaves in its folder, of which one marks a simulation
MARKERS = ("run.sp", "command.log", "run.log")


class TableError(RuntimeError):
    """A run folder that cannot be read."""


def span(folder):
    """Seconds from the first file written in a run folder to the last.
    Links are left out, since they carry their target's time."""
    times = [path.lstat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise TableError(f"{folder}: fewer than two files")
    return max(times) - min(times)


def runs(top):
    """(bench, group, seconds) of every simulation folder under a run."""
    top = Path(top)
    if not (top / "report.json").is_file():
        raise TableError(f"{top}: no report.json, so no finished sign-off run")
    found = []
    for folder in sorted(top.rglob("*")):
        if not folder.is_dir() or not any((folder / name).is_file() for name in MARKERS):
            continue
        parts = folder.relative_to(top).parts
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        bench = parts[parts.index("spec") + 1]
        group = f"fault {parts[1]}" if parts[0] == "faults" else top.name
        found.append((bench, group, span(folder)))
    if not found:
        raise TableError(f"{top}: no simulation folder")
    return found


def table(tops):
    totals = {}
    for top in tops:
        for bench, group, seconds in runs(top):
            entry = totals.setdefault((group, bench), [0, 0.0, 0.0])
            entry[0] += 1
            entry[1] += seconds
            entry[2] = max(entry[2], seconds)
    lines = ["| Configuration or fault | Bench | Runs | Core time | Longest run |",
             "|---|---|---|---|---|"]
    whole = 0.0
    for (group, bench), (count, seconds, longest) in sorted(totals.items()):
        whole += seconds
        lines.append(f"| {group} | {bench} | {count} | {seconds / 60:.1f} min | {longest:.0f} s |")
    lines.append(f"| all | | {sum(entry[0] for entry in totals.values())} | {whole / 60:.1f} min | |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: cpu_table.py RUN_FOLDER [RUN_FOLDER ...]")
        return 2
    try:
        print(table(argv))
    except (OSError, TableError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
