# -----------------------------------------------------------------------------
# pattern.py    access sequences of the macro benches
# -----------------------------------------------------------------------------
from dataclasses import dataclass, field

WORDS = 16
BITS = 16
CHECKER = 0x5555
MASK = (1 << BITS) - 1
HOLD_NS = 0.15          # input hold at the CLK pin
TWAKE_NS = 7.0          # SLEEP falling to the first rising CLK edge, tWAKE of the datasheet


@dataclass(frozen=True)
class Cycle:
    op: str                 # "write", "read" or "idle"
    address: int = 0
    data: int = 0


@dataclass
class Sequence:
    name: str
    period_ns: float
    cycles: list
    first_edge_ns: float
    sleep_fall_ns: float = None         # awake from the start when None
    sleep_rise_ns: float = None         # enters sleep before cycle sleep_after
    sleep_after: int = None             # index of the first cycle after wake
    sleep_end_ns: float = None
    edge_ns: float = 0.1
    tmax_ns: float = 0.1
    reltol: float = 1e-3
    method: str = "gear"
    grid_ns: float = None               # breakpoint spacing after each clock edge, or None
    grid_rise_ns: float = 0.0           # length of the breakpoint grid after a rising edge
    grid_fall_ns: float = 0.0           # and after a falling edge
    fine_ns: float = None               # closer spacing at the start of each grid, or None
    fine_for_ns: float = 0.0            # for this long after the edge
    change_after_ns: float = None       # inputs change this long after the previous rising edge,
                                        # or in the middle of the low phase when None
    notes: dict = field(default_factory=dict)

    def edge(self, index):
        """Rising clock edge of cycle index, in ns."""
        time = self.first_edge_ns + index * self.period_ns
        if self.sleep_after is not None and index >= self.sleep_after:
            time += self.sleep_gap_ns
        return time

    @property
    def sleep_gap_ns(self):
        if self.sleep_after is None:
            return 0.0
        return self.sleep_end_ns - self.sleep_rise_ns

    @property
    def stop_ns(self):
        return self.edge(len(self.cycles) - 1) + self.period_ns

    def breakpoints(self):
        """Times in ns of the step grid after every clock edge, an empty list without one."""
        if not self.grid_ns:
            return []
        times = []
        # the inputs of the first cycle change at the falling edge before it, which has no
        # clock edge of its own
        before = self.edge(0) + self.edge_ns - self.period_ns / 2
        if before > 0:
            times += [before + after for after in self._grid_offsets(self.grid_fall_ns)]
        for index in range(len(self.cycles)):
            rise = self.edge(index) + self.edge_ns
            for start, length in ((rise, self.grid_rise_ns),
                                  (rise + self.period_ns / 2, self.grid_fall_ns)):
                times += [start + after for after in self._grid_offsets(length)]
        return [t for t in times if t < self.stop_ns]

    def _grid_offsets(self, length):
        """Offsets in ns from the edge: fine_ns apart up to fine_for_ns, then grid_ns apart."""
        offsets = []
        fine_end = self.fine_for_ns if self.fine_ns else 0.0
        if fine_end:
            steps = int(round(fine_end / self.fine_ns))
            offsets += [k * self.fine_ns for k in range(1, steps + 1)]
        steps = int(round((length - fine_end) / self.grid_ns))
        offsets += [fine_end + k * self.grid_ns for k in range(1, steps + 1)]
        return [round(after, 6) for after in offsets]

    def expected_reads(self):
        """(cycle index, address, word) of every read, from the words last written."""
        memory = {}
        reads = []
        for index, cycle in enumerate(self.cycles):
            if cycle.op == "write":
                memory[cycle.address] = cycle.data
            elif cycle.op == "read":
                reads.append((index, cycle.address, memory.get(cycle.address)))
        return reads


def checkerboard(address, inverse=False):
    word = CHECKER if address % 2 == 0 else CHECKER ^ MASK
    return word ^ MASK if inverse else word


def checkerboard_cycles():
    cycles = []
    for inverse in (False, True):
        cycles += [Cycle("write", a, checkerboard(a, inverse)) for a in range(WORDS)]
        cycles += [Cycle("read", a) for a in range(WORDS)]
    return cycles


def column_zeros_word(address):
    """Word a of the data that leaves column j holding j zeros."""
    return sum(1 << j for j in range(BITS) if address >= j)


def pattern_fast():
    return Sequence("pattern_fast", 10.0, checkerboard_cycles(), first_edge_ns=10.0,
                    tmax_ns=0.1, method="trap")


