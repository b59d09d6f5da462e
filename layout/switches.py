# ============================================================================
# switches.py  transmission gates and local drivers of both halves
# ============================================================================
# One row of devices per half. Every nfet stands on one diffusion line with
# its gate contact below, every pfet hangs from one line with its gate
# contact above, and the three kinds of wire keep to their own layers:
#
#     y     band             layer   nets
#     7     output shield    met4    vss
#     9     output tracks    met4    cp, cn
#     12    output shield    met4    vss, over the on_true line
#     12    n-gate channel   met2    switch phases, met1 stubs from the gates
#     19    nfets                    source and drain bars on met1
#     28    driver vss       met2    sources of the drivers only
#     29    vss rail         met1    p-tap strip
#     31    signal band      met4    gates, summing nodes, y, hold nodes
#     38    vdd rail         met1    n-tap strip, n-well above
#     39    driver vdd       met2    sources of the drivers only
#     40    pfets
#     50    p-gate channel   met2    switch phases
#
# Each switch terminal and each driver output is one met3 riser from the
# nfet to the pfet, so no phase line runs in the signal band and no control
# wire crosses or runs beside a hold or summing node. Half 2 is the mirror
# image of half 1 about x = 0.

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import floorplan
import metal
from metal import DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP

# ----------------------------------------------------------------------------
# Rows and tracks (y, um)
# ----------------------------------------------------------------------------

OUTPUT_TRACKS = {"cp": 8.6, "cn": 11.0}     # at the switches, swapped halfway
N_CHANNEL     = [12.5, 13.4, 14.3, 15.2, 16.1, 17.0]
N_EDGE        = 18.6                 # diffusion bottom of every nfet
DRIVER_VSS    = 28.0                 # drivers' own vss, joined to the rail at the pin only
VSS_RAIL      = 29.0
SIGNAL        = [30.6, 31.8, 33.0, 34.2, 35.4, 36.6]
VDD_RAIL      = 38.2
DRIVER_VDD    = 39.0                 # drivers' own vdd, joined to the rail at the pin only
P_EDGE        = 48.8                 # diffusion top of every pfet
P_CHANNEL     = [50.0, 50.9, 51.8, 52.7, 53.6, 54.5]
WELL          = (37.4, 49.4)
TOP           = 55.0                 # hold risers end here, under the array

CHANNEL_WIDTH = 0.4
SIGNAL_WIDTH  = 0.8
OUTPUT_WIDTH  = 0.8
RAIL_WIDTH    = 0.8
RISER_WIDTH   = 0.4
STUB_WIDTH    = 0.32
VSS_END       = -216.0               # rails, half 1
VDD_END       = -204.5

# ----------------------------------------------------------------------------
# Placement of half 1 (x, um)
# ----------------------------------------------------------------------------
# Gate pitch 1.1 inside a switch leaves 0.37 um between diffusions. Each
# switch names its left and right terminal; the dummy on each side shares
# that terminal.

GATE_PITCH   = 1.1
DRIVER_PITCH = 2.0

# source and drain met1 strips and implant of a generated fet of l = 0.15,
# from its centre
STRIP_INNER  = 0.105
STRIP_OUTER  = 0.335
VIA_STRIP    = 0.425     # drain strip widened to take a via
IMPLANT_HALF = 0.49

# channel level of each phase net, the same in both channels
LEVELS = {"on_true": 0, "on_bar": 1, "sh_true": 2, "sh_bar": 3, "on": 4, "sh": 4, "on_mid": 5, "sh_mid": 5,
          "az_true": 0, "az_bar": 1, "az": 4, "az_mid": 5}

# Signal-band level of each net. Near the input switches the levels are
# mirrored about the band's centre: gp and sum_p on the two lowest levels,
# gn and sum_n on the two highest, sum_cm on both middle ones. Far out, the
# y and hold nodes reuse the levels.
SIGNAL_LEVELS = {"gp": 0, "sum_p": 1, "sum_cm": 2, "sum_n": 4, "gn": 5,
                 "yp": 0, "yn": 5, "hn": 2, "hp": 3}
SUM_CM_LEVELS = (2, 3)

# vss tracks under hn and over hp, so each hold node has the same neighbours
# and neither runs beside the y tracks. yp and yn lie mirrored outside them.
HOLD_SHIELDS  = (1, 4)
SHIELD_OVERRUN = 3.0      # past the hold tracks' ends
RISER_CLEAR    = 2.0      # shield feed to any other riser

