"""Reference model of the 16 x 16 array, the test patterns, and their pin stimulus."""

from dataclasses import dataclass, field

ROWS = 16
COLUMNS = 16
PORTS = ("a", "b")
EDGE_PS = 80  # input and clock edges
LAUNCH_NS = 0.2  # inputs cross 50 % this long after their clock edge
FIRST_EDGE_NS = 2.5
RESET_NS = 1.0
WAKE_CYCLES = 3  # first phase A with run high, counted from the edge that samples sleep low


@dataclass
class Phase:
    """One port's access: the columns that it writes, its row data, and the rows that it reads."""

    port: str
    cycle: int
    write_columns: tuple = ()
    data_rows: tuple = ()  # rows whose write data is 1
    read_rows: tuple = ()
    expected: tuple = ()  # rd of this port, one bit a column
    stored: tuple = ()  # columns whose rd comes from stored cells, not the bypass


@dataclass
class Array:
    state: list = field(default_factory=lambda: [[0] * COLUMNS for _ in range(ROWS)])

    def access(self, phase):
        if len(phase.data_rows) > 1 and phase.write_columns:
            raise ValueError(f"cycle {phase.cycle} port {phase.port}: a write sets at most one row of a column")
        written = set(phase.write_columns)
        rd = []
        for column in range(COLUMNS):
            if column in written:
                rd.append(int(any(row in phase.data_rows for row in phase.read_rows)))
            else:
                rd.append(int(any(self.state[row][column] for row in phase.read_rows)))
        for column in written:
            for row in range(ROWS):
                self.state[row][column] = int(row in phase.data_rows)
        phase.expected = tuple(rd)
        phase.stored = tuple(column for column in range(COLUMNS) if column not in written)
        return phase


def run(phases):
    """Fill in the expected rd of every phase, in order."""
    array = Array()
    for phase in phases:
        array.access(phase)
    return phases


def cell_checks(phases):
    """For each cell, the reads that show it set (read as 1) and then cleared (read as 0).

    A cell counts once it has been written 1, read as a stored 1 with its row enabled, written 0, and read as a
    stored 0 with its row enabled. The result maps (row, column) to the indices of those two reads in phases."""
    state = [[0] * COLUMNS for _ in range(ROWS)]
    progress = {(row, column): 0 for row in range(ROWS) for column in range(COLUMNS)}
    reads = {}
    for index, phase in enumerate(phases):
        written = set(phase.write_columns)
        for row in range(ROWS):
            for column in range(COLUMNS):
                step = progress[(row, column)]
                if column in written or row not in phase.read_rows:
                    continue
                if step == 1 and state[row][column] == 1 and phase.expected[column] == 1:
                    progress[(row, column)] = 2
                    reads[(row, column)] = [index]
                elif step == 3 and state[row][column] == 0 and phase.expected[column] == 0:
                    progress[(row, column)] = 4
                    reads[(row, column)].append(index)
        for column in written:
            for row in range(ROWS):
                value = int(row in phase.data_rows)
                step = progress[(row, column)]
                if step == 0 and value == 1:
                    progress[(row, column)] = 1
                elif step == 2 and value == 0:
                    progress[(row, column)] = 3
                state[row][column] = value
    return {cell: pair for cell, pair in reads.items() if progress[cell] == 4}


