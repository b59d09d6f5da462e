# ============================================================================
# half.py  one transconductor half: bias, folded cascode and CM loop
# ============================================================================
# Drawn for A1 at negative x; A2 is the same cell mirrored about x = 0. The
# PMOS band (reference, tails, top sources, local bias and the CM sensing
# pairs) lies under the input array, the NMOS band below it, and each
# degenerated unit stands on its own resistor in the band under that, a
# split unit on two series halves. Each resistor is one folded kit
# resistor, and a dummy of the same fold closes each end of the resistor
# row.

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices      # noqa: E402
import floorplan    # noqa: E402
import input_array  # noqa: E402
import metal        # noqa: E402
import tracks       # noqa: E402
from metal import LI, MCON, MET1, MET2, PSDM, rect  # noqa: E402
from tracks import LVTN  # noqa: E402


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One generated device per kind; units that share all four nets are one
# multi-finger device of the same finger width, which LVS merges back.

KINDS = {
    "tc_pfet_unit_1":     ("sky130_fd_pr__pfet_01v8",     {"w": 5.85,  "l": 4, "nf": 1}),
    "tc_pfet_unit_2":     ("sky130_fd_pr__pfet_01v8",     {"w": 5.85,  "l": 4, "nf": 2}),
    "tc_pfet_unit_6":     ("sky130_fd_pr__pfet_01v8",     {"w": 5.85,  "l": 4, "nf": 6}),
    "tc_pfet_unit_11":    ("sky130_fd_pr__pfet_01v8",     {"w": 5.85,  "l": 4, "nf": 11}),
    "tc_pfet_half":       ("sky130_fd_pr__pfet_01v8",     {"w": 5.85,  "l": 8, "nf": 1}),   # half unit of current
    "tc_cascode_p":       ("sky130_fd_pr__pfet_01v8",     {"w": 2.45,  "l": 1, "nf": 1}),
    "tc_sense":           ("sky130_fd_pr__pfet_01v8_lvt", {"w": 5.5,   "l": 1, "nf": 2}),   # 11 um in two fingers
    "tc_nfet_unit_1":     ("sky130_fd_pr__nfet_01v8",     {"w": 28.95, "l": 4, "nf": 1}),   # one tall finger
    "tc_nfet_finger":     ("sky130_fd_pr__nfet_01v8",     {"w": 14.475, "l": 4, "nf": 1}),  # half a unit
    "tc_nfet_unit_2":     ("sky130_fd_pr__nfet_01v8",     {"w": 28.95, "l": 4, "nf": 2}),   # 57.9 um cascodes
    "tc_nfet_unit_4":     ("sky130_fd_pr__nfet_01v8",     {"w": 28.95, "l": 4, "nf": 4}),   # 115.8 um control cascode
    "tc_nfet_diode":      ("sky130_fd_pr__nfet_01v8",     {"w": 3.3,   "l": 4, "nf": 1}),   # narrow vcn diode
}


# Folded resistors
# Each resistor is one snake of the kit's generator. Magic extracts a snake
# as its folds' total length less a loss at the corners that depends on the
# fold count alone, measured in trial cells through signoff's LVS at two
# fold lengths each. The fold is drawn long enough to make up that loss.
# An odd fold count puts one contact at each end, an even one both at one.

CORNER_LOSS = {4: 3.77, 5: 3.64, 11: 2.86, 20: 1.69}     # um, by fold count

# degeneration unit of the folding sinks, CM loads and replica; the split
# sink units take two series halves, both contacts up
UNIT_LENGTH        = 71.3
UNIT_FOLDS         = 5
HALF_FOLDS         = 4

# auxiliary pair's chain from tail_auxiliary_p to tail_auxiliary_n
AUXILIARY_SEGMENTS = 2
AUXILIARY_SEGMENT  = 19.1
AUXILIARY_FOLDS    = 4

# vcn diode's source resistor to vss
VCN_SEGMENTS       = 2
VCN_SEGMENT        = 40.6
VCN_FOLDS          = 11


def fold_length(total, folds):
    if folds not in CORNER_LOSS:
        raise ValueError(f"no measured corner loss for a snake of {folds} folds")
    return metal.snap((total + CORNER_LOSS[folds]) / folds)


