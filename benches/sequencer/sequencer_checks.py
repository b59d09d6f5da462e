# ============================================================================
# sequencer_checks.py  rule and model checks on recorded sequencer outputs
# ============================================================================

import bisect
from collections import namedtuple

from sequencer_model import (A1_ONLINE, A2_ONLINE, FREEZE, HALF_PS, HOLD_A1, HOLD_A2, LINE_PS, NORMAL,
                             OUTPUTS, SWITCHES, TAP_PS, chain_position)

# Icarus resolves 1 ps, so model and simulation agree to the picosecond.
TOLERANCE_PS = 2

# An auto-zero is full when its switch stayed closed for a clock half-period,
# less the line's settling at each end.
FULL_AUTO_ZERO_PS = HALF_PS - 2 * LINE_PS

Failure = namedtuple("Failure", "time check message")


class TraceError(ValueError):
    """A trace or stimulus that cannot be checked at all."""


# ----------------------------------------------------------------------------
# Input forms
# ----------------------------------------------------------------------------

def logic_value(value):
    """0 or 1, or None for an unknown or floating level."""
    text = str(value).strip().lower()
    if text in ("0", "1"):
        return int(text)
    if text in ("x", "z", "u", "w", "-"):
        return None
    raise TraceError(f"unreadable logic value {value!r}")


def normalise_trace(trace):
    """Sorted (time, name, value) edges with values 0, 1 or None."""
    edges = []
    for entry in trace:
        if len(entry) != 3:
            raise TraceError(f"trace entry {entry!r} is not (time, name, value)")
        time, name, value = entry
        if name not in OUTPUTS:
            raise TraceError(f"trace names unknown output {name!r}")
        if not isinstance(time, int) or time < 0:
            raise TraceError(f"trace time {time!r} is not a whole number of picoseconds")
        edges.append((time, name, logic_value(value)))
    if not edges:
        raise TraceError("empty trace")
    return sorted(edges, key=lambda edge: edge[0])


def clock_edges(stimulus):
    """Times of every clock transition in a stimulus, with its direction."""
    level, edges = None, []
    for time, signal, value in stimulus:
        if signal == "clk":
            if level is not None and value != level:
                edges.append((time, value == 1))
            level = value
    return edges


def state_at(edges, time):
    """Output values after every edge at or before a time."""
    state = {name: None for name in OUTPUTS}
    for edge_time, name, value in edges:
        if edge_time > time:
            break
        state[name] = value
    return state


# ----------------------------------------------------------------------------
# Rule checks
# ----------------------------------------------------------------------------

def check_changeovers(edges, start):
    """Switch order, gaps between switch edges, pulse widths and known levels.

    Returns the failures, the start time of each change-over (one tap before
    its first switch edge) and the chain position after each switch edge.
    """
    failures, starts, positions = [], [], []
    state = state_at(edges, start)
    if None in state.values():
        failures.append(Failure(start, "unknown", f"outputs unknown at the start: {state}"))
    index = chain_position(state[name] for name in SWITCHES)
    if index not in (A1_ONLINE, A2_ONLINE):
        failures.append(Failure(start, "order", "not at either end of the chain at the start"))
        index = None
    direction = 0
    last_switch = None
    last_edge = {name: None for name in OUTPUTS}

    later = [edge for edge in edges if edge[0] > start]
    groups = {}
    for time, name, value in later:
        groups.setdefault(time, []).append((name, value))

    for time in sorted(groups):
        changes = groups[time]
        for name, value in changes:
            if value is None:
                failures.append(Failure(time, "unknown", f"{name} unknown"))
            if last_edge[name] is not None and time - last_edge[name] < TAP_PS - TOLERANCE_PS:
                failures.append(Failure(time, "runt", f"pulse of {(time - last_edge[name]) / 1000:.3f} ns "
                                                      f"on {name}, shorter than one tap"))
            last_edge[name] = time
            state[name] = value

        moved = [name for name, _ in changes if name in SWITCHES]
        if moved:
            if last_switch is not None and time - last_switch < TAP_PS - TOLERANCE_PS:
                failures.append(Failure(time, "gap", f"switch edges {(time - last_switch) / 1000:.3f} ns apart"))
            last_switch = time
            position = chain_position(state[name] for name in SWITCHES)
            if position < 0:
                failures.append(Failure(time, "order", f"switch state off the chain after {', '.join(moved)} moved"))
            elif index is None:
                if position in (A1_ONLINE, A2_ONLINE):
                    index = position
            elif abs(position - index) != 1:
                failures.append(Failure(time, "order", f"{', '.join(moved)} moved out of turn"))
            else:
                if index in (A1_ONLINE, A2_ONLINE):
                    direction = position - index
                    starts.append(time - TAP_PS)
                elif position - index != direction:
                    failures.append(Failure(time, "order", "change-over reversed before it ended"))
            index = position if position >= 0 else None
            positions.append((time, index))

        online = state["online"]
        if "online" in (name for name, _ in changes) and index not in (A1_ONLINE, A2_ONLINE):
            failures.append(Failure(time, "order", "online moved inside a change-over"))
        elif index == A1_ONLINE and online != 0 or index == A2_ONLINE and online != 1:
            failures.append(Failure(time, "order", f"online is {online} with {'A1' if index == 0 else 'A2'} online"))
    return failures, starts, positions