# switch: centre, left net, right net, phase, main width
#
# The four input switches of a half stand mirrored about INPUT_AXIS, the p
# side on the left and the n side on the right, so gp and gn see the same
# devices, risers and tracks with sum_p and sum_n exchanged. Each gate
# joins its two switches on a short track and drops to its crossing pin
# from the middle between them.
INPUT_AXIS = -20.0

SWITCHES = {
    "in_p":  (-26.6,  "sum_p",  "gp",     "on", 9.04),
    "sh_p":  (-22.2,  "gp",     "sum_cm", "sh", 4.52),
    "sh_n":  (-17.8,  "sum_cm", "gn",     "sh", 4.52),
    "in_n":  (-13.4,  "gn",     "sum_n",  "on", 9.04),
    "out_n": (-104.6, "cn",     "yn",     "on", 0.84),
    "out_p": (-109.4, "yp",     "cp",     "on", 0.84),
    "fb_p":  (-137.6, "hp",     "yn",     "az", 0.84),
    "fb_n":  (-142.4, "yp",     "hn",     "az", 0.84),
}
TWINS      = {"in_p": "in_n", "sh_p": "sh_n"}                 # p-side switch and its mirror image
TWIN_NETS  = {"sum_p": "sum_n", "gp": "gn", "sum_cm": "sum_cm"}
GATE_PINS  = {"gp": -24.4, "gn": -15.6}                       # between each gate's two switches
GROUP_EDGE = 7.7                                              # axis to the outer dummies
COMPLEMENT = {"true": "bar", "bar": "true"}


def dummy_widths(name, kind):
    """Half-size dummies on both sides, n and p alike."""
    main = SWITCHES[name][4]
    return (main / 2, main / 2)


# driver: first inverter column, (nfet, pfet) widths of its three inverters
#
# The az driver stands beyond the yn pin, farther than the extraction's
# 8 um coupling halo from every y riser, and under no y track. Beside S_fb
# it coupled into yp more than yn, and the az edge, which comes before S_fb
# opens, left that charge on the hold node. Its true and bar tracks cross
# the yp and yn pin risers alike. The sh and on drivers keep their risers
# beyond the halo of the input switches' gate and sum_p risers. At -40 the
# sh_bar riser stood 7.6 um from the sum_p riser and gave sum_p 0.29 fF
# that sum_n did not get (design note 2.8).
DRIVERS = {
    "sh": (-43.0,  [(0.55, 1.1), (2.2, 4.4), (1.76, 3.52)]),
    "on": (-50.0,  [(1.19, 2.38), (4.74, 9.48), (3.79, 7.58)]),
    "az": (-186.0, [(0.42, 0.84), (0.66, 1.32), (0.53, 1.06)]),
}

def device_name(kind, width):
    return f"sw_{kind}fet_{width:.2f}".replace(".", "p")


def device_specs():
    """Every distinct device of the network, for the generator."""
    widths = {"n": set(), "p": set()}
    for name, (_, _, _, _, main) in SWITCHES.items():
        for kind in "np":
            widths[kind] |= {main, *dummy_widths(name, kind)}
    for _, stages in DRIVERS.values():
        for n_width, p_width in stages:
            widths["n"].add(n_width)
            widths["p"].add(p_width)
    specs = {}
    for kind, model in (("n", "sky130_fd_pr__nfet_01v8"), ("p", "sky130_fd_pr__pfet_01v8")):
        # gate contact only on the channel side, so the other end is free
        # for the source strip to reach its rail
        ends = {"topc": 0, "botc": 1} if kind == "n" else {"topc": 1, "botc": 0}
        for width in sorted(widths[kind]):
            specs[device_name(kind, width)] = (model, {"w": round(width, 3), "l": 0.15, "nf": 1, "guard": 0, **ends})
    return specs


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def device_frame(cell):
    """Diffusion box and gate-contact pad of a generated single-finger fet."""
    diffusion = [_box(p) for p in cell.polygons if (p.layer, p.datatype) == DIFF]
    if len(diffusion) != 1:
        raise RuntimeError(f"{cell.name} has {len(diffusion)} diffusions")
    diffusion = diffusion[0]
    pads = [_box(p) for p in cell.polygons if (p.layer, p.datatype) == MET1
            and (_box(p)[3] < diffusion[1] or _box(p)[1] > diffusion[3])]
    if len(pads) != 1:
        raise RuntimeError(f"{cell.name} has {len(pads)} gate pads")
    return diffusion, pads[0]