def resistor_spec(folds, fold):
    return ("sky130_fd_pr__res_high_po_0p35", {"l": fold, "nx": folds, "snake": 1, "guard": 0})


class Resistor:
    """A generated snake resistor with its two li contacts, lower one first."""

    def __init__(self, cell):
        self.cell = cell
        ends = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LI]
        if len(ends) != 2:
            raise RuntimeError(f"{cell.name} has {len(ends)} li contacts, not 2")
        self.ends = sorted(((a[0] + b[0]) / 2, a[1], b[1]) for a, b in ends)
        self.ends.sort(key=lambda end: end[1])
        (self.left, self.bottom), (self.right, self.top) = cell.bounding_box()

    def contact(self, cell, x, y, index, flipped=False):
        """Mcon and met1 over one li contact of the resistor placed at (x, y),
        upside down if flipped; returns the met1 box."""
        ex, y0, y1 = self.ends[index]
        ex += x
        low, high = (y - y1, y - y0) if flipped else (y + y0, y + y1)
        box = rect(cell, MET1, ex - 0.145, low + 0.05, ex + 0.145, high - 0.05)
        cut = low + 0.11
        while cut + 0.17 <= high - 0.11 + 1e-9:
            rect(cell, MCON, ex - 0.085, cut, ex + 0.085, cut + 0.17)
            cut += 0.36
        return box


def device_cells():
    specs = {name: (model, dict(params, guard=0, botc=0)) for name, (model, params) in KINDS.items()}
    resistors = {
        "tc_resistor":           resistor_spec(UNIT_FOLDS, fold_length(UNIT_LENGTH, UNIT_FOLDS)),
        "tc_resistor_half":      resistor_spec(HALF_FOLDS, fold_length(UNIT_LENGTH / 2, HALF_FOLDS)),
        "tc_resistor_auxiliary": resistor_spec(AUXILIARY_FOLDS,
                                               fold_length(AUXILIARY_SEGMENTS * AUXILIARY_SEGMENT, AUXILIARY_FOLDS)),
        "tc_resistor_vcn":       resistor_spec(VCN_FOLDS, fold_length(VCN_SEGMENTS * VCN_SEGMENT, VCN_FOLDS)),
    }
    generated = devices.cells(dict(specs, **resistors))
    found = {name: tracks.Device(cell) for name, cell in generated.items() if name not in resistors}
    found.update({name: Resistor(generated[name]) for name in resistors})
    found.update(input_array.device_cells())
    return found


# ----------------------------------------------------------------------------
# Rows, right to left from the centre line
# ----------------------------------------------------------------------------
# name, kind, gate, strips left to right. A strip of None is a sink source,
# which runs straight down to its own resistor.

def unit_strips(fingers, drain):
    return ["vdd" if k % 2 == 0 else drain for k in range(fingers + 1)]


PMOS = [
    ("tail",            "tc_pfet_unit_11",  "ibias", unit_strips(11, "tail")),
    ("reference",       "tc_pfet_unit_6",   "ibias", unit_strips(6, "ibias")),
    ("copy_sink",       "tc_pfet_unit_1",   "ibias", ["vdd", "nsink"]),
    ("copy_ncascode",   "tc_pfet_unit_1",   "ibias", ["vdd", "vcn"]),
    ("source_p",        "tc_pfet_unit_1",   "ibias", ["vdd", "top_p"]),
    ("source_n",        "tc_pfet_unit_1",   "ibias", ["vdd", "top_n"]),
    ("cascode_pp",      "tc_cascode_p",     "vss",   ["yp", "top_p"]),
    ("cascode_pn",      "tc_cascode_p",     "vss",   ["yn", "top_n"]),
    ("tail_auxiliary_p", "tc_pfet_half",    "ibias", ["vdd", "tail_auxiliary_p"]),
    ("tail_auxiliary_n", "tc_pfet_half",    "ibias", ["vdd", "tail_auxiliary_n"]),
    ("cm_tail_p",       "tc_pfet_unit_2",   "ibias", unit_strips(2, "tail_p")),
    ("sense_p",         "tc_sense",         "yp",    ["tail_p", "balance", "tail_p"]),
    ("sense_pr",        "tc_sense",         "vcmc",  ["tail_p", "control", "tail_p"]),
    ("sense_nr",        "tc_sense",         "vcmc",  ["tail_n", "control", "tail_n"]),
    ("sense_n",         "tc_sense",         "yn",    ["tail_n", "balance", "tail_n"]),
    ("cm_tail_n",       "tc_pfet_unit_2",   "ibias", unit_strips(2, "tail_n")),
]
LVT = ["sense_p", "sense_pr", "sense_nr", "sense_n"]