def check_frozen(edges, stimulus, start):
    """Every output edge follows a clock edge within the line's settling."""
    failures = []
    times = [time for time, _ in clock_edges(stimulus)]
    for time, name, _ in edges:
        if time <= start:
            continue
        last = bisect.bisect_right(times, time) - 1
        if last < 0 or time - times[last] > LINE_PS + TOLERANCE_PS:
            failures.append(Failure(time, "frozen", f"{name} moved with no clock edge in the line's settling"))
    return failures


def check_modes(edges, stimulus, start, starts, positions):
    """Boundaries against the mode and the full-auto-zero rule at each edge.

    An edge is judged only once reset and the mode have passed both
    synchroniser stages and the line has settled from the last boundary.
    A held half must have ended a full auto-zero since reset, and that
    auto-zero must be its latest. In normal mode the first auto-zero of
    each half after reset lets the first settled edge after its start pass
    without a boundary, and no other edge. While a held half auto-zeroes, the other
    half may stay online at the first settled edge after the boundary that
    began that auto-zero, and at no later edge.
    """
    failures = []
    all_edges = [time for time, _ in clock_edges(stimulus)]
    posedges = [time for time, rising in clock_edges(stimulus) if rising]
    position_times = [time for time, _ in positions]

    def posedges_between(first, last):
        return bisect.bisect_left(posedges, last) - bisect.bisect_right(posedges, first)

    def settled_edge_since(boundary, time):
        first = bisect.bisect_right(all_edges, boundary + LINE_PS + TOLERANCE_PS)
        return bisect.bisect_left(all_edges, time - TOLERANCE_PS) > first

    def position_at(time):
        found = bisect.bisect_right(position_times, time) - 1
        if found < 0:
            return chain_position(state_at(edges, start)[name] for name in SWITCHES)
        return positions[found][1]

    # ends of the auto-zeros of each half, with whether each was full
    ends = {1: [], 2: []}
    full = {1: [], 2: []}
    closed = {1: None, 2: None}
    for time, name, value in edges:
        if name in ("az1", "az2"):
            half = int(name[-1])
            if value == 1:
                closed[half] = time
            elif value == 0 and closed[half] is not None:
                ends[half].append(time)
                full[half].append(time - closed[half] >= FULL_AUTO_ZERO_PS - TOLERANCE_PS)
                closed[half] = None

    inputs = sorted((time, signal, value) for time, signal, value in stimulus if signal in ("rst_n", "mode"))
    rst_n, mode, released, mode_since = None, None, None, None
    cursor = 0
    for time, _ in clock_edges(stimulus):
        while cursor < len(inputs) and inputs[cursor][0] < time:
            moment, signal, value = inputs[cursor]
            if signal == "rst_n":
                if value == 1 and rst_n != 1:
                    released = moment
                rst_n = value
            elif value != mode:
                mode, mode_since = value, moment
            cursor += 1
        if time <= start or rst_n != 1 or released is None or mode_since is None:
            continue
        if posedges_between(released, time) < 2 or posedges_between(mode_since, time) < 2:
            continue
        before = bisect.bisect_left(starts, time - TOLERANCE_PS)
        if before > 0 and time - starts[before - 1] <= LINE_PS + TOLERANCE_PS:
            continue

        moved = before < len(starts) and abs(starts[before] - time) <= TOLERANCE_PS
        online_half = {A1_ONLINE: 1, A2_ONLINE: 2}.get(position_at(time))

        if mode == NORMAL and online_half is not None:
            zeroing = 3 - online_half
            # Boundaries taken under reset leave the flags cleared, so only
            # ends after the synchroniser's release count.
            synced = posedges[bisect.bisect_right(posedges, released) + 1] + LINE_PS + TOLERANCE_PS
            primed = any(done for end, done in zip(ends[zeroing], full[zeroing]) if synced < end < time)
            since = starts[before - 1] if before > 0 else None
            waiting = not primed and since is not None and since > released \
                and not settled_edge_since(since, time)
        else:
            waiting = False

        if mode == FREEZE and moved:
            failures.append(Failure(time, "hold", "boundary taken in mode 11"))
        elif mode == NORMAL and moved and waiting:
            failures.append(Failure(time, "first", f"first auto-zero of A{3 - online_half} after reset "
                                                   "ended before a whole period"))
        elif mode == NORMAL and not moved and not waiting:
            failures.append(Failure(time, "hold", "no boundary at a clock edge in normal mode"))
        elif mode in (HOLD_A1, HOLD_A2) and not moved:
            wanted = 1 if mode == HOLD_A1 else 2
            last = bisect.bisect_left(ends[wanted], time) - 1
            if online_half != wanted:
                if before == 0 or settled_edge_since(starts[before - 1], time):
                    failures.append(Failure(time, "hold", f"A{online_half} held online in mode for A{wanted}"))
            elif last < 0 or ends[wanted][last] <= released or not full[wanted][last]:
                failures.append(Failure(time, "hold", f"A{wanted} held online before a full auto-zero"))
    return failures


