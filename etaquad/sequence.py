from dataclasses import dataclass, fields

CLOCK_NS = 100
EDGE_NS = 50  # first rising edge; a sample is taken half a clock after each edge
MARGIN_NS = 10  # least distance from a stimulus change to a rising edge

CONTROLS = ("rst", "eq", "az", "hold", "hold_zero", "clear", "fast", "precharge", "sel_norm", "sel_test", "ready")
INPUTS = ("rst_n", "en", "test")

PIN, ROUTED, CUT = "by the test pin", "by the sequence", "cut"

PARAMETERS = {"reset": "RESET_CYCLES", "equalize": "EQUALIZE_CYCLES", "hold": "HOLD_CYCLES", "zero": "ZERO_CYCLES",
              "settle": "SETTLE_CYCLES", "fast": "FAST_CYCLES", "precharge": "PRECHARGE_CYCLES",
              "refresh_period": "REFRESH_PERIOD"}


@dataclass(frozen=True)
class Timing:
    reset: int = 40
    equalize: int = 10
    hold: int = 10
    zero: int = 35
    settle: int = 85
    fast: int = 60
    precharge: int = 50
    refresh_period: int = 2000

    def overrides(self):
        """RTL parameters that differ from the design's, for iverilog -P."""
        design = Timing()
        return {PARAMETERS[field.name]: getattr(self, field.name) for field in fields(self)
                if getattr(self, field.name) != getattr(design, field.name)}


@dataclass(frozen=True)
class Row:
    state: str
    cycles: int
    rst: int
    eq: int
    az: int
    hold: int
    hold_zero: int
    clear: int
    fast: int
    precharge: int
    ready: int
    routing: str


# SEQUENCE TABLE
# rst is low in the first RESET cycle and fast in the first SETTLE cycles, so both states take two rows.
def start_up(timing):
    t = timing
    return (
        #   state       cycles              rst eq az hold hold_zero clear fast pre ready routing
        Row("RESET",    1,                  0,  0, 1, 1,   1,        1,    0,   0,  0,    ROUTED),
        Row("RESET",    t.reset - 1,        1,  0, 1, 1,   1,        1,    0,   0,  0,    ROUTED),
        Row("EQUALIZE", t.equalize,         1,  1, 1, 1,   1,        0,    0,   0,  0,    CUT),
        Row("HOLD",     t.hold,             0,  1, 1, 1,   1,        0,    0,   0,  0,    CUT),
        Row("ZERO",     t.zero,             0,  1, 1, 1,   1,        0,    0,   0,  0,    CUT),
        Row("SETTLE",   t.fast,             0,  0, 0, 0,   0,        0,    1,   0,  0,    ROUTED),
        Row("SETTLE",   t.settle - t.fast,  0,  0, 0, 0,   0,        0,    0,   0,  0,    ROUTED),
    )


def refresh(timing):
    t = timing
    return (
        Row("REFRESH RESET",    1,            0,  1, 1, 1,   1,        0,    0,   0,  1,    CUT),
        Row("REFRESH RESET",    t.reset - 1,  1,  1, 1, 1,   1,        0,    0,   0,  1,    CUT),
        Row("REFRESH EQUALIZE", t.equalize,   1,  1, 1, 1,   1,        0,    0,   0,  1,    CUT),
        Row("REFRESH HOLD",     t.hold,       0,  1, 1, 1,   1,        0,    0,   0,  1,    CUT),
        Row("REFRESH ZERO",     t.zero,       0,  1, 1, 1,   1,        0,    0,   0,  1,    CUT),
        Row("PRECHARGE",        t.precharge,  0,  0, 0, 1,   1,        0,    0,   1,  1,    ROUTED),
    )


OFF = Row("OFF", 0, 1, 0, 0, 0, 1, 1, 0, 0, 0, PIN)
READY = Row("READY", 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, ROUTED)