# ----------------------------------------------------------------------------
# Drawing one half
# ----------------------------------------------------------------------------

class Half:
    """Draws half 1 as is, or half 2 mirrored about x = 0."""

    def __init__(self, cell, parts, half):
        self.cell = cell
        self.parts = parts
        self.sign = 1 if half == 1 else -1
        self.channel = {}      # (side, level) -> {net: [x]}
        self.signal = {}       # level -> {net: [x]}
        self.risers = {}       # (x, net) -> [y]
        self.outputs = {}      # net -> [x] on the output tracks
        self.phases = {}       # (switch, kind) -> gate nets, left dummy, main, right dummy
        self.driver_rails = {}  # supply -> [x] of driver sources
        self.cuts = set()

    # geometry in half-1 coordinates
    def rect(self, layer, x0, y0, x1, y1):
        metal.rect(self.cell, layer, self.sign * x0, y0, self.sign * x1, y1)

    def via(self, lower, x, y):
        """One cut between a metal and the next, once per place."""
        if (lower, x, y) in self.cuts:
            return
        self.cuts.add((lower, x, y))
        half = metal.CUTS[lower][1] / 2
        metal.via(self.cell, lower, self.sign * (x - half), y - half, self.sign * (x + half), y + half)

    def place(self, name, x, y):
        reflect = {} if self.sign == 1 else {"rotation": math.pi, "x_reflection": True}
        self.cell.add(gdstk.Reference(self.parts[name], (self.sign * x, y), **reflect))

    # ------------------------------------------------------------------------
    # devices
    # ------------------------------------------------------------------------

    def fet(self, kind, width, x):
        """Places one fet on its diffusion line; returns its diffusion and pad."""
        name = device_name(kind, width)
        diffusion, pad = device_frame(self.parts[name])
        y = N_EDGE - diffusion[1] if kind == "n" else P_EDGE - diffusion[3]
        self.place(name, x, y)
        return (diffusion[0] + x, diffusion[1] + y, diffusion[2] + x, diffusion[3] + y), \
               (pad[0] + x, pad[1] + y, pad[2] + x, pad[3] + y)

    def gate(self, kind, pad, net):
        """A met1 stub from a gate pad into the channel, with a via on its track."""
        x = (pad[0] + pad[2]) / 2
        level = LEVELS[net]
        y = (N_CHANNEL if kind == "n" else P_CHANNEL)[level]
        middle = (pad[1] + pad[3]) / 2
        self.rect(MET1, x - STUB_WIDTH / 2, y - STUB_WIDTH / 2, x + STUB_WIDTH / 2, middle)
        self.via(MET1, x, y)
        self.channel.setdefault((kind, level), {}).setdefault(net, []).append(x)

    def riser_to_channels(self, x, net, reach):
        """A met3 riser over the y values in reach, landing on the phase
        tracks of net in both channels."""
        level = LEVELS[net]
        for side, rows in (("n", N_CHANNEL), ("p", P_CHANNEL)):
            self.via(MET2, x, rows[level])
            self.channel.setdefault((side, level), {}).setdefault(net, []).append(x)
            reach.append(rows[level])
        self.risers.setdefault((x, net), []).extend(reach)

    def riser_to_signal(self, x, net, reach):
        """A met3 riser landing on the signal-band track of net (both
        tracks of sum_cm)."""
        levels = SUM_CM_LEVELS if net == "sum_cm" else (SIGNAL_LEVELS[net],)
        for level in levels:
            y = SIGNAL[level]
            self.via(MET3, x, y)
            self.signal.setdefault(level, {}).setdefault(net, []).append(x)
            reach = reach + [y]
        self.risers.setdefault((x, net), []).extend(reach)

    # ------------------------------------------------------------------------
    # transmission gate
    # ------------------------------------------------------------------------

    def switch(self, name):
        """Main nfet and pfet with a dummy of each on both sides."""
        centre, left, right, phase, main = SWITCHES[name]
        true, bar = f"{phase}_true", f"{phase}_bar"
        columns = [centre - GATE_PITCH, centre, centre + GATE_PITCH]
        ends = {}
        for kind, edge in (("n", N_EDGE), ("p", P_EDGE)):
            on, off = (true, bar) if kind == "n" else (bar, true)
            dummies = dummy_widths(name, kind)
            frames = [self.fet(kind, dummies[0], columns[0]), self.fet(kind, main, columns[1]),
                      self.fet(kind, dummies[1], columns[2])]
            for (_, pad), net in zip(frames, (off, on, off)):
                self.gate(kind, pad, net)
            self.phases[(name, kind)] = (off, on, off)

            # One implant over the three fets: the short dummies beside the
            # main fet would leave notches under the implant spacing.
            implant = NSDM if kind == "n" else PSDM
            self.rect(implant, columns[0] - IMPLANT_HALF, frames[1][0][1] - 0.125,
                      columns[2] + IMPLANT_HALF, frames[1][0][3] + 0.125)

            # bars over each dummy and the main strip beside it
            for x, dummy, inner, outer in ((columns[0], dummies[0], centre - STRIP_INNER, columns[0] - STRIP_OUTER),
                                           (columns[2], dummies[1], centre + STRIP_INNER, columns[2] + STRIP_OUTER)):
                low, high = (edge, edge + dummy) if kind == "n" else (edge - dummy, edge)
                self.rect(MET1, outer, low, inner, high)
                self.via(MET1, x, (low + high) / 2)
                self.via(MET2, x, (low + high) / 2)
                ends.setdefault(x, []).append((low + high) / 2)

        for x, net in ((columns[0], left), (columns[2], right)):
            if net in OUTPUT_TRACKS:
                y = OUTPUT_TRACKS[net]
                self.via(MET3, x, y)
                self.risers.setdefault((x, net), []).extend([y] + ends[x])
                self.outputs.setdefault(net, []).append(x)
            else:
                self.riser_to_signal(x, net, ends[x])

    # ------------------------------------------------------------------------
    # driver
    # ------------------------------------------------------------------------

    def driver(self, phase, first, stages):
        """Three inverters: phase to phase_mid to phase_true to phase_bar."""
        nets = [phase, f"{phase}_mid", f"{phase}_true", f"{phase}_bar"]

        # input riser joins the input tracks of both channels
        self.riser_to_channels(first - 1.0, phase, [])

        for index, (n_width, p_width) in enumerate(stages):
            x = first + index * DRIVER_PITCH
            drain = x + (STRIP_INNER + VIA_STRIP) / 2
            ends = []
            for kind, width in (("n", n_width), ("p", p_width)):
                diffusion, pad = self.fet(kind, width, x)
                self.gate(kind, pad, nets[index])

                # source strip to the drivers' own rail
                source = x - (STRIP_OUTER + STRIP_INNER) / 2
                if kind == "n":
                    self.rect(MET1, x - STRIP_OUTER, diffusion[3] - 0.2, x - STRIP_INNER, DRIVER_VSS)
                    self.via(MET1, source, DRIVER_VSS)
                    self.driver_rails.setdefault("vss", []).append(source)
                else:
                    self.rect(MET1, x - STRIP_OUTER, DRIVER_VDD, x - STRIP_INNER, diffusion[1] + 0.2)
                    self.via(MET1, source, DRIVER_VDD)
                    self.driver_rails.setdefault("vdd", []).append(source)

                # drain strip widened for its via
                self.rect(MET1, x + STRIP_INNER, diffusion[1], x + VIA_STRIP, diffusion[3])
                middle = (diffusion[1] + diffusion[3]) / 2
                self.via(MET1, drain, middle)
                self.via(MET2, drain, middle)
                ends.append(middle)
            self.riser_to_channels(drain, nets[index + 1], ends)

    # ------------------------------------------------------------------------
    # tracks and risers
    # ------------------------------------------------------------------------

    def tracks(self):
        for (side, level), nets in self.channel.items():
            y = (N_CHANNEL if side == "n" else P_CHANNEL)[level]
            spans = sorted((min(xs) - 0.2, max(xs) + 0.2, net) for net, xs in nets.items())
            for (a0, a1, first), (b0, b1, second) in zip(spans, spans[1:]):
                if b0 < a1 + 0.5:
                    raise RuntimeError(f"{first} and {second} overlap on {side} channel level {level}")
            for x0, x1, _ in spans:
                self.rect(MET2, x0, y - CHANNEL_WIDTH / 2, x1, y + CHANNEL_WIDTH / 2)

        for level, nets in self.signal.items():
            y = SIGNAL[level]
            spans = sorted((min(xs) - 0.3, max(xs) + 0.3, net) for net, xs in nets.items())
            for (a0, a1, first), (b0, b1, second) in zip(spans, spans[1:]):
                if b0 < a1 + 0.5:
                    raise RuntimeError(f"{first} and {second} overlap on signal level {level}")
            for x0, x1, _ in spans:
                self.rect(MET4, x0, y - SIGNAL_WIDTH / 2, x1, y + SIGNAL_WIDTH / 2)

        runs = sorted((x, min(ys) - 0.2, max(ys) + 0.2, net) for (x, net), ys in self.risers.items())
        for k, (x, y0, y1, net) in enumerate(runs):
            for other_x, other_y0, other_y1, other in runs[k + 1:]:
                if other_x - x >= RISER_WIDTH + 0.3:
                    break
                if other != net and other_y0 < y1 + 0.3 and y0 < other_y1 + 0.3:
                    raise RuntimeError(f"risers of {net} and {other} touch at x = {x}")
            self.rect(MET3, x - RISER_WIDTH / 2, y0, x + RISER_WIDTH / 2, y1)