def pattern_lp():
    # TMAX 5 ns for the quiet part of the cycle, with a 1 ns breakpoint grid for 18 ns after
    # each rising edge and 22 ns after each falling edge, which cover the register, wordline,
    # level shifter and precharge edges at ss_cold, and a 0.5 ns grid for the first 4 ns, where
    # the 22 register latches regenerate together (design notes, section 3.1)
    return Sequence("pattern_lp", 100.0, checkerboard_cycles(), first_edge_ns=60.0,
                    tmax_ns=5.0, grid_ns=1.0, grid_rise_ns=18.0, grid_fall_ns=22.0,
                    fine_ns=0.5, fine_for_ns=4.0)


def access():
    cycles = [Cycle("write", 5, MASK), Cycle("write", 10, 0),
              Cycle("read", 5), Cycle("read", 10), Cycle("read", 5), Cycle("idle")]
    return Sequence("access", 10.0, cycles, first_edge_ns=10.0, tmax_ns=0.1, reltol=5e-4)


def power():
    cycles = [Cycle("write", 3, CHECKER), Cycle("read", 3)] * 2
    for a in range(6):
        cycles += [Cycle("write", a, checkerboard(a, a % 2 == 1)), Cycle("read", a)]
    return Sequence("power", 10.0, cycles, first_edge_ns=10.0, tmax_ns=0.1,
                    notes={"measure_from_cycle": 4})


def wake(name="wake", reads=WORDS):
    # Asleep from the operating point on; SLEEP falls with CLK low, tWAKE before the first
    # read, and the reads follow. The deck's parameter twake moves the SLEEP fall. VDDA
    # starts settled, so a short quiet stretch before the wake shows its slope.
    words = [checkerboard(a) for a in range(WORDS)]
    cycles = [Cycle("read", a) for a in range(reads)]
    return Sequence(name, 10.0, cycles, first_edge_ns=20.0, sleep_fall_ns=20.0 - TWAKE_NS,
                    tmax_ns=0.1, notes={"stored": words, "slope_from_ns": 2.0})


def wake_first():
    # the first two reads of the wake, for a corner where only the first edge is in question
    return wake("wake_first", reads=2)


def sleep():
    # asleep from the operating point on, so SLEEP falls only at the end of the run
    words = [checkerboard(a) for a in range(WORDS)]
    return Sequence("sleep", 10.0, [], first_edge_ns=0.0, sleep_fall_ns=5000.0,
                    sleep_rise_ns=0.0, tmax_ns=100.0,
                    notes={"stored": words, "stored_ones": [MASK] * WORDS, "window": 0.5})


def hold_cycles():
    # A write and a read with a one-cycle EN pulse, back-to-back writes of complementary data
    # and back-to-back reads. The first idle cycle puts the first input change into the step
    # grid after a clock edge.
    return [Cycle("idle", 0), Cycle("write", 3, 0x3C3C), Cycle("idle", 7), Cycle("write", 4, 0xA5A5),
            Cycle("write", 5, 0x5A5A), Cycle("read", 3), Cycle("read", 4), Cycle("read", 5),
            Cycle("idle", 6), Cycle("read", 4)]


def hold_fast():
    # gear at reltol 2e-3: the bench counts wrong bits, which a tight run gave alike at 16%
    # fewer iterations (design notes, section 3.4). trap with a 0.1 ns step stalled at ff_hot
    # in the precharge-off edge of a read (section 11.5).
    return Sequence("hold_fast", 10.0, hold_cycles(), first_edge_ns=10.0, tmax_ns=0.1,
                    reltol=2e-3, method="gear", change_after_ns=HOLD_NS)


def hold_lp():
    # a 2 ns grid after the first 4 ns of each edge
    return Sequence("hold_lp", 100.0, hold_cycles(), first_edge_ns=100.0,
                    tmax_ns=5.0, grid_ns=2.0, grid_rise_ns=18.0, grid_fall_ns=22.0,
                    fine_ns=0.5, fine_for_ns=4.0, change_after_ns=HOLD_NS)


def model_read():
    # one write and one read of half ones, so that DOUT rises on every other bit
    cycles = [Cycle("write", 10, CHECKER), Cycle("read", 10)]
    return Sequence("model_read", 10.0, cycles, first_edge_ns=10.0, tmax_ns=0.1)


def model_read_lp():
    # the word is preloaded, so the run is a single read cycle
    return Sequence("model_read_lp", 100.0, [Cycle("read", 10)], first_edge_ns=60.0,
                    tmax_ns=5.0, grid_ns=1.0, grid_rise_ns=18.0, grid_fall_ns=22.0,
                    fine_ns=0.5, fine_for_ns=4.0, notes={"stored": {10: CHECKER}})


SEQUENCES = {s.name: s for s in (pattern_fast(), pattern_lp(), access(), power(), wake(),
                                 wake_first(), sleep(), hold_fast(), hold_lp(), model_read(),
                                 model_read_lp())}
