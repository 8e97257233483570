# ============================================================================
# stimulus.py : pin waveforms and expected reads of macro benches
# ============================================================================

import dataclasses
import pathlib

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
PERIOD = 20e-9
HIGH = 10e-9
SETUP = 4e-9
EDGE = 100e-12
SAMPLE_BEFORE = 0.3e-9

INPUTS = ["clk", "ce", "we", *(f"a{i}" for i in range(4)), *(f"d{i}" for i in range(BITS)), "sleep"]


class SequenceError(ValueError):
    pass


@dataclasses.dataclass
class Clock:
    time: float
    op: str = "none"
    address: int = 0
    data: int = 0
    high: float = HIGH


@dataclasses.dataclass
class Read:
    clock: Clock
    expected: int
    previous: int
    sample: float


@dataclasses.dataclass
class Sequence:
    name: str
    clocks: list
    stop: float
    sleep: list = dataclasses.field(default_factory=list)
    cells: dict = dataclasses.field(default_factory=dict)
    q_start: int = 0

    def __post_init__(self):
        self.check()

    # -----------------------------------------------------------------------
    # rules of the pins
    # -----------------------------------------------------------------------

    def check(self):
        if not self.clocks:
            raise SequenceError(f"{self.name}: no clock")
        last = None
        for clock in self.clocks:
            if clock.op not in ("read", "write", "none"):
                raise SequenceError(f"{self.name}: unknown operation {clock.op!r}")
            if not 0 <= clock.address < WORDS:
                raise SequenceError(f"{self.name}: address {clock.address} outside 0 to {WORDS - 1}")
            if not 0 <= clock.data <= MASK:
                raise SequenceError(f"{self.name}: data {clock.data:#x} wider than {BITS} bits")
            if clock.time < SETUP + EDGE:
                raise SequenceError(f"{self.name}: clock at {clock.time * 1e9:g} ns leaves no set-up time")
            if last is not None and clock.time - last.time < last.high + SETUP + EDGE:
                raise SequenceError(f"{self.name}: clock at {clock.time * 1e9:g} ns comes before the inputs can settle")
            last = clock
        if self.stop <= last.time + last.high:
            raise SequenceError(f"{self.name}: stop at {self.stop * 1e9:g} ns cuts the last clock")
        for rise, fall in self.sleep:
            if not 0 < rise < fall < self.stop:
                raise SequenceError(f"{self.name}: sleep interval {rise}, {fall} is out of order")
        for address, word in self.cells.items():
            if not 0 <= address < WORDS or not 0 <= word <= MASK:
                raise SequenceError(f"{self.name}: preset word {address}: {word:#x} out of range")

    def asleep(self, time):
        return any(rise <= time < fall for rise, fall in self.sleep)

    # -----------------------------------------------------------------------
    # behaviour of the macro
    # -----------------------------------------------------------------------

    def reads(self):
        """Each read that the macro performs, with the word that Q must show before the next clock."""
        memory = dict(self.cells)
        q = self.q_start
        found = []
        for index, clock in enumerate(self.clocks):
            if clock.op == "none" or self.asleep(clock.time):
                continue
            if clock.op == "write":
                memory[clock.address] = clock.data
                continue
            if clock.address not in memory:
                raise SequenceError(f"{self.name}: read of word {clock.address} at {clock.time * 1e9:g} ns before it holds data")
            following = self.clocks[index + 1].time if index + 1 < len(self.clocks) else self.stop
            found.append(Read(clock, memory[clock.address], q, following - SAMPLE_BEFORE))
            q = memory[clock.address]
        return found

    # -----------------------------------------------------------------------
    # waveforms
    # -----------------------------------------------------------------------

    def levels(self):
        """Each input pin as a list of (time, level) changes, level 0 or 1."""
        changes = {pin: [(0.0, 0)] for pin in INPUTS}
        for clock in self.clocks:
            start = clock.time - SETUP
            values = {"ce": int(clock.op != "none"), "we": int(clock.op == "write")}
            values |= {f"a{i}": clock.address >> i & 1 for i in range(4)}
            values |= {f"d{i}": clock.data >> i & 1 for i in range(BITS)}
            for pin, level in values.items():
                changes[pin].append((start, level))
            changes["clk"] += [(clock.time, 1), (clock.time + clock.high, 0)]
        for rise, fall in self.sleep:
            changes["sleep"] += [(rise, 1), (fall, 0)]
        return {pin: sorted(points, key=lambda point: point[0]) for pin, points in changes.items()}

    def pwl(self, pin):
        changes = self.levels()[pin]
        level = changes[0][1]
        points = [(0.0, level)]
        for time, new in changes[1:]:
            if new != level:
                points += [(time, level), (time + EDGE, new)]
                level = new
        points.append((self.stop, level))
        return points

    def include(self, cell_node):
        """The deck's stimulus: one PWL source for each input pin, and the cells' preset states."""
        lines = [f"* stim/{self.name}.inc : stimulus of the {self.name} bench",
                 "* Generated by resumeram/stimulus.py (make stimulus); do not edit.",
                 f"* {len(self.clocks)} clocks, {len(self.sleep)} sleep intervals, stop {self.stop * 1e9:g} ns",
                 f".param tstop = {self.stop * 1e9:g}n", ""]
        for pin in INPUTS:
            words = [f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in self.pwl(pin)]
            body = "\n".join("+ " + " ".join(words[i:i + 8]) for i in range(0, len(words), 8))
            lines.append(f"vstim_{pin} stim_{pin} 0 pwl(\n{body} )")
        lines += ["", "* preset output latches"]
        for bit in range(BITS):
            one = self.q_start >> bit & 1
            lines.append(f".ic v(q{bit})={'{vdd}' if one else '0'} v({LATCH_NODE.format(column=bit)})={'0' if one else '{vdd}'}")
        lines += ["", "* active idle: the array on VDDM, the periphery at rest", ".ic v(xmacro.vdda)={vdd}"]
        for group in range(0, len(HEADER_AWAKE), 6):
            lines.append(".ic " + " ".join(f"v(xmacro.xheader.{node})={'{vdd}' if level else '0'}"
                                           for node, level in HEADER_AWAKE[group:group + 6]))
        lines.append(".ic v(ready)={vdd} v(sleep)=0 v(xmacro.sleepi)=0")
        for column in range(BITS):
            lines.append(f".ic v(xmacro.rbl{column})={{vdd}} v(xmacro.wbl{column})={{vdd}} v(xmacro.wblb{column})={{vdd}}")
        lines.append(".ic v(xmacro.rblr)={vdd}")
        if self.cells:
            lines += ["", "* preset cells"]
            for address in sorted(self.cells):
                for bit in range(BITS):
                    one = self.cells[address] >> bit & 1
                    lines.append(f".ic v({cell_node.format(row=address, column=bit, node='q')})={'{vdd}' if one else '0'}"
                                 f" v({cell_node.format(row=address, column=bit, node='qb')})={'0' if one else '{vdd}'}")
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# sequences of the row benches
# ---------------------------------------------------------------------------

