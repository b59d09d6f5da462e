# ============================================================================
# sequencer_cases.py  stimulus of the sequencer bench
# ============================================================================

from itertools import permutations

from sequencer_model import FREEZE, HALF_PS, HOLD_A1, HOLD_A2, LINE_PS, MODE_NAMES, NORMAL, SequencerModel

# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
# Offsets from a clock edge step by 0.5 ns, a third of one tap (1.5 ns), from
# the edge to 7 ns past the whole line's settling (16.5 ns). The 0.1 ns start
# keeps every event off the 0.25 ns grid of the cell edges, so no input
# ever lands in the same picosecond as a tap.

STEP_PS      = 500
AFTER_EDGE   = [100 + STEP_PS * k for k in range((LINE_PS + 7000) // STEP_PS)]
AROUND_EDGE  = [-2900 + STEP_PS * k for k in range(6)] + AFTER_EDGE
RUNT_RESET   = 1000
SEARCH_EDGES = 12


class Schedule:
    """Timed inputs of one long run, with the model kept in step.

    The clock toggles every half-period unless it is stopped. Each case is
    a named window of the run; a failure is charged to the case in which
    it falls.
    """

    def __init__(self, mode=NORMAL):
        self.model      = SequencerModel(mode)
        self.events     = [(0, "rst_n", 0), (0, "mode", mode), (0, "clk", 0)]
        self.clock      = 0
        self.next_edge  = HALF_PS
        self.time       = 0
        self.cases      = []

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------

    def toggle(self, time):
        self.clock = 1 - self.clock
        self.events.append((time, "clk", self.clock))
        before = self.model.phase
        self.model.apply(time, "clk", self.clock)
        self.time = time
        return self.model.phase != before

    def run_until(self, time):
        while self.next_edge <= time:
            self.toggle(self.next_edge)
            self.next_edge += HALF_PS
        self.time = time

    def drive(self, time, signal, value):
        if time == self.next_edge:
            raise ValueError(f"{signal} would change on a clock edge at {time} ps")
        self.run_until(time)
        self.events.append((time, signal, value))
        self.model.apply(time, signal, value)

    def edges(self, count):
        for _ in range(count):
            self.run_until(self.next_edge)

    def mid_phase(self):
        """A time halfway to the next clock edge."""
        return self.time + (self.next_edge - self.time) // 2

    def stop_clock(self, time, level, length):
        """Hold the clock at a level from a time, then restart it."""
        self.run_until(time)
        if self.clock != level:
            self.toggle(time)
        self.next_edge = time + length

    # ------------------------------------------------------------------------
    # Reference edges
    # ------------------------------------------------------------------------

    def edge_of(self, rising):
        """Time of the next clock edge of one direction, not yet applied."""
        return self.next_edge if (self.clock == 0) == rising else self.next_edge + HALF_PS

    def boundary(self, toward_a2):
        """Run to the next edge that starts a boundary in one direction."""
        for _ in range(SEARCH_EDGES):
            time = self.next_edge
            self.next_edge += HALF_PS
            if self.toggle(time) and self.model.phase == int(toward_a2):
                return time
        raise RuntimeError(f"no boundary toward {'A2' if toward_a2 else 'A1'} in {SEARCH_EDGES} edges")

    def case(self, name):
        self.cases.append((name, self.time))

    def set_mode(self, mode, settle_edges):
        self.drive(self.mid_phase(), "mode", mode)
        self.edges(settle_edges)


# ----------------------------------------------------------------------------
# Case families
# ----------------------------------------------------------------------------

def reset_cases(schedule):
    """rst_n asserted at each offset after a boundary of each direction."""
    schedule.set_mode(NORMAL, 4)
    for toward_a2 in (True, False):
        for width, label in ((RUNT_RESET, "1 ns"), (2 * HALF_PS + HALF_PS // 3, "long")):
            for offset in AFTER_EDGE:
                schedule.case(f"reset {label} at {offset / 1000:.1f} ns after a boundary toward "
                              f"{'A2' if toward_a2 else 'A1'}")
                edge = schedule.boundary(toward_a2)
                schedule.drive(edge + offset, "rst_n", 0)
                schedule.drive(edge + offset + width, "rst_n", 1)
                schedule.edges(6)

    # release against the first synchroniser's rising edge
    for offset in AROUND_EDGE[:12]:
        schedule.case(f"reset released {offset / 1000:.1f} ns from a rising edge")
        schedule.drive(schedule.mid_phase(), "rst_n", 0)
        edge = schedule.edge_of(rising=True) + 2 * HALF_PS
        schedule.drive(edge + offset, "rst_n", 1)
        schedule.edges(6)

    # every mode held through a reset
    for mode in (HOLD_A1, HOLD_A2, FREEZE):
        schedule.case(f"mode {MODE_NAMES[mode]} held through a reset")
        schedule.set_mode(mode, 6)
        schedule.drive(schedule.mid_phase(), "rst_n", 0)
        schedule.edges(4)
        schedule.drive(schedule.mid_phase(), "rst_n", 1)
        schedule.edges(8)
        schedule.set_mode(NORMAL, 4)


def mode_cases(schedule):
    """Each ordered pair of modes, changed at each offset around an edge.

    A held mode entered from normal takes up to seven edges to hold: two
    synchroniser stages, a boundary, a whole period of auto-zero and the
    boundary back. Each change starts once the first mode is in force.
    """
    for first, second in permutations((NORMAL, HOLD_A1, HOLD_A2, FREEZE), 2):
        for rising in (True, False):
            for offset in AROUND_EDGE:
                schedule.case(f"mode {MODE_NAMES[first]} to {MODE_NAMES[second]} at {offset / 1000:.1f} ns "
                              f"from a {'rising' if rising else 'falling'} edge")
                schedule.set_mode(first, 7)
                edge = schedule.edge_of(rising)
                schedule.drive(edge + offset, "mode", second)
                schedule.edges(6)


def clock_stop_cases(schedule):
    """Clock stopped at each offset after an edge, high or low, then restarted.

    A stop at the opposite level gives a clock runt as long as the offset.
    After a reset the stop falls after the first boundary, which in normal
    mode begins A1's first auto-zero and in the held modes is the only
    boundary that they take.
    """
    for mode in (NORMAL, FREEZE):
        schedule.set_mode(mode, 4)
        for rising in (True, False):
            for level in (0, 1):
                for offset in AFTER_EDGE:
                    schedule.case(f"mode {MODE_NAMES[mode]}, clock stopped {'high' if level else 'low'} "
                                  f"{offset / 1000:.1f} ns after a {'rising' if rising else 'falling'} edge")
                    edge = schedule.edge_of(rising)
                    schedule.run_until(edge)
                    schedule.stop_clock(edge + offset, level, 3 * HALF_PS)
                    schedule.edges(5)

    for mode in (NORMAL, HOLD_A1, HOLD_A2):
        for level in (0, 1):
            for offset in AFTER_EDGE:
                schedule.case(f"mode {MODE_NAMES[mode]} through a reset, clock stopped {'high' if level else 'low'} "
                              f"{offset / 1000:.1f} ns after the first boundary")
                schedule.set_mode(mode, 2)
                schedule.drive(schedule.mid_phase(), "rst_n", 0)
                schedule.edges(4)
                schedule.drive(schedule.mid_phase(), "rst_n", 1)
                edge = schedule.boundary(toward_a2=True)
                schedule.stop_clock(edge + offset, level, 3 * HALF_PS)
                schedule.edges(6)
    schedule.set_mode(NORMAL, 4)


def build_schedule():
    """The whole run: reset from power-up, then every family."""
    schedule = Schedule(NORMAL)
    schedule.edges(3)
    schedule.case("power-up reset released")
    schedule.drive(schedule.mid_phase(), "rst_n", 1)
    schedule.edges(6)
    reset_cases(schedule)
    mode_cases(schedule)
    clock_stop_cases(schedule)
    schedule.case("end")
    schedule.edges(2)
    return schedule
