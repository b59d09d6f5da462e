# ============================================================================
# devices.py  kit device cells from Magic's generator, in batch
# ============================================================================

import json
import os
import subprocess
from pathlib import Path

import gdstk

import metal

ROOT   = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/gds/devices"


def _rcfile():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(kit) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no Magic setup at {path}")
    return path


# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------
# Each device is made in a scratch cell of its own and the generated child is
# written alone, so its origin is the generator's (the device centre). The
# box is set first, because in batch the generator otherwise places nothing
# in the first cell it is asked for.

def _script(wanted):
    lines = []
    for name, (device, params) in wanted.items():
        words = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [f"load scratch_{name}",
                  "box 0 0 0 0",
                  f"magic::gencell sky130::{device} {name}_instance {words}",
                  f"set child [lindex [cellname list children scratch_{name}] 0]",
                  'if {$child eq ""} { puts "GENERATION FAILED ' + name + '"; quit -noprompt }',
                  "load $child",
                  f"gds write {FOLDER / name}.gds"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(specs):
    """Writes build/gds/devices/NAME.gds for each spec that is new or changed."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for name, (device, params) in specs.items():
        record = FOLDER / f"{name}.json"
        text = json.dumps([device, params], sort_keys=True)
        if not (FOLDER / f"{name}.gds").is_file() or not record.is_file() or record.read_text() != text:
            wanted[name] = (device, params)
    if not wanted:
        return
    # one script and log a process, so that two builds never share them
    script = FOLDER / f"generate_{os.getpid()}.tcl"
    script.write_text(_script(wanted))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(_rcfile()), str(script)],
                          capture_output=True, text=True, cwd=FOLDER, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    record = script.with_suffix(".log")
    record.write_text(log)
    if "GENERATION FAILED" in log or done.returncode != 0:
        raise RuntimeError(f"Magic's generator failed, see {record}")
    for name, (device, params) in wanted.items():
        if not (FOLDER / f"{name}.gds").is_file():
            raise RuntimeError(f"Magic wrote no {name}.gds, see {record}")
        (FOLDER / f"{name}.json").write_text(json.dumps([device, params], sort_keys=True))


# ----------------------------------------------------------------------------
# Import
# ----------------------------------------------------------------------------

def cells(specs):
    """One gdstk cell per spec, named as its key, centred as generated."""
    generate(specs)
    found = {}
    for name in specs:
        library = gdstk.read_gds(str(FOLDER / f"{name}.gds"))
        top = library.top_level()
        if len(top) != 1:
            raise RuntimeError(f"{name}.gds has {len(top)} top cells")
        for cell in library.cells:
            if cell is not top[0]:
                cell.name = f"{name}_{cell.name}"
        top[0].name = name
        found[name] = top[0]
    return found


def library_cells(cell):
    """The cell and every cell below it, for adding to a library."""
    return [cell] + list(cell.dependencies(True))


# ----------------------------------------------------------------------------
# Stand-alone checks
# ----------------------------------------------------------------------------

def write_check(cell, labels, name, top=None):
    """build/gds/NAME.gds: the cell under a top cell that carries the labels."""
    wrapper = gdstk.Cell(top or f"{name}_top")
    wrapper.add(gdstk.Reference(cell))
    for text, layer, x, y in labels:
        metal.label(wrapper, text, layer, x, y)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(*library_cells(wrapper))
    path = ROOT / f"build/gds/{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