# ----------------------------------------------------------------------------
# Output tracks
# ----------------------------------------------------------------------------
# cp leaves its switch on the far level and cn on the level next to the
# on_true line, both from the outer switch terminal. Where each has run as
# far under that line as the other will, cp rises on met3 to the near level
# and cn drops on met2 to the far one, so both see the control channel
# alike. Both end on the centre line, cp near and cn far, where the mirror
# image meets them. vss shields on met4 lie over the near level and under
# the far one, so each track runs beside vss over the same length.

SWAP_CLEAR     = 1.6                           # between the ends of the swapped tracks
OUTPUT_SHIELDS = [(11.8, 12.8), (7.0, 7.8)]    # vss, over the near track and under the far one
SHIELD_FEED    = -115.0                        # their riser from the vss rail

# With the shields, equal runs under the on_true line left cn 0.05 fF more
# on_true than cp on the extraction. Moving the swap 12 um toward the
# switches evens it (design note 2.8).
SWAP_TRIM      = -12.0


def covered(spans, x0, x1):
    """Length of the interval x0..x1 under any of the spans."""
    return sum(max(0.0, min(x1, b) - max(x0, a)) for a, b in spans)


def output_tracks(drawer):
    far, near = OUTPUT_TRACKS["cp"], OUTPUT_TRACKS["cn"]
    start_p = min(drawer.outputs["cp"]) - 0.3
    start_n = start_p                # equal runs beside the shields
    line = [(min(xs) - 0.2, max(xs) + 0.2) for xs in drawer.channel[("n", LEVELS["on_true"])].values()]

    # cn near from start_n to the drop, cp near from the rise to the centre
    best = None
    x = start_n + 10.0
    while x < -10.0:
        rise = x + SWAP_CLEAR / 2
        gap = abs(covered(line, start_n, x - SWAP_CLEAR / 2) - covered(line, rise, 0.0))
        if best is None or gap < best[0]:
            best = (gap, x)
        x += 0.05
    middle = metal.snap(best[1] + SWAP_TRIM)
    drop, rise, land = middle - SWAP_CLEAR / 2, middle + SWAP_CLEAR / 2, middle + 1.5 * SWAP_CLEAR
    drawer.output_swap = (drop, rise, land, best[0])

    half = OUTPUT_WIDTH / 2
    drawer.rect(MET4, start_p, far - half, rise + 0.2, far + half)
    drawer.rect(MET4, rise - 0.2, near - half, 0.0, near + half)
    drawer.rect(MET4, start_n, near - half, drop + 0.2, near + half)
    drawer.rect(MET4, land - 0.2, far - half, 0.0, far + half)

    # cp up on met3 at the rise
    drawer.via(MET3, rise, far)
    drawer.via(MET3, rise, near)
    drawer.rect(MET3, rise - RISER_WIDTH / 2, far - 0.2, rise + RISER_WIDTH / 2, near + 0.2)

    # cn down to met2 at the drop, along the far level under the rise, up at the landing
    for x, y in ((drop, near), (land, far)):
        drawer.via(MET2, x, y)
        drawer.via(MET3, x, y)
        drawer.rect(MET3, x - 0.2, y - 0.35, x + 0.2, y + 0.35)     # met3 area rule
    drawer.rect(MET2, drop - RISER_WIDTH / 2, far - 0.2, drop + RISER_WIDTH / 2, near + 0.2)
    drawer.rect(MET2, drop - 0.2, far - RISER_WIDTH / 2, land + 0.2, far + RISER_WIDTH / 2)

    # The upper shield keeps the phase lines off the near track. The lower
    # one gives each track vss on one side over its whole run, since the
    # near runs of cp and cn differ in length.
    for low, high in OUTPUT_SHIELDS:
        drawer.rect(MET4, SHIELD_FEED - 0.3, low, 0.0, high)
        drawer.via(MET3, SHIELD_FEED, (low + high) / 2)
    drawer.via(MET2, SHIELD_FEED, VSS_RAIL)
    drawer.via(MET1, SHIELD_FEED, VSS_RAIL)
    drawer.risers[(SHIELD_FEED, "vss")] = [sum(OUTPUT_SHIELDS[1]) / 2, VSS_RAIL]


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