def checker(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ MASK if inverse else word


def clocks_from(start, operations, period=PERIOD):
    return [Clock(start + index * period, op, address, data) for index, (op, address, data) in enumerate(operations)]


def checkerboard():
    operations = []
    for inverse in (False, True):
        operations += [("write", word, checker(word, inverse)) for word in range(WORDS)]
        operations += [("read", word, 0) for word in range(WORDS)]
    clocks = clocks_from(10e-9, operations)
    return Sequence("checkerboard", clocks, clocks[-1].time + PERIOD,
                    cells={word: checker(word, True) for word in range(WORDS)}, q_start=0)


def checkerboard_short():
    order = [0, 5, 10, 15]
    writes = [("write", word, checker(word)) for word in order]
    clocks = clocks_from(10e-9, writes)
    sleep_rise = clocks[-1].time + SLEEP_AFTER
    sleep_fall = sleep_rise + SHORT_SLEEP
    rest = [("read", word, 0) for word in order]
    rest += [("write", word, checker(word, True)) for word in order]
    rest += [("read", word, 0) for word in order]
    clocks += clocks_from(sleep_fall + 50e-9, rest)
    return Sequence("checkerboard_short", clocks, clocks[-1].time + PERIOD, sleep=[(sleep_rise, sleep_fall)],
                    cells={word: checker(word, True) for word in order}, q_start=0)


def access():
    operations = [("read", 0, 0), ("read", 15, 0), ("read", 0, 0), ("read", 15, 0)]
    clocks = clocks_from(10e-9, operations)
    return Sequence("access", clocks, clocks[-1].time + PERIOD, cells={0: 0x0000, 15: MASK}, q_start=MASK)


def rbl_margin():
    cells = {word: 0xAAAA for word in range(WORDS)}
    cells[MARGIN_ROW] = 0x5555
    clocks = clocks_from(10e-9, [("read", MARGIN_ROW, 0)])
    return Sequence("rbl_margin", clocks, clocks[-1].time + PERIOD, cells=cells, q_start=0xAAAA)


def retention(name="retention", words=None):
    """Sleep from active mode, wake, read back the given words, then active idle. The retention bench reads
    words 0 and 1, both polarities in every column; retention_readback reads every word."""
    sleep_rise, sleep_fall = 30e-9, 30e-9 + RETENTION_SLEEP
    words = RETENTION_WORDS if words is None else words
    clocks = clocks_from(sleep_fall + 50e-9, [("read", word, 0) for word in words])
    return Sequence(name, clocks, clocks[-1].time + PERIOD + ACTIVE_IDLE, sleep=[(sleep_rise, sleep_fall)],
                    cells={word: checker(word) for word in range(WORDS)}, q_start=checker(0) ^ MASK)


def retention_readback():
    return retention("retention_readback", range(WORDS))


def wake():
    clocks, sleep, rise = [], [], 5e-9
    first_ops = [("read", 0, 0)] * len(WAKE_DELAYS) + [("write", 4, checker(4, True))]
    for delay, (op, address, data) in zip(WAKE_DELAYS + (WAKE_DELAYS[0],), first_ops):
        fall = rise + WAKE_SETTLE
        sleep.append((rise, fall))
        clocks += [Clock(fall + delay, op, address, data), Clock(fall + max(delay, READY_BOUND) + SECOND_AFTER, "read", 1)]
        rise = clocks[-1].time + SLEEP_AFTER
    for op, address in (("write", 2), ("read", 3)):
        fall = rise + IGNORED_SLEEP
        sleep.append((rise, fall))
        clocks.append(Clock(fall - 3e-9, op, address, checker(address, True) if op == "write" else 0))
        rise = fall + 40e-9
    # Read back the words that the wakes and the ignored sleeps touched: 2 (a write clocked
    # in sleep, which must not land), 3 (a read clocked in sleep) and 4 (written right after
    # a wake). Words 0 and 1 are read after every wake; the retention_readback bench reads back all 16.
    clocks += clocks_from(rise + 20e-9, [("read", word, 0) for word in WAKE_READBACK])
    return Sequence("wake", clocks, clocks[-1].time + PERIOD, sleep=sleep,
                    cells={word: checker(word) for word in range(WORDS)}, q_start=checker(1))


def energy():
    operations = []
    for word in range(WORDS):
        operations += [("write", word, checker(word)), ("read", word, 0)]
    clocks = clocks_from(10e-9, operations)
    return Sequence("energy", clocks, clocks[-1].time + PERIOD,
                    cells={word: checker(word, True) for word in range(WORDS)}, q_start=0)


MARGIN_ROW = 7
RETENTION_SLEEP = 1200e-9
RETENTION_WORDS = (0, 1)
# VDDA settled onto VRET within 230 ns at ff, sf and fs 70 C, the corners the retention benches
# run (settle_ns), so the checkerboard's sleep holds its words on VRET for most of the microsecond.
SHORT_SLEEP = 1e-6
ACTIVE_IDLE = 40e-9
# The first read is clocked 5.5 ns after SLEEP falls at the stimulus, which
# leaves the rule's 4.5 ns between the pins after the slower SLEEP buffer at ss.
WAKE_DELAYS = (5.5e-9, 7.5e-9, 10e-9, 25e-9)
WAKE_SETTLE = 300e-9
IGNORED_SLEEP = 100e-9
WAKE_READBACK = (2, 3, 4)
READY_BOUND = 25e-9
SLEEP_AFTER = 20e-9
SECOND_AFTER = 20e-9

SEQUENCES = {"checkerboard": checkerboard, "checkerboard_short": checkerboard_short, "access": access,
             "rbl_margin": rbl_margin, "retention": retention, "retention_readback": retention_readback,
             "wake": wake, "energy": energy}


def write_all(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in SEQUENCES.items():
        (folder / f"{name}.inc").write_text(make().include(CELL_NODE))


# cell nodes as the extracted array names them (instance_net)
CELL_NODE = "xmacro.xarray.xr{row}c{column}_{node}"

# header nodes at rest in active mode; the benches start without an operating point
HEADER_AWAKE = [("sleepb", 1), ("ndo", 1), ("gd", 0), ("gdb", 1), ("nro", 0), ("gr", 1), ("grb", 0),
                ("rv", 1), ("rvb", 0), ("rdo", 1), ("rb1", 0), ("rb2", 1), ("rb3", 0)]
LATCH_NODE = "xmacro.xsense{column}.qn"

if __name__ == "__main__":
    import sys
    write_all(sys.argv[1] if len(sys.argv) > 1 else "benches/stim")
