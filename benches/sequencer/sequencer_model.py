# ============================================================================
# sequencer_model.py  reference model of the phase sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# Timing and encoding
# ----------------------------------------------------------------------------
# Times are integer picoseconds. The tap cells are simulated at the fast-corner
# minimum that the flow guarantees, 0.25 ns a cell and six cells a tap.

CELL_PS   = 250
TAP_PS    = 6 * CELL_PS
TAPS      = 6
LINE_PS   = (TAPS + 5) * TAP_PS      # switch taps and guard taps
HALF_PS   = 16_666_667               # half-period of the 30 kHz clock

NORMAL, HOLD_A1, HOLD_A2, FREEZE = 0, 1, 2, 3
MODE_NAMES = {NORMAL: "00", HOLD_A1: "01", HOLD_A2: "10", FREEZE: "11"}

SWITCHES = ("on1", "sh1", "az1", "on2", "sh2", "az2")
OUTPUTS  = SWITCHES + ("online",)

# Switch states of one change-over, one switch a tap. A boundary toward A2
# walks the chain forward from A1 online, a boundary toward A1 walks back.
CHAIN = (
    (1, 0, 0, 0, 1, 1),   # A1 online, A2 auto-zeroing
    (1, 0, 0, 0, 1, 0),   # az2 open
    (1, 0, 0, 0, 0, 0),   # sh2 open
    (1, 0, 0, 1, 0, 0),   # on2 closed
    (0, 0, 0, 1, 0, 0),   # on1 open
    (0, 1, 0, 1, 0, 0),   # sh1 closed
    (0, 1, 1, 1, 0, 0),   # az1 closed, A2 online
)
A1_ONLINE = 0
A2_ONLINE = len(CHAIN) - 1


def chain_position(state):
    """Index of a switch state in the chain, or -1 when it is off it."""
    try:
        return CHAIN.index(tuple(state))
    except ValueError:
        return -1


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class SequencerModel:
    """Phase, modes and rules of the sequencer, driven by timed input events.

    The model starts after a long reset with a steady mode: A1 online, the
    line settled, both synchronisers holding that mode, no half zeroed and
    a settled edge already passed since the last boundary.
    """

    def __init__(self, mode=NORMAL, time=0):
        self.rst_n       = 0
        self.clk         = 0
        self.mode        = mode
        self.reset_meta  = 0
        self.reset_sync  = 0
        self.mode_meta   = mode
        self.mode_sync   = mode
        self.phase       = 0
        self.last_change = None
        self.zeroed      = {1: False, 2: False}
        self.primed      = {1: False, 2: False}
        self.spanned     = True
        self.time        = time
        self.phases      = []          # (time, phase) at each boundary

    # Rule 1: p moves only when the line, guard taps included, has settled.
    def settled(self, time):
        return self.last_change is None or time - self.last_change > LINE_PS

    # Rule 2: an auto-zero is full once a settled clock edge has passed
    # during it without a boundary, so that it spans a whole period. A held
    # half that is auto-zeroing waits for that edge, and a held half stays
    # online only while its flag records that its latest auto-zero was full.
    # Rule 3: hold with the clock stopped holds every switch, and with the
    # clock running no boundary is taken.
    # Rule 4: in normal mode each half's first auto-zero after reset waits
    # for that settled edge too, since it starts from no correction.
    def holding(self):
        if self.mode_sync == HOLD_A1:
            return self.zeroed[1] if self.phase == 0 else not self.spanned
        if self.mode_sync == HOLD_A2:
            return self.zeroed[2] if self.phase == 1 else not self.spanned
        if self.mode_sync == FREEZE:
            return True
        zeroing = 2 if self.phase == 0 else 1
        return not self.spanned and not self.primed[zeroing]

    def apply(self, time, signal, value):
        if time < self.time:
            raise ValueError(f"event at {time} ps is earlier than {self.time} ps")
        self.time = time
        if signal == "rst_n":
            self.rst_n = value
            if value == 0:
                self.reset_meta = 0
                self.reset_sync = 0
                self.zeroed = {1: False, 2: False}
                self.primed = {1: False, 2: False}
        elif signal == "mode":
            self.mode = value
        elif signal == "clk":
            if value != self.clk:
                self.clk = value
                self.edge(time, rising=value == 1)
        else:
            raise ValueError(f"unknown input {signal}")

    def edge(self, time, rising):
        """One clock edge: every register takes its value from before it."""
        settled = self.settled(time)
        advance = self.reset_sync and settled and not self.holding()

        if not self.reset_sync:
            phase = 0 if settled else self.phase
        elif advance:
            phase = 1 - self.phase
            # the half leaving auto-zero takes the whole-period record
            leaving = 1 if self.phase == 1 else 2
            self.zeroed[leaving] = self.spanned
            self.primed[leaving] = self.primed[leaving] or self.spanned
        else:
            phase = self.phase

        if phase != self.phase:
            self.spanned = False
        elif settled:
            self.spanned = True

        if rising:
            if self.rst_n:
                self.reset_sync, self.reset_meta = self.reset_meta, 1
            self.mode_sync, self.mode_meta = self.mode_meta, self.mode

        if phase != self.phase:
            self.phase = phase
            self.last_change = time
            self.phases.append((time, phase))
        return phase


# ----------------------------------------------------------------------------
# Expected outputs
# ----------------------------------------------------------------------------

def expected_edges(phases):
    """Output edges that a list of phase boundaries makes, per output."""
    edges = {name: [] for name in OUTPUTS}
    for time, phase in phases:
        for step in range(1, TAPS + 1):
            index = step if phase == 1 else A2_ONLINE - step
            before = CHAIN[index - 1] if phase == 1 else CHAIN[index + 1]
            for name, old, new in zip(SWITCHES, before, CHAIN[index]):
                if old != new:
                    edges[name].append((time + step * TAP_PS, new))
        edges["online"].append((time + TAPS * TAP_PS, phase))
    return edges