def tap_strip(half, kind, x0, x1, y):
    """A tap strip with contacts up to a met1 rail, from x0 to x1 (x1 > x0)."""
    half.rect(TAP, x0, y - 0.205, x1, y + 0.205)
    half.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    half.rect(LI, x0, y - 0.165, x1, y + 0.165)
    half.rect(MET1, x0, y - RAIL_WIDTH / 2, x1, y + RAIL_WIDTH / 2)
    for cut, size, space, margin in ((LICON, 0.17, 0.17, 0.12), (MCON, 0.17, 0.19, 0.12)):
        x = x0 + margin
        while x + size <= x1 - margin + 1e-9:
            half.rect(cut, x, y - size / 2, x + size, y + size / 2)
            x += size + space


def draw_half(cell, parts, half, joiners):
    """One half of the network; joiners maps hold nodes of half 1 to the x of
    their array joiners."""
    drawer = Half(cell, parts, half)

    for name in SWITCHES:
        drawer.switch(name)
    for phase, (first, stages) in DRIVERS.items():
        drawer.driver(phase, first, stages)

    # crossing nets rise from their pins to the signal band
    for net in ("hp", "hn", "yp", "yn"):
        x = abs(floorplan.CROSSING[f"{net}1"])
        drawer.via(MET2, -x, floorplan.GAP + 0.6)
        drawer.riser_to_signal(-x, net, [floorplan.GAP + 0.6])

    # Each gate drops to its pin from its own track. Both pin risers span the
    # whole band, so each passes under every summing track once.
    for net, x in GATE_PINS.items():
        drawer.via(MET2, x, floorplan.GAP + 0.6)
        drawer.riser_to_signal(x, net, [floorplan.GAP + 0.6, SIGNAL[0], SIGNAL[-1]])

    # summing tracks over the whole input group, out to the centre line
    group = (INPUT_AXIS - GROUP_EDGE - 0.3, INPUT_AXIS + GROUP_EDGE + 0.3)
    for net in ("sum_p", "sum_n", "sum_cm"):
        for level in (SUM_CM_LEVELS if net == "sum_cm" else (SIGNAL_LEVELS[net],)):
            drawer.signal[level][net].extend([group[0], -0.3])

    # phase lines of the input switches past both ends of the group
    for phase in ("on", "sh"):
        for side in ("n", "p"):
            for polarity in ("true", "bar"):
                net = f"{phase}_{polarity}"
                drawer.channel[(side, LEVELS[net])][net].extend(group)

    # yp and yn tracks of equal length
    spans = [drawer.signal[SIGNAL_LEVELS[net]][net] for net in ("yp", "yn")]
    reach = [min(min(xs) for xs in spans), max(max(xs) for xs in spans)]
    for xs in spans:
        xs.extend(reach)

    # hold nodes continue up to the array's joiners
    for net, x in joiners.items():
        drawer.riser_to_signal(x, net, [TOP])

    # hold tracks of equal length, the shorter one longer toward the centre
    holds = [drawer.signal[SIGNAL_LEVELS[net]][net] for net in ("hp", "hn")]
    length = max(max(xs) - min(xs) for xs in holds)
    for xs in holds:
        xs.append(min(xs) + length)

    # Hold shields cover both hold tracks with SHIELD_OVERRUN to spare and
    # are fed from the vss rail at their outer end, clear of every riser.
    low = min(min(xs) for xs in holds) - SHIELD_OVERRUN
    high = max(max(xs) for xs in holds) + SHIELD_OVERRUN
    while any(abs(low - rx) < RISER_CLEAR for rx, _ in drawer.risers):
        low -= 0.5
    span = (low, high)
    ends = (min(min(xs) for xs in holds) - 0.3, max(max(xs) for xs in holds) + 0.3)
    if span[0] > ends[0] or span[1] < ends[1]:
        raise RuntimeError("the hold shields do not cover the hold tracks")
    drawer.shield_span = span
    x = span[0]
    for level in HOLD_SHIELDS:
        drawer.signal.setdefault(level, {}).setdefault("vss", []).extend(span)
        drawer.via(MET3, x, SIGNAL[level])
    drawer.via(MET2, x, VSS_RAIL)
    drawer.via(MET1, x, VSS_RAIL)
    drawer.risers[(x, "vss")] = [VSS_RAIL, SIGNAL[HOLD_SHIELDS[-1]]]

    output_tracks(drawer)
    drawer.tracks()
    check_input_group(drawer)
    check_dummy_phases(drawer)

    # rails and well
    tap_strip(drawer, "p", VSS_END, 0.0, VSS_RAIL)
    tap_strip(drawer, "n", VDD_END, 0.0, VDD_RAIL)
    drawer.rect(NWELL, VDD_END - 0.5, WELL[0], 0.0, WELL[1])
    driver_rails(drawer)
    return drawer


