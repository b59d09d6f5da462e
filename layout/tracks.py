# ============================================================================
# tracks.py  device rows, net tracks and tap rings of the transconductors
# ============================================================================
# A row holds kit devices side by side with their fingers vertical. Each
# gate contact runs up on met1 to a horizontal met2 track of its net above
# the row, and each source or drain strip runs down on met1 to a track of
# its net below. Nets pass between rows on vertical met3 runs with a via2
# onto each track they join. Every wire is one straight run.

import gdstk

import metal
from metal import LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, PSDM, TAP, rect

LVTN = (125, 44)     # low-threshold implant, not in the shared layer list

# ----------------------------------------------------------------------------
# Dimensions, um
# ----------------------------------------------------------------------------

TRACK_WIDTH   = 0.40
TRACK_PITCH   = 1.00
TRACK_OVERRUN = 0.25     # past the last via of a track
CLEARANCE     = 1.00     # row edge to its first track
STUB_WIDTH    = 0.23     # as the generator's strips
RISER_WIDTH   = 0.40     # met3 runs between tracks

RING_WIDTH    = 0.41     # tap with 0.12 round each licon
RING_GAP      = 1.00     # last track to the ring
CONTACT_PITCH = 0.80     # licon and mcon along a ring
IMPLANT_OVER  = 0.125    # select implant round a tap
WELL_OVER     = 0.18     # n-well round an n-tap


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Device:
    """A generated device with the places of its gate bars and strips."""

    def __init__(self, cell):
        self.cell = cell
        boxes = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == MET1]
        strips = [box for box in boxes if box[1][1] - box[0][1] > box[1][0] - box[0][0]]
        bars = [box for box in boxes if box not in strips]
        areas = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == metal.DIFF]
        self.diffusion = (min(a[0] for a, _ in areas), min(a[1] for a, _ in areas),
                          max(b[0] for _, b in areas), max(b[1] for _, b in areas)) if areas else None
        self.strips = sorted(((a[0] + b[0]) / 2, a[1], b[1]) for a, b in strips)
        self.gates = sorted(((a[0] + b[0]) / 2, a[1], b[1]) for a, b in bars)
        (self.left, self.bottom), (self.right, self.top) = cell.bounding_box()

    @property
    def width(self):
        return self.right - self.left


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

class Track:
    """One horizontal met2 run of a net, as long as its taps need."""

    def __init__(self, net, y):
        self.net = net
        self.y = y
        self.taps = []

    def tap(self, x):
        self.taps.append(x)

    def draw_between(self, cell, x0, x1):
        """A local run of the track's net from one x to another."""
        self.taps = [x0, x1]
        return self.draw(cell)

    def draw(self, cell):
        if not self.taps:
            raise ValueError(f"track {self.net} at y {self.y} has no tap")
        left = min(self.taps) - TRACK_OVERRUN
        right = max(self.taps) + TRACK_OVERRUN
        return rect(cell, MET2, left, self.y - TRACK_WIDTH / 2, right, self.y + TRACK_WIDTH / 2)