# PATTERNS
LEFT = tuple(range(COLUMNS // 2))
RIGHT = tuple(range(COLUMNS // 2, COLUMNS))
ALL_ROWS = tuple(range(ROWS))
ALL_COLUMNS = tuple(range(COLUMNS))


def pattern():
    """Port A walks a set bit down the left columns and port B down the right ones, each read by the other port.

    Cycle 0 writes row 0 into every column. Cycles 1 to 15 advance one row in both halves. Port A's reads
    rotate through one row (a bypass of a clear), two rows (a bypass of a set) and all rows; port B's read the row
    just set on the left. Cycle 16 clears the left through port A and then every column through port B, each while
    reading all rows, over stored 1s. Cycle 17 reads all rows through both ports, which shows every cell as 0."""
    phases = [Phase("a", 0, ALL_COLUMNS, (0,), (0,)), Phase("b", 0, (), (), (0,))]
    for cycle in range(1, ROWS):
        reads_a = [(cycle - 1,), (cycle - 1, cycle), ALL_ROWS][cycle % 3]
        reads_b = [(cycle,), (cycle - 1, cycle), ALL_ROWS][cycle % 3]
        phases.append(Phase("a", cycle, LEFT, (cycle,), reads_a))
        phases.append(Phase("b", cycle, RIGHT, (cycle,), reads_b))
    phases.append(Phase("a", ROWS, LEFT, (), ALL_ROWS))
    phases.append(Phase("b", ROWS, ALL_COLUMNS, (), ALL_ROWS))
    phases.append(Phase("a", ROWS + 1, (), (), ALL_ROWS))
    phases.append(Phase("b", ROWS + 1, (), (), ALL_ROWS))
    return run(phases)


SLEEP_CYCLE = 1  # the edge of this cycle samples sleep high
ASLEEP_CYCLE = SLEEP_CYCLE + 2  # this edge raises dis, and clk stops low half a cycle later
STOPPED_CYCLES = 100  # clk stays low this long while the sleep current settles
CLOCKED_CYCLES = 4  # clk runs again for this many cycles before the wake edge
WAKE_CYCLE = ASLEEP_CYCLE + 1 + STOPPED_CYCLES + CLOCKED_CYCLES  # this edge samples sleep low


def sleep_pattern():
    """Data written, sleep requested during a port A column write, then the array read back after the wake-up.

    Both ports read a stored 1 just before sleep is sampled, so their rd must hold until rel falls. After the
    wake-up port A reads the row that the interrupted write set in the left half, and port B reads the row that
    it cleared there together with the row that the right half holds."""
    first_read = WAKE_CYCLE + WAKE_CYCLES
    phases = [
        Phase("a", 0, ALL_COLUMNS, (3,), (3,)),
        Phase("b", 0, RIGHT, (7,), (3,)),
        Phase("a", SLEEP_CYCLE, LEFT, (9,), (7, 9)),
        Phase("a", first_read, (), (), (9,)),
        Phase("b", first_read, (), (), (3, 7)),
    ]
    return run(phases)


def clock_cycles(last_cycle):
    """The cycles whose edges the sleep bench's clock carries: all but the stopped stretch."""
    stopped = range(ASLEEP_CYCLE + 1, WAKE_CYCLE - CLOCKED_CYCLES)
    return [cycle for cycle in range(-WAKE_CYCLES, last_cycle + 1) if cycle not in stopped]


# STIMULUS
def pin_names(port):
    return {kind: [f"{kind}_{port}{index}" for index in range(16)] for kind in ("we", "wd", "re")}


def levels(phases, cycles):
    """Per pin, its level in each cycle (port B's cycle starts at the falling edge)."""
    pins = {}
    for port in PORTS:
        for kind, names in pin_names(port).items():
            for name in names:
                pins[name] = [0] * cycles
    for phase in phases:
        names = pin_names(phase.port)
        for column in phase.write_columns:
            pins[names["we"][column]][phase.cycle] = 1
        if phase.write_columns:
            for row in phase.data_rows:
                pins[names["wd"][row]][phase.cycle] = 1
        for row in phase.read_rows:
            pins[names["re"][row]][phase.cycle] = 1
    return pins


def edge_ns(cycle, port, first_cycle):
    """Clock edge that opens a port's phase, as an expression in the deck's period tclk_ns."""
    half = "+tclk_ns/2" if port == "b" else ""
    return f"{FIRST_EDGE_NS}+{cycle + first_cycle}*tclk_ns{half}"


def pwl(levels_by_cycle, port, first_cycle):
    """A PWL source text whose level changes LAUNCH_NS after the edge of each cycle that changes it."""
    points = ["0 0"]
    previous = 0
    for cycle, level in enumerate(levels_by_cycle):
        if level == previous:
            continue
        start = f"{{({edge_ns(cycle, port, first_cycle)}+{LAUNCH_NS})*1n-{EDGE_PS / 2}p}}"
        end = f"{{({edge_ns(cycle, port, first_cycle)}+{LAUNCH_NS})*1n+{EDGE_PS / 2}p}}"
        points.append(f"{start} {'{vdd}' if previous else 0} {end} {'{vdd}' if level else 0}")
        previous = level
    return "pwl(" + " ".join(points) + ")"


def stimulus(phases, first_cycle, cycles, source_ohms=200):
    """SPICE lines driving every we, wd and re pin through a source resistance."""
    lines = []
    for name, by_cycle in levels(phases, cycles).items():
        port = name.split("_")[1][0]
        lines.append(f"v{name} {name}_src 0 {pwl(by_cycle, port, first_cycle)}")
        lines.append(f"r{name} {name}_src {name} {source_ohms}")
    return lines