# yp and yn each between two vss tracks, and both as long
PMOS_GATES  = ["ibias", "vss", "yp", "vss", "yn", "vss", "vcmc"]
PMOS_STRIPS = ["vdd", "ibias", "tail", "tail_auxiliary_p", "tail_auxiliary_n", "top_p", "top_n",
               "nsink", "vcn", "tail_p", "yp", "balance", "yn", "tail_n", "control"]

# Sinks and steering devices of the two folding nodes laid p n n p, so each
# pair shares one centroid. The five sink units of a side are four whole
# units, p n n p twice, and the fifth pair split into fingers of half the
# width, also p n n p, whose half weight keeps the centroid. A split unit's
# fingers have their sources joined and its resistor is two series halves,
# which LVS merges back into the schematic's unit.
SPLIT = ("sink_p_5", "sink_n_5")


def unit(name, gate, drain, kind="tc_nfet_unit_1"):
    return (name, kind, gate, [None, drain])


SINKS = []
for k in (1, 3):
    SINKS += [unit(f"sink_p_{k}", "nsink", "fold_p"), unit(f"sink_n_{k}", "nsink", "fold_n"),
              unit(f"sink_n_{k + 1}", "nsink", "fold_n"), unit(f"sink_p_{k + 1}", "nsink", "fold_p")]
SINKS += [unit("sink_p_5_a", "nsink", "fold_p", "tc_nfet_finger"), unit("sink_n_5_a", "nsink", "fold_n", "tc_nfet_finger"),
          unit("sink_n_5_b", "nsink", "fold_n", "tc_nfet_finger"), unit("sink_p_5_b", "nsink", "fold_p", "tc_nfet_finger")]

NMOS = SINKS + [
    ("steer_p_1",       "tc_nfet_unit_1",    "control", [None, "fold_p"]),
    ("steer_n_1",       "tc_nfet_unit_1",    "control", [None, "fold_n"]),
    ("steer_n_2",       "tc_nfet_unit_1",    "control", [None, "fold_n"]),
    ("steer_p_2",       "tc_nfet_unit_1",    "control", [None, "fold_p"]),
    ("replica_sink",    "tc_nfet_unit_1",    "nsink",   [None, "replica"]),
    ("diode_control_1", "tc_nfet_unit_1",    "control", [None, "mirror"]),
    ("diode_control_2", "tc_nfet_unit_1",    "control", [None, "mirror"]),
    ("diode_balance_1", "tc_nfet_unit_1",    "balance", [None, "balance"]),
    ("diode_balance_2", "tc_nfet_unit_1",    "balance", [None, "balance"]),
    ("replica_cascode", "tc_nfet_unit_2",    "vcn",     ["replica", "nsink", "replica"]),
    ("cascode_np",      "tc_nfet_unit_2",    "vcn",     ["fold_p", "yp", "fold_p"]),
    ("cascode_nn",      "tc_nfet_unit_2",    "vcn",     ["fold_n", "yn", "fold_n"]),
    ("cascode_control", "tc_nfet_unit_4",    "vcn",     ["mirror", "control", "mirror", "control", "mirror"]),
    ("diode_ncascode",  "tc_nfet_diode",     "vcn",     [None, "vcn"]),
]

NMOS_GATES  = ["nsink", "control", "vcn", "balance"]
# yp and yn mirrored about balance in both bands: tail_p and tail_n
# outside them over the PMOS row, vss over the NMOS row
NMOS_STRIPS = ["fold_p", "fold_n", "nsink", "replica", "vcn", "control", "mirror", "vss",
               "yp", "balance", "yn", "vss"]

# ----------------------------------------------------------------------------
# Placement, um
# ----------------------------------------------------------------------------