def via1(cell, x, y):
    metal.via(cell, MET1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    metal.via(cell, MET2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def riser(cell, x, tracks, reach=None, landings=()):
    """A met3 run at x through the given tracks, with a via2 onto each.

    reach extends the run to one more y (a pin), where the caller puts its
    via; landings are more y where a via2 goes onto a track that the caller
    taps itself (the mirror image of a tapped track).
    """
    places = [track.y for track in tracks] + list(landings) + ([reach] if reach is not None else [])
    for track in tracks:
        track.tap(x)
        via2(cell, x, track.y)
    for y in landings:
        via2(cell, x, y)
    half = 0.185
    rect(cell, MET3, x - RISER_WIDTH / 2, min(places) - half, x + RISER_WIDTH / 2, max(places) + half)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

class Row:
    """Devices on one centre line, gate tracks above and strip tracks below.

    gates and strips list the nets of the tracks, nearest the row first. A
    net may have several tracks (shields); track() gives the nearest and
    every() all of them. gate_reach and strip_reach map a net to a y that
    its stubs run to past its own track, so that the stubs of several nets
    are equally long and cross the same tracks.
    """

    def __init__(self, cell, y, gates, strips):
        self.cell = cell
        self.y = y
        self.gate_nets = list(gates)
        self.strip_nets = list(strips)
        self.placed = []
        self.tracks = None
        self.gate_reach = {}
        self.strip_reach = {}

    def place(self, device, x, gate, strips):
        """Places a device at (x, row y); strips names each strip's net, left to
        right, or None for a strip that the caller wires itself."""
        if len(strips) != len(device.strips):
            raise ValueError(f"{device.cell.name} has {len(device.strips)} strips, not {len(strips)}")
        self.cell.add(gdstk.Reference(device.cell, (x, self.y)))
        self.placed.append((device, x, gate, list(strips)))

    def settle(self):
        """Fixes the track heights from the devices placed."""
        top = max(self.y + device.top for device, *_ in self.placed)
        bottom = min(self.y + device.bottom for device, *_ in self.placed)
        self.top_edge = top
        self.bottom_edge = bottom
        self.tracks = {}
        self.all_tracks = []
        for side, nets, sign, edge in (("gate", self.gate_nets, 1, top), ("strip", self.strip_nets, -1, bottom)):
            for k, net in enumerate(nets):
                track = Track(net, metal.snap(edge + sign * (CLEARANCE + k * TRACK_PITCH)))
                self.tracks.setdefault((side, net), track)
                self.all_tracks.append((side, track))
        self.upper = top + CLEARANCE + (len(self.gate_nets) - 1) * TRACK_PITCH
        self.lower = bottom - CLEARANCE - (len(self.strip_nets) - 1) * TRACK_PITCH
        return self

    def track(self, side, net):
        return self.tracks[(side, net)]

    def gate_taps(self, net):
        """x of every gate stub that draw() will land on a net's track."""
        return [x + gx for device, x, gate, _ in self.placed if gate == net for gx, _, _ in device.gates]

    def strip_taps(self, net):
        """x of every strip stub that draw() will land on a net's track."""
        return [x + sx for device, x, _, strips in self.placed
                for (sx, _, _), strip in zip(device.strips, strips) if strip == net]

    def every(self, side, net):
        return [track for track_side, track in self.all_tracks if track_side == side and track.net == net]

    def neighbours(self, side, net):
        """Nets of the tracks on either side of a net's nearest track."""
        nets = self.gate_nets if side == "gate" else self.strip_nets
        k = nets.index(net)
        return (nets[k - 1] if k > 0 else None, nets[k + 1] if k + 1 < len(nets) else None)

    def strip(self, index_of_device, index_of_strip):
        """Absolute (x, bottom) of one strip, for wires the caller draws."""
        device, x, _, _ = self.placed[index_of_device]
        sx, y0, _ = device.strips[index_of_strip]
        return x + sx, self.y + y0

    def draw(self):
        cell = self.cell
        for device, x, gate, strips in self.placed:
            if gate is not None:
                track = self.tracks[("gate", gate)]
                reach = max(track.y, self.gate_reach.get(gate, track.y))
                for gx, _, top in device.gates:
                    stub_x = x + gx
                    rect(cell, MET1, stub_x - STUB_WIDTH / 2, self.y + top - 0.1,
                         stub_x + STUB_WIDTH / 2, reach)
                    via1(cell, stub_x, track.y)
                    track.tap(stub_x)
            for (sx, bottom, _), net in zip(device.strips, strips):
                if net is None:
                    continue
                track = self.tracks[("strip", net)]
                stub_x = x + sx
                reach = min(track.y, self.strip_reach.get(net, track.y))
                rect(cell, MET1, stub_x - STUB_WIDTH / 2, reach, stub_x + STUB_WIDTH / 2, self.y + bottom + 0.1)
                via1(cell, stub_x, track.y)
                track.tap(stub_x)
        for _, track in self.all_tracks:
            if track.taps:
                track.draw(cell)


def cover(cell, row, placed, layers):
    """One box of each implant over a run of devices, so that no gap between
    two devices' implants is narrower than the spacing rule."""
    for layer in layers:
        boxes = []
        for device, x, *_ in placed:
            for polygon in device.cell.polygons:
                if (polygon.layer, polygon.datatype) == layer:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    boxes.append((x + x0, row.y + y0, x + x1, row.y + y1))
        rect(cell, layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), max(b[3] for b in boxes))


# ----------------------------------------------------------------------------
# Tap strips
# ----------------------------------------------------------------------------

def tap(cell, x0, y0, x1, y1, kind):
    """Tap strip with its implant and li over the whole length, so that it
    meets a ring's li at the ends, and a licon every CONTACT_PITCH along it;
    kind "p" on the substrate, "n" in a well."""
    rect(cell, TAP, x0, y0, x1, y1)
    implant = PSDM if kind == "p" else NSDM
    rect(cell, implant, x0 - IMPLANT_OVER, y0 - IMPLANT_OVER, x1 + IMPLANT_OVER, y1 + IMPLANT_OVER)
    inset = (RING_WIDTH - 0.33) / 2
    if x1 - x0 > y1 - y0:
        rect(cell, LI, x0, y0 + inset, x1, y1 - inset)
    else:
        rect(cell, LI, x0 + inset, y0, x1 - inset, y1)
    for cx, cy in contact_places(x0, y0, x1, y1):
        rect(cell, LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


def contact_places(x0, y0, x1, y1):
    """Centres of the contacts along a tap strip or a ring side, one every
    CONTACT_PITCH, the row centred on its length."""
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.6) / CONTACT_PITCH))
    start = (length - (count - 1) * CONTACT_PITCH) / 2
    for k in range(count):
        along = start + k * CONTACT_PITCH
        yield (metal.snap(x0 + along if horizontal else (x0 + x1) / 2),
               metal.snap((y0 + y1) / 2 if horizontal else y0 + along))


# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------
# A ring is tap, li and met1 all round, so that signal tracks leave it on
# met2 and risers on met3. A supply track is tied to it by a via1 where it
# crosses a side.

class Ring:
    def __init__(self, cell, x0, y0, x1, y1, kind):
        """Ring of n-tap (kind "n", in its own n-well) or p-tap (kind "p")
        whose inner edge is the box given."""
        self.cell = cell
        self.inner = (x0, y0, x1, y1)
        w = RING_WIDTH
        self.outer = (x0 - w, y0 - w, x1 + w, y1 + w)
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        implant = NSDM if kind == "n" else PSDM
        for box in sides:
            rect(cell, TAP, *box)
            rect(cell, LI, *box)
            rect(cell, MET1, *box)
            grown = (box[0] - IMPLANT_OVER, box[1] - IMPLANT_OVER, box[2] + IMPLANT_OVER, box[3] + IMPLANT_OVER)
            rect(cell, implant, *grown)
        if kind == "n":
            ox0, oy0, ox1, oy1 = self.outer
            rect(cell, NWELL, ox0 - WELL_OVER, oy0 - WELL_OVER, ox1 + WELL_OVER, oy1 + WELL_OVER)
        self._contacts(sides)

    def _contacts(self, sides):
        cell = self.cell
        for side in sides:
            for cx, cy in contact_places(*side):
                rect(cell, LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                rect(cell, MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    def tie(self, track):
        """Extends a supply track across both sides of the ring, with a via1 on each."""
        x0, _, x1, _ = self.inner
        for x in (x0 - RING_WIDTH / 2, x1 + RING_WIDTH / 2):
            via1(self.cell, x, track.y)
            track.tap(x)