# ----------------------------------------------------------------------------
# Driver rails
# ----------------------------------------------------------------------------
# The drivers' sources take their own met2 rails, which meet the supply
# only at its pin riser, so no driver current flows in the tap strips that
# bias the switches' bodies. The vss rail passes over the vdd pin riser on
# a met3 bridge.

def driver_rails(drawer):
    vss_pin = abs(floorplan.RAILS["vss"][0])
    vdd_pin = abs(floorplan.RAILS["vdd"][0])
    half = floorplan.RAIL_WIDTH / 2
    right = max(drawer.driver_rails["vss"]) + 0.3
    bridge = (-(vdd_pin + half + 1.0), -(vdd_pin - half - 1.0))
    drawer.rect(MET2, bridge[1], DRIVER_VSS - RAIL_WIDTH / 4, right, DRIVER_VSS + RAIL_WIDTH / 4)
    drawer.rect(MET2, -(vss_pin + half), DRIVER_VSS - RAIL_WIDTH / 4, bridge[0], DRIVER_VSS + RAIL_WIDTH / 4)
    for x in bridge:
        drawer.via(MET2, x, DRIVER_VSS)
    drawer.rect(MET3, bridge[0] - 0.2, DRIVER_VSS - 0.2, bridge[1] + 0.2, DRIVER_VSS + 0.2)

    right = max(drawer.driver_rails["vdd"]) + 0.3
    drawer.rect(MET2, -(vdd_pin + half), DRIVER_VDD - RAIL_WIDTH / 4, right, DRIVER_VDD + RAIL_WIDTH / 4)