RIGHT_EDGE    = -3.0      # first device, clear of the centre line
GAP           = 1.5       # between devices of a row
LVT_GAP       = 2.5       # round the lvt group, clear of plain gates
RING_RIGHT    = -1.41     # outer edge at x = -1, both halves' wells 2 um apart
BAND_GAP      = 2.0       # n-well to the p-tap ring
RESISTOR_GAP  = 1.5       # last NMOS track to the resistor contacts
TAP_DROP      = 0.5       # substrate tap centre under the NMOS implant edge

# risers between bands (x of A1); ibias rises over the reference diode
RISERS = {
    "nsink":   -78.0,
    "vcn":     -85.0,
    "balance": -138.0,
    "control": -141.0,
}
AUXILIARY_RISERS = {"fold_n": -117.0, "fold_p": -116.0}
CHAIN_GAP        = 3.0      # auxiliary chain to the dummy beside it


def substrate_taps(cell, row, x0, x1):
    """A p-tap strip on li under the NMOS row from one side of the ring to
    the other, and one up each gap between its devices. The sinks are 29 um
    fingers, whose middle lies more than 15 um from the ring (latch-up
    rule LU.2), so every finger gets a tap beside it."""
    half = tracks.RING_WIDTH / 2
    y = row.bottom_edge - TAP_DROP
    tracks.tap(cell, x0, y - half, x1, y + half, "p")
    edges = sorted((x + device.left, x + device.right) for device, x, *_ in row.placed)
    for (_, right), (left, _) in zip(edges, edges[1:]):
        middle = (right + left) / 2
        tracks.tap(cell, middle - half, y, middle + half, row.top_edge, "p")


def pack(row, parts, entries, right, gap_of):
    """Places entries right to left from x = right; returns name: index."""
    places = {}
    for name, kind, gate, strips in entries:
        device = parts[kind]
        right -= gap_of(name)
        x = right - device.right
        row.place(device, x, gate, strips)
        places[name] = len(row.placed) - 1
        right = x + device.left
    return places


def row_height(parts, entries, gates):
    """Device top over the row centre and the band above it to the ring."""
    top = max(parts[kind].top for _, kind, *_ in entries)
    return top + tracks.CLEARANCE + (len(gates) - 1) * tracks.TRACK_PITCH + tracks.RING_GAP


# ----------------------------------------------------------------------------
# Half
# ----------------------------------------------------------------------------