# ----------------------------------------------------------------------------
# Model check
# ----------------------------------------------------------------------------

def compare_with_model(edges, expected, start):
    """Every output edge against the model's, to the picosecond."""
    failures = []
    for name in OUTPUTS:
        observed = [(time, value) for time, edge_name, value in edges if edge_name == name and time > start]
        wanted = [(time, value) for time, value in expected[name] if time > start]
        i = j = 0
        while i < len(observed) or j < len(wanted):
            if i < len(observed) and j < len(wanted) and abs(observed[i][0] - wanted[j][0]) <= TOLERANCE_PS \
                    and observed[i][1] == wanted[j][1]:
                i, j = i + 1, j + 1
            elif j >= len(wanted) or (i < len(observed) and observed[i][0] < wanted[j][0]):
                failures.append(Failure(observed[i][0], "model", f"{name} went to {observed[i][1]}, "
                                                                 "which the model does not do"))
                i += 1
            else:
                failures.append(Failure(wanted[j][0], "model", f"{name} did not go to {wanted[j][1]} "
                                                               "as the model does"))
                j += 1
    return failures


def check_all(trace, stimulus, expected, start):
    """Every check on one recorded run, failures in time order."""
    edges = normalise_trace(trace)
    if not clock_edges(stimulus):
        raise TraceError("stimulus has no clock edge")
    failures, starts, positions = check_changeovers(edges, start)
    failures += check_frozen(edges, stimulus, start)
    failures += check_modes(edges, stimulus, start, starts, positions)
    failures += compare_with_model(edges, expected, start)
    return sorted(failures, key=lambda failure: failure.time)