# ----------------------------------------------------------------------------
# Assertions
# ----------------------------------------------------------------------------

def _mirror_group(x):
    return 2 * INPUT_AXIS - x


def check_input_group(drawer):
    """gp and gn have the same surroundings, sum_p and sum_n exchanged: each
    input switch has its twin mirrored about INPUT_AXIS, the pins are
    mirrored, and the tracks of each pair lie on levels mirrored about the
    band's centre over the same span of the group."""
    for left, right in TWINS.items():
        a, b = SWITCHES[left], SWITCHES[right]
        if abs(_mirror_group(a[0]) - b[0]) > 1e-6 or a[3:] != b[3:]:
            raise AssertionError(f"{left} and {right} are not mirror images about the input axis")
        if (TWIN_NETS[a[1]], TWIN_NETS[a[2]]) != (b[2], b[1]):
            raise AssertionError(f"{left} and {right} do not swap the p and n nets")
    if abs(_mirror_group(GATE_PINS["gp"]) - GATE_PINS["gn"]) > 1e-6:
        raise AssertionError("the gate pins are not mirrored about the input axis")
    top = len(SIGNAL) - 1
    for p_net, n_net in (("gp", "gn"), ("sum_p", "sum_n")):
        if SIGNAL_LEVELS[p_net] != top - SIGNAL_LEVELS[n_net]:
            raise AssertionError(f"{p_net} and {n_net} are not on mirrored levels")
    if tuple(sorted(top - level for level in SUM_CM_LEVELS)) != tuple(sorted(SUM_CM_LEVELS)):
        raise AssertionError("sum_cm is not on mirrored levels")
    for p_net, n_net in (("gp", "gn"), ("sum_p", "sum_n")):
        xs_p = drawer.signal[SIGNAL_LEVELS[p_net]][p_net]
        xs_n = drawer.signal[SIGNAL_LEVELS[n_net]][n_net]
        if p_net == "gp":
            if abs(_mirror_group(min(xs_p)) - max(xs_n)) > 1e-6 or abs(_mirror_group(max(xs_p)) - min(xs_n)) > 1e-6:
                raise AssertionError("the gate tracks are not mirror images")
        elif (min(xs_p), max(xs_p)) != (min(xs_n), max(xs_n)):
            raise AssertionError("the summing tracks differ in span")
    gate_risers = {net: sorted(x for (x, riser_net) in drawer.risers
                               if riser_net == net and abs(x - INPUT_AXIS) <= GROUP_EDGE)
                   for net in ("gp", "gn")}
    if [round(_mirror_group(x), 6) for x in reversed(gate_risers["gp"])] != [round(x, 6) for x in gate_risers["gn"]]:
        raise AssertionError("the gate risers are not mirror images")