class Half:
    """The half cell with its rows left undrawn, so that the block can still
    tap its tracks; draw() finishes it."""

    def __init__(self, parts):
        self.parts = parts
        cell = self.cell = gdstk.Cell("tc_half")
        auxiliary, self.auxiliary, _ = input_array.auxiliary_pair(parts)
        cell.add(gdstk.Reference(auxiliary))

        # both rows first, so that both rings can close on the devices
        # n-well top under the main array's well
        pmos_top = input_array.well_bottom(parts) - input_array.WELL_SPACE
        ring_top = pmos_top - tracks.WELL_OVER - tracks.RING_WIDTH
        pmos = self.pmos = tracks.Row(cell, ring_top - row_height(parts, PMOS, PMOS_GATES), PMOS_GATES, PMOS_STRIPS)

        def pmos_gap(name):
            return LVT_GAP if name in (LVT[0], "cm_tail_n") else GAP
        places = pack(pmos, parts, PMOS, RIGHT_EDGE, pmos_gap)
        pmos.settle()

        nmos_top = pmos.lower - tracks.RING_GAP - tracks.RING_WIDTH - tracks.WELL_OVER - BAND_GAP - tracks.RING_WIDTH
        nmos = self.nmos = tracks.Row(cell, nmos_top - row_height(parts, NMOS, NMOS_GATES), NMOS_GATES, NMOS_STRIPS)
        nmos_places = pack(nmos, parts, NMOS, RIGHT_EDGE, lambda name: GAP)
        nmos.settle()
        diode = nmos_places["diode_ncascode"]
        split = {nmos_places[f"{name}_{finger}"] for name in SPLIT for finger in "ab"}
        sources = [index for index, (_, _, _, strips) in enumerate(nmos.placed)
                   if strips[0] is None and index != diode and index not in split]

        # resistors: top contact under its sink's source strip, one dummy
        # beyond each end of the row at the same pitch
        resistor = parts["tc_resistor"]
        resistor_y = nmos.lower - RESISTOR_GAP - resistor.ends[1][2]
        places_x = [nmos.strip(index, 0)[0] - resistor.ends[1][0] for index in sources]
        pitch = places_x[0] - places_x[1]
        self._split_units(nmos_places)
        dummies = [places_x[0] + pitch, places_x[-1] - pitch]

        # vcn resistor under the diode's source, the auxiliary chain upside
        # down between it and the dummy, so that both its contacts face up
        vcn = parts["tc_resistor_vcn"]
        diode_x = nmos.strip(diode, 0)[0] - vcn.ends[1][0]
        chain = parts["tc_resistor_auxiliary"]
        chain_x = dummies[-1] + resistor.left - CHAIN_GAP - chain.right
        chain_y = resistor_y + resistor.top + chain.bottom
        if chain_x + chain.left < diode_x + vcn.right + CHAIN_GAP:
            raise RuntimeError("the auxiliary chain does not fit beside the vcn resistor")
        self.chain_ends = [(chain_x + ex, chain_y - (y0 + y1) / 2) for ex, y0, y1 in chain.ends]

        left = min(min(x + device.left for device, x, *_ in row.placed) for row in (pmos, nmos))
        left = min(left, diode_x + vcn.left) - tracks.RING_GAP

        # PMOS band
        tracks.cover(cell, pmos, pmos.placed, [PSDM])
        tracks.cover(cell, pmos, [pmos.placed[places[name]] for name in LVT], [LVTN])
        self.pmos_ring = tracks.Ring(cell, left, pmos.lower - tracks.RING_GAP,
                                     RING_RIGHT - tracks.RING_WIDTH, ring_top, "n")
        self.pmos_ring.tie(pmos.track("strip", "vdd"))

        # NMOS band
        substrate_taps(cell, nmos, left, RING_RIGHT - tracks.RING_WIDTH)
        for index, x in zip(sources, places_x):
            cell.add(gdstk.Reference(resistor.cell, (x, resistor_y)))
            top = resistor.contact(cell, x, resistor_y, 1)
            strip_x, bottom = nmos.strip(index, 0)
            rect(cell, MET1, strip_x - tracks.STUB_WIDTH / 2, top[1], strip_x + tracks.STUB_WIDTH / 2, bottom + 0.1)
        for x in dummies:
            cell.add(gdstk.Reference(resistor.cell, (x, resistor_y)))
            top = resistor.contact(cell, x, resistor_y, 1)
            rect(cell, MET1, top[0], resistor_y + resistor.ends[0][1] + 0.05, top[2], top[3])

        cell.add(gdstk.Reference(vcn.cell, (diode_x, resistor_y)))
        top = vcn.contact(cell, diode_x, resistor_y, 1)
        strip_x, bottom = nmos.strip(diode, 0)
        rect(cell, MET1, strip_x - tracks.STUB_WIDTH / 2, top[1], strip_x + tracks.STUB_WIDTH / 2, bottom + 0.1)
        cell.add(gdstk.Reference(chain.cell, (chain_x, chain_y), x_reflection=True))
        for x, y in self.chain_ends:
            rect(cell, MET1, x - 0.145, y - 0.9, x + 0.145, y + 0.9)
            metal.rect(cell, metal.MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            tracks.via1(cell, x, y)
            tracks.via2(cell, x, y)

        # far ends of all resistors and both ends of the dummies on one vss bar
        bottom_end = resistor.ends[0]
        bar_y = resistor_y + (bottom_end[1] + bottom_end[2]) / 2
        for x in places_x + dummies:
            resistor.contact(cell, x, resistor_y, 0)
        # the vcn resistor is shorter than a unit, so its far end drops to the bar
        far = vcn.contact(cell, diode_x, resistor_y, 0)
        rect(cell, MET1, far[0], bar_y, far[2], far[3])
        self.nmos_ring = tracks.Ring(cell, left, resistor_y + resistor.bottom - tracks.RING_GAP,
                                     RING_RIGHT - tracks.RING_WIDTH, nmos_top, "p")
        rect(cell, MET1, left, bar_y - 0.25, RING_RIGHT - tracks.RING_WIDTH, bar_y + 0.25)
        for track in nmos.every("strip", "vss"):
            self.nmos_ring.tie(track)

        self._risers(places)

    # ------------------------------------------------------------------------
    # split sink units
    # ------------------------------------------------------------------------
    # Under the split fingers: the outer unit's source join and resistor
    # middle, then the inner unit's, on met2 levels below the NMOS tracks.
    # Each half resistor lies upside down with both contacts up and its right
    # contact under its finger's source strip.

    def _split_units(self, places):
        nmos, resistor = self.nmos, self.parts["tc_resistor_half"]
        names = ("join_outer", "join_inner", "middle_outer", "middle_inner")
        levels = {name: metal.snap(nmos.lower - (k + 1) * tracks.TRACK_PITCH) for k, name in enumerate(names)}
        contact_top = levels["middle_inner"] - RESISTOR_GAP
        resistor_y = contact_top + resistor.ends[0][1]
        for depth, name in enumerate(SPLIT):
            a, b = places[f"{name}_a"], places[f"{name}_b"]
            self._unit(nmos.strip(a, 0), nmos.strip(b, 0), resistor_y,
                       levels["join_outer" if depth == 0 else "join_inner"],
                       levels["middle_outer" if depth == 0 else "middle_inner"])

    def _rise(self, x, resistor_x, resistor_y, index, y):
        """A contact of an upside-down half resistor up to level y on met1,
        with a via1 there."""
        box = self.parts["tc_resistor_half"].contact(self.cell, resistor_x, resistor_y, index, flipped=True)
        rect(self.cell, MET1, x - tracks.STUB_WIDTH / 2, box[3] - 0.1, x + tracks.STUB_WIDTH / 2, y)
        tracks.via1(self.cell, x, y)

    def _unit(self, strip_a, strip_b, resistor_y, join_y, middle_y):
        """Both fingers' sources joined at join_y; a's half resistor from the
        source to the middle node, which runs at middle_y, and b's from there
        up to the NMOS vss track."""
        cell, resistor = self.cell, self.parts["tc_resistor_half"]
        (source_a, bottom_a), (source_b, bottom_b) = strip_a, strip_b
        xa, xb = source_a - resistor.ends[1][0], source_b - resistor.ends[1][0]
        far_a, far_b = xa + resistor.ends[0][0], xb + resistor.ends[0][0]
        for x in (xa, xb):
            cell.add(gdstk.Reference(resistor.cell, (x, resistor_y), x_reflection=True))

        # sources: a's down to its resistor, b's down to the join
        box = resistor.contact(cell, xa, resistor_y, 1, flipped=True)
        rect(cell, MET1, source_a - tracks.STUB_WIDTH / 2, box[3] - 0.1, source_a + tracks.STUB_WIDTH / 2, bottom_a + 0.1)
        rect(cell, MET1, source_b - tracks.STUB_WIDTH / 2, join_y, source_b + tracks.STUB_WIDTH / 2, bottom_b + 0.1)
        for x in (source_a, source_b):
            tracks.via1(cell, x, join_y)
        tracks.Track("join", join_y).draw_between(cell, source_a, source_b)

        # middle node, and the far end of b's half on vss
        self._rise(far_a, xa, resistor_y, 0, middle_y)
        self._rise(source_b, xb, resistor_y, 1, middle_y)
        tracks.Track("middle", middle_y).draw_between(cell, far_a, source_b)
        vss = self.nmos.every("strip", "vss")[-1]
        self._rise(far_b, xb, resistor_y, 0, vss.y)
        vss.tap(far_b)

    def _risers(self, places):
        cell, pmos, nmos, auxiliary = self.cell, self.pmos, self.nmos, self.auxiliary

        # yp and yn gate tracks equally long, their shields longer still
        outputs = [x for net in ("yp", "yn") for x in pmos.gate_taps(net) + [-abs(floorplan.CROSSING[net + "1"])]]
        for net in ("yp", "yn"):
            pmos.track("gate", net).tap(min(outputs))
            pmos.track("gate", net).tap(max(outputs))
        for track in pmos.every("gate", "vss"):
            track.tap(max(outputs) + tracks.TRACK_PITCH)
        pmos.gate_reach = {"yp": pmos.track("gate", "yn").y}

        # yp and yn strip tracks equally long in both bands
        for row in (pmos, nmos):
            ends = [x for net in ("yp", "yn") for x in row.strip_taps(net) + [-abs(floorplan.CROSSING[net + "1"])]]
            for net in ("yp", "yn"):
                row.track("strip", net).tap(min(ends))
                row.track("strip", net).tap(max(ends))

        # pins and supplies
        x, y = input_array.pin(cell, "vss", floorplan.RAILS["vss"][0])
        tracks.riser(cell, x, pmos.every("gate", "vss") + [nmos.track("strip", "vss")], reach=y)
        x, y = input_array.pin(cell, "vdd", floorplan.RAILS["vdd"][0])
        tracks.riser(cell, x, [auxiliary.track("strip", "vdd"), pmos.track("strip", "vdd")], reach=y)
        for net in ("yp", "yn"):
            x, y = input_array.pin(cell, net + "1")
            tracks.riser(cell, x, [pmos.track("gate", net), pmos.track("strip", net),
                                   nmos.track("strip", net)], reach=y)

        # auxiliary pair down to its tails and the ends of its chain, the
        # n side on the left as in the pair
        pair = ("tail_auxiliary_n", "tail_auxiliary_p")
        for net, (x, y) in zip(pair, self.chain_ends):
            tracks.riser(cell, x, [auxiliary.track("strip", net), pmos.track("strip", net)], reach=y)

        # both tails' tracks equally long in each row
        for row in (auxiliary, pmos):
            xs = [x + device.strips[k][0] for device, x, _, strips in row.placed
                  for k, net in enumerate(strips) if net in pair]
            xs += [x for net in pair for x in row.track("strip", net).taps]
            for net in pair:
                row.track("strip", net).tap(min(xs))
                row.track("strip", net).tap(max(xs))
        for net in ("fold_n", "fold_p"):
            tracks.riser(cell, AUXILIARY_RISERS[net], [auxiliary.track("strip", net), nmos.track("strip", net)])

        # bias nets between the bands
        device, x_reference, _, _ = pmos.placed[places["reference"]]
        tracks.riser(cell, x_reference + device.strips[3][0] + 1.0,
                     [pmos.track("gate", "ibias"), pmos.track("strip", "ibias")])
        for net in ("nsink", "vcn", "balance", "control"):
            tracks.riser(cell, RISERS[net], [pmos.track("strip", net), nmos.track("gate", net),
                                            nmos.track("strip", net)])

        # nets shared with A2 meet their mirror image at x = 0
        pmos.track("gate", "vcmc").tap(0.0)
        nmos.track("strip", "vss").tap(0.0)

    def draw(self):
        self.auxiliary.draw()
        self.pmos.draw()
        self.nmos.draw()
        return self.cell

    def labels(self):
        """Ports of A1's half in its own coordinates, after draw()."""
        ibias = self.pmos.track("gate", "ibias")
        vcmc = self.pmos.track("gate", "vcmc")
        return [("ibias1", MET2, min(ibias.taps), ibias.y), ("vcmc", MET2, -0.1, vcmc.y)]

    def probes(self):
        """Probed inner nets of A1's half, named as the schematic's."""
        control = self.nmos.track("gate", "control")
        found = [("xa1/xcm/control", MET2, min(control.taps), control.y)]

        # the loops bench finds the steering sinks by their folding nodes
        for net in ("fold_p", "fold_n"):
            track = self.nmos.track("strip", net)
            found.append((f"xa1/{net}", MET2, min(track.taps), track.y))
        return found


# ----------------------------------------------------------------------------
# Check layout: one half alone
# ----------------------------------------------------------------------------

def build():
    half = Half(device_cells())
    pmos, nmos = half.pmos, half.nmos
    cell = half.draw()
    labels = half.labels()
    # the input array's nets, cut here, are ports of the check
    for side, row, net, text in (("strip", pmos, "tail", "tail1"), ("strip", nmos, "fold_p", "fold_p1"),
                                 ("strip", nmos, "fold_n", "fold_n1")):
        track = row.track(side, net)
        labels.append((text, MET2, max(track.taps), track.y))
    for net in ("vdd", "vss"):
        x, y = (floorplan.RAILS[net][0], -0.5)
        labels.append((net, MET2, x, y))
    for net in ("hp1", "hn1", "yp1", "yn1"):
        labels.append((net, MET2, floorplan.CROSSING[net], -0.5))
    return cell, labels


if __name__ == "__main__":
    print(devices.write_check(*build(), "half"))