class Sequencer:
    """The sequence table stepped clock by clock, as seen at the registered outputs.

    en's rise and test pass through two flops each, and en low or rst_n low reaches OFF at once.
    """

    def __init__(self, timing):
        self.timing = timing
        self.run_edges = 0  # edges with en high since it was last low
        self.test_flops = (0, 0)
        self.sel = (0, 0)
        self.clear_run()

    def clear_run(self):
        self.rows, self.index, self.count = (OFF,), 0, 0
        self.mode = 0
        self.period_count = 0
        self.registered = OFF

    def between_edges(self, en_high, rst_n_high):
        """en or rst_n low at any time between two edges clears at once."""
        if not (en_high and rst_n_high):
            self.run_edges = 0
            self.clear_run()
        if not rst_n_high:
            self.test_flops = (0, 0)
            self.sel = (0, 0)

    @property
    def row(self):
        return self.rows[self.index]

    def outputs(self):
        row = self.registered
        values = {name: getattr(row, name) for name in CONTROLS if name not in ("sel_norm", "sel_test")}
        values["sel_norm"], values["sel_test"] = self.sel
        return values, row.state

    def edge(self, en, test, rst_n):
        row = self.row
        test_level = self.test_flops[1]
        route = {PIN: test_level, ROUTED: self.mode, CUT: None}[row.routing]
        if rst_n:
            self.sel = (0, 0) if route is None else (1 - route, route)
        self.registered = row

        if self.run_edges >= 2:
            if row is OFF or test_level != self.mode:
                self.rows, self.index, self.count = start_up(self.timing), 0, 0
                self.mode = test_level
                self.period_count = 0
            elif row is READY:
                if not self.mode and self.period_count == self.timing.refresh_period - 1:
                    self.rows, self.index, self.count = refresh(self.timing), 0, 0
                    self.period_count = 0
                elif not self.mode:
                    self.period_count += 1
            else:
                self.advance()

        self.run_edges = min(self.run_edges + 1, 2) if en and rst_n else 0
        self.test_flops = (test, self.test_flops[0]) if rst_n else (0, 0)

    def advance(self):
        self.count += 1
        while self.index < len(self.rows) and self.count >= self.rows[self.index].cycles:
            self.index, self.count = self.index + 1, 0
        if self.index == len(self.rows):
            self.rows, self.index, self.count = (READY,), 0, 0


class Stimulus:
    """rst_n, en and test of a run as level changes in time, and the events that a bench checks."""

    def __init__(self, samples, test=0):
        self.samples = samples
        self.changes = {"rst_n": [(0, 0)], "en": [(0, 0)], "test": [(0, test)]}
        self.starts = []  # (kind, time in ns) from which READY must return
        self.dropouts = []
        self.test_changes = []

    @staticmethod
    def before(sample):
        """A change a quarter clock ahead of a sample, so that the sample sees it and the next edge takes it."""
        return sample * CLOCK_NS - CLOCK_NS // 4

    def set(self, name, time, level):
        self.changes[name] = sorted(self.changes[name] + [(time, level)])

    def release_reset(self, sample):
        self.set("rst_n", self.before(sample), 1)

    def enable(self, sample):
        self.set("en", self.before(sample), 1)
        self.starts.append(("enable", self.before(sample)))

    def dropout(self, sample, width_ns=50):
        """en low for width_ns about a sample, between two rising edges."""
        low = sample * CLOCK_NS - width_ns // 2
        self.set("en", low, 0)
        self.set("en", low + width_ns, 1)
        self.dropouts.append((sample, low, low + width_ns))
        self.starts.append(("dropout", low + width_ns))

    def change_test(self, sample, level):
        self.set("test", self.before(sample), level)
        self.test_changes.append((sample, level))
        self.starts.append(("change of test", self.before(sample)))

    def level(self, name, time):
        value = 0
        for when, level in self.changes[name]:
            if when <= time:
                value = level
        return value

    def low_within(self, name, start, end):
        """Whether the signal is low at any time in (start, end]."""
        if not self.level(name, start + 1e-3):
            return True
        return any(start < when <= end and not level for when, level in self.changes[name])

    def check_margins(self):
        for name, changes in self.changes.items():
            for when, _ in changes[1:]:
                offset = (when - EDGE_NS) % CLOCK_NS
                if min(offset, CLOCK_NS - offset) < MARGIN_NS:
                    raise ValueError(f"{name} changes at {when} ns, within {MARGIN_NS} ns of a clock edge")


def expected(stimulus, timing):
    """Outputs and state at each sample, the first at 0 ns being the operating point (state None)."""
    stimulus.check_margins()
    sequencer = Sequencer(timing)
    trace = [(None, None)]
    for edge in range(stimulus.samples):
        sample_time = (edge + 1) * CLOCK_NS
        edge_time = edge * CLOCK_NS + EDGE_NS
        previous = sample_time - CLOCK_NS
        sequencer.between_edges(not stimulus.low_within("en", previous, edge_time),
                                not stimulus.low_within("rst_n", previous, edge_time))
        sequencer.edge(*(stimulus.level(name, edge_time) for name in ("en", "test", "rst_n")))
        sequencer.between_edges(not stimulus.low_within("en", edge_time, sample_time),
                                not stimulus.low_within("rst_n", edge_time, sample_time))
        trace.append(sequencer.outputs())
    return trace