def check_dummy_phases(drawer):
    """Each dummy's gate takes its switch's complementary phase, and the
    pfet's phases are the nfet's complements."""
    for name in SWITCHES:
        n_off, n_on, n_off_right = drawer.phases[(name, "n")]
        p_off, p_on, p_off_right = drawer.phases[(name, "p")]
        for on, offs in ((n_on, (n_off, n_off_right)), (p_on, (p_off, p_off_right))):
            phase, polarity = on.rsplit("_", 1)
            for off in offs:
                if off != f"{phase}_{COMPLEMENT[polarity]}":
                    raise AssertionError(f"a dummy of {name} is driven by {off}, not the complement of {on}")
        if p_on != f"{n_on.rsplit('_', 1)[0]}_{COMPLEMENT[n_on.rsplit('_', 1)[1]]}":
            raise AssertionError(f"the pfet of {name} is not on the nfet's complement")


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

def build(joiners=None):
    """The network cell, in block coordinates, and its labels.

    joiners maps hp1 and hn1 to the x of their array joiners (half 2 is the
    mirror image); each hold node then rises to TOP there.
    """
    parts = devices.cells(device_specs())
    cell = gdstk.Cell("sw_network")
    joiners = {net[:-1]: x for net, x in (joiners or {}).items() if net.endswith("1")}
    for half in (1, 2):
        draw_half(cell, parts, half, joiners)

    # pins on the facing edge
    for net, boxes in floorplan.pins("above").items():
        for box in boxes:
            metal.rect(cell, MET2, *box)

    # supply pins rise to their rails and to the drivers' rails
    for net, rail in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
        top = DRIVER_VDD + RAIL_WIDTH / 4 if net == "vdd" else rail + RAIL_WIDTH / 2
        for box in floorplan.pins("above")[net]:
            metal.rect(cell, MET2, box[0], box[3], box[2], top)
            metal.via(cell, MET1, box[0] + 0.2, rail - 0.15, box[2] - 0.2, rail + 0.15)

    labels = [("vdd", MET1, 0.0, VDD_RAIL), ("vss", MET1, 0.0, VSS_RAIL),
              ("sum_p", MET4, 0.0, SIGNAL[SIGNAL_LEVELS["sum_p"]]),
              ("sum_n", MET4, 0.0, SIGNAL[SIGNAL_LEVELS["sum_n"]]),
              ("sum_cm", MET4, 0.0, SIGNAL[SUM_CM_LEVELS[0]]),
              ("cp", MET4, 0.0, OUTPUT_TRACKS["cn"]), ("cn", MET4, 0.0, OUTPUT_TRACKS["cp"])]
    for half in (1, 2):
        sign = 1 if half == 1 else -1
        for net in ("gp", "gn", "hp", "hn", "yp", "yn"):
            name = f"{net}{half}"
            labels.append((name, MET3, floorplan.CROSSING[name], 20.0))
        for phase, (first, _) in DRIVERS.items():
            labels.append((f"{phase}{half}", MET2, sign * (first - 1.0), N_CHANNEL[LEVELS[phase]]))
    return cell, labels


# ----------------------------------------------------------------------------
# Stand-alone check
# ----------------------------------------------------------------------------

def main():
    print(f"wrote {devices.write_check(*build(), 'switches', top='switches')}")


if __name__ == "__main__":
    main()
