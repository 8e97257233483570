# ============================================================================
# measure.py : figures of the macro benches from their wave data
# ============================================================================

import argparse
import os
import pathlib
import re
import sys

from . import stimulus
from .waves import MissingEdge, WaveError, read

BITS = stimulus.BITS
HIGH_SHARE = 0.7
LOW_SHARE  = 0.3
WAKE_GUARD = 2e-9
EDGE_TAIL  = 1e-9
FIRST_AFTER = 4.5e-9

# The decks start from presets with uic, and the nodes that no preset sets
# kick every wordline by up to 0.15 V at the start, which takes a few ns to
# drain at ss. Glitches are read from 5 ns on, half way to the first clock.
START_SETTLE = 5e-9

# sense output of a data column, which rises in SAE when its bitline has discharged
SENSE_NODE = "v(xmacro.xsense{bit}.so)"

# bench copy of the sense stage on a slow ramp, whose output marks the trip
TRIP_RAMP = "v(rbl_t)"
TRIP_OUT = "v(xtrip.so)"

# the read stack as one device of twice the length, on the bench's trip ramp
STACK_VDSAT = "@m.xstack.msky130_fd_pr__nfet_01v8[vdsat]"
THERMAL = "v(phit)"


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# pins and words
# ---------------------------------------------------------------------------

def supply(waves):
    vdd = waves.at("v(vdd)", waves.time[0])
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"VDD reads {vdd:.3f} V, not a supply of this macro")
    return vdd


def word_at(waves, time, vdd):
    """The word on Q at a time, and a mask of the bits that sit between the logic levels."""
    word = unknown = 0
    for bit in range(BITS):
        volts = waves.at(f"v(q{bit})", time)
        if volts > HIGH_SHARE * vdd:
            word |= 1 << bit
        elif volts >= LOW_SHARE * vdd:
            unknown |= 1 << bit
    return word, unknown


def clock_edge(waves, clock, vdd):
    return waves.cross("v(clk)", vdd / 2, "rise", clock.time - 1e-9, clock.time + clock.high)


def read_errors(waves, sequence, vdd, report=None):
    errors = 0
    for entry in sequence.reads():
        word, unknown = word_at(waves, entry.sample, vdd)
        wrong = (word ^ entry.expected) | unknown
        errors += bin(wrong).count("1")
        if wrong and report is not None:
            report.append(f"read of word {entry.clock.address} at {entry.clock.time * 1e9:.1f} ns: "
                          f"{word:04x} where {entry.expected:04x} was written, unknown {unknown:04x}")
    return errors


def q_edges(waves, entry, vdd, start):
    """Crossing time of each Q bit that the read must move, by direction."""
    edges = {"rise": [], "fall": []}
    for bit in range(BITS):
        new, old = entry.expected >> bit & 1, entry.previous >> bit & 1
        if new != old:
            edge = "rise" if new else "fall"
            edges[edge].append(waves.cross(f"v(q{bit})", vdd / 2, edge, start, entry.sample))
    return edges


def access_times(waves, sequence, vdd):
    """Worst clock-to-Q time of Q rising and of Q falling over every read that moves Q."""
    worst = {"rise": None, "fall": None}
    for entry in sequence.reads():
        start = clock_edge(waves, entry.clock, vdd)
        for edge, times in q_edges(waves, entry, vdd, start).items():
            for time in times:
                if worst[edge] is None or time - start > worst[edge]:
                    worst[edge] = time - start
    return worst


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------

def checkerboard(waves, sequence, report):
    vdd = supply(waves)
    return {"errors": read_errors(waves, sequence, vdd, report)}


def checkerboard_short(waves, sequence, report):
    vdd = supply(waves)
    counts = wordline_pulses(waves, sequence, vdd)
    return {"errors": read_errors(waves, sequence, vdd, report), "wl_glitch_mv": wordline_glitch(waves, sequence, vdd) * 1e3,
            "wl_pulses_min": min(counts), "wl_pulses_max": max(counts)}


def wordline_pulses(waves, sequence, vdd):
    """Pulses of the selected wordline in each operation's own cycle, up to the next clock."""
    counts = []
    for index, clock in enumerate(sequence.clocks):
        if clock.op == "none" or sequence.asleep(clock.time):
            continue
        following = sequence.clocks[index + 1].time if index + 1 < len(sequence.clocks) else sequence.stop
        name = f"v(xmacro.{'rwl' if clock.op == 'read' else 'wwl'}{clock.address})"
        counts.append(pulses(waves, name, vdd, clock.time - 1e-9, following - 0.1e-9))
    if not counts:
        raise MeasureError("the sequence has no operation outside sleep")
    return counts


def wordline_glitch(waves, sequence, vdd):
    """Highest level of any wordline outside the pulse that its own operations open. A pulse that runs past its
    cycle is still its operation's, so a slow corner shows as a late wordline, not as a glitch."""
    worst = 0.0
    for kind in ("rwl", "wwl"):
        for row in range(stimulus.WORDS):
            name = f"v(xmacro.{kind}{row})"
            values = waves[name].copy()
            values[waves.time < START_SETTLE] = 0.0
            for clock in sequence.clocks:
                if clock.address != row or clock.op != ("read" if kind == "rwl" else "write") or sequence.asleep(clock.time):
                    continue
                try:
                    opened = waves.cross(name, vdd / 2, "rise", clock.time, clock.time + 2 * stimulus.PERIOD)
                except MissingEdge:
                    end = clock.time + stimulus.PERIOD
                else:
                    try:
                        end = waves.cross(name, vdd / 2, "fall", opened) + EDGE_TAIL
                    except MissingEdge:
                        end = waves.end
                values[(waves.time >= clock.time) & (waves.time <= end)] = 0.0
            worst = max(worst, float(values.max()))
    return worst


def current(waves, source):
    """Current that a bench source delivers into the macro, in A."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves.columns:
            return -waves.columns[name]
    raise WaveError(f"no current of {source} in the data")


def trip_level(waves, vdd):
    """RBL level at which the sense stage trips, from the bench's copy on a slow ramp."""
    return waves.at(TRIP_RAMP, waves.cross(TRIP_OUT, vdd / 2, "rise"))


def sense_slack(waves, entry, vdd):
    """SAE rise minus the latest trip crossing of a discharging data bitline, for one read."""
    start = clock_edge(waves, entry.clock, vdd)
    trip = trip_level(waves, vdd)
    sae = waves.cross("v(xmacro.sae)", vdd / 2, "rise", start, entry.sample)
    trips = [waves.cross(f"v(xmacro.rbl{bit})", trip, "fall", start, entry.sample)
             for bit in range(BITS) if entry.expected >> bit & 1]
    if not trips:
        raise MeasureError(f"the read of word {entry.clock.address} discharges no bitline")
    return sae - max(trips)


def rise_time(waves, name, vdd, start, stop):
    """10 to 90 % rise time of the first rising edge after start."""
    low = waves.cross(name, 0.1 * vdd, "rise", start, stop)
    return waves.cross(name, 0.9 * vdd, "rise", low, stop) - low


def pulses(waves, name, vdd, start, stop):
    """Rising crossings of half supply within [start, stop]."""
    count, time = 0, start
    while True:
        try:
            time = waves.cross(name, vdd / 2, "rise", time, stop)
        except MissingEdge:
            return count
        count += 1
        try:
            time = waves.cross(name, vdd / 2, "fall", time, stop)
        except MissingEdge:
            return count


def access_split(waves, entry, vdd):
    """Segments of one read from the CLK pin to the last Q edge, in s, and RBL where the sense output switches."""
    start = clock_edge(waves, entry.clock, vdd)
    trip = trip_level(waves, vdd)
    done = waves.cross("v(xmacro.dec_done)", vdd / 2, "rise", start, entry.sample)
    rwl = waves.cross(f"v(xmacro.rwl{entry.clock.address})", vdd / 2, "rise", done, entry.sample)
    discharged = [bit for bit in range(BITS) if entry.expected >> bit & 1]
    if not discharged:
        raise MeasureError(f"the read of word {entry.clock.address} discharges no bitline")
    trips = {bit: waves.cross(f"v(xmacro.rbl{bit})", trip, "fall", rwl, entry.sample) for bit in discharged}
    slowest = max(trips, key=trips.get)
    sae = waves.cross("v(xmacro.sae)", vdd / 2, "rise", rwl, entry.sample)
    switched = {bit: waves.cross(SENSE_NODE.format(bit=bit), vdd / 2, "rise", rwl, entry.sample) for bit in discharged}
    edges = q_edges(waves, entry, vdd, start)
    moved = edges["rise"] + edges["fall"]
    if not moved:
        raise MeasureError(f"the read of word {entry.clock.address} moves no Q bit")
    return {"clk_to_dec_done": done - start, "dec_done_to_rwl": rwl - done, "rwl_to_trip": trips[slowest] - rwl,
            "trip_to_sae": sae - trips[slowest], "sae_to_q": max(moved) - sae,
            "rbl_at_so": min(waves.at(f"v(xmacro.rbl{bit})", time) for bit, time in switched.items())}


def headroom_at_switch(waves, rbl, vdd):
    """RBL where a sense output switches less the stack's VDSAT at that drain level, in thermal voltages."""
    if not 0.0 < rbl < vdd:
        raise MeasureError(f"RBL at the sense switch, {rbl:.3f} V, is outside the supply")
    time = waves.cross(TRIP_RAMP, rbl, "fall")
    vdsat = waves.at(STACK_VDSAT, time)
    thermal = waves.at(THERMAL, time)
    if not 0.0 < vdsat < vdd or not 0.01 < thermal < 0.04:
        raise MeasureError(f"stack VDSAT {vdsat:.3f} V or thermal voltage {thermal:.4f} V out of range")
    return {"stack_vdsat_mv": vdsat * 1e3, "headroom_at_switch_phit": (rbl - vdsat) / thermal}


def access(runs, sequence, report):
    """Runs: the trimmed code, the code below it, and code 7 with reads back to back."""
    trimmed, below, slowest = runs
    vdd = supply(trimmed)
    worst = access_times(trimmed, sequence, vdd)
    figures = {"t_access_ns": max(worst.values()) * 1e9, "t_access_rise_ns": worst["rise"] * 1e9,
               "t_access_fall_ns": worst["fall"] * 1e9}
    for name, waves in (("sense_slack_ns", trimmed), ("sense_slack_below_ns", below)):
        figures[name] = min(sense_slack(waves, entry, vdd) for entry in sequence.reads() if entry.expected) * 1e9
    figures["errors"] = sum(read_errors(waves, sequence, vdd, report) for waves in runs)
    recovery = 0.0
    for clock in sequence.clocks[1:]:
        edge = clock_edge(slowest, clock, vdd)
        for name in [f"v(xmacro.rbl{bit})" for bit in range(BITS)] + ["v(xmacro.rblr)"]:
            recovery = max(recovery, vdd - slowest.at(name, edge))
    figures["rbl_recovery_mv"] = recovery * 1e3
    reads = sequence.reads()
    spread = 0.0
    for first, second in ((reads[0], reads[2]), (reads[1], reads[3])):
        times = []
        for entry in (first, second):
            start = clock_edge(slowest, entry.clock, vdd)
            times.append(max(max(edges, default=0.0) for edges in q_edges(slowest, entry, vdd, start).values()) - start)
        spread = max(spread, abs(times[1] - times[0]) / times[0] * 100)
    figures["repeat_spread_pct"] = spread

    # split of the slowest read at the trimmed code, RBL at the sense trip, and wordline pulses per read
    moving = [entry for entry in sequence.reads() if entry.expected and entry.expected != entry.previous]
    splits = [access_split(trimmed, entry, vdd) for entry in moving]
    slowest_split = max(splits, key=lambda split: sum(value for name, value in split.items() if name != "rbl_at_so"))
    for name, value in slowest_split.items():
        if name != "rbl_at_so":
            figures[f"{name}_ns"] = value * 1e9
    figures["rbl_at_so_v"] = min(split["rbl_at_so"] for split in splits)
    figures |= headroom_at_switch(trimmed, figures["rbl_at_so_v"], vdd)
    figures["trip_v"] = trip_level(trimmed, vdd)
    first = sequence.clocks[0]
    figures["clk_edge_ns"] = rise_time(trimmed, "v(clk)", vdd, 0.0, first.time + first.high) * 1e9
    counts = []
    for waves in runs:
        for entry in sequence.reads():
            start = clock_edge(waves, entry.clock, vdd)
            counts.append(pulses(waves, f"v(xmacro.rwl{entry.clock.address})", vdd, start - 1e-9, entry.sample))
    figures["rwl_pulses_min"], figures["rwl_pulses_max"] = min(counts), max(counts)
    return figures


def rbl_margin(waves, sequence, report):
    """Both sides of the bitline margin against the sense stage's trip as the latches close (SAE falling)."""
    vdd = supply(waves)
    (entry,) = sequence.reads()
    start = clock_edge(waves, entry.clock, vdd)
    rise = waves.cross("v(xmacro.sae)", vdd / 2, "rise", start, entry.sample)
    sae = waves.cross("v(xmacro.sae)", vdd / 2, "fall", rise, entry.sample)
    trip = trip_level(waves, vdd)
    low = [trip - waves.at(f"v(xmacro.rbl{bit})", sae) for bit in range(BITS) if entry.expected >> bit & 1]
    high = [waves.at(f"v(xmacro.rbl{bit})", sae) - trip for bit in range(BITS) if not entry.expected >> bit & 1]
    if not low or not high:
        raise MeasureError("the margin read needs columns reading both values")
    return {"margin_mv": min(min(high), min(low)) * 1e3, "margin_high_mv": min(high) * 1e3,
            "margin_low_mv": min(low) * 1e3, "trip_v": trip, "errors": read_errors(waves, sequence, vdd, report)}


def settled_window(waves, sequence, vdd, tolerance=0.02, shortest=100e-9):
    """From VDDA first within tolerance of VRET after SLEEP rises, to SLEEP falling."""
    (rise, fall), = sequence.sleep[:1]
    asleep = waves.cross("v(sleep)", vdd / 2, "rise", rise - 1e-9, fall)
    awake = waves.cross("v(sleep)", vdd / 2, "fall", asleep, fall + 2e-9)
    gap = abs(waves["v(xmacro.vdda)"] - waves["v(vret)"])
    inside = (waves.time >= asleep) & (waves.time < awake) & (gap <= tolerance)
    if not inside.any():
        raise MeasureError(f"VDDA never came within {tolerance * 1e3:g} mV of VRET in sleep")
    start = float(waves.time[inside][0])
    if awake - start < shortest:
        raise MeasureError(f"VDDA settled only {(awake - start) * 1e9:.1f} ns before wake")
    return asleep, start, awake


def retention(waves, sequence, report):
    """Sleep currents averaged over the second half of the settled window, so that the tail of VDDA's discharge
    into VRET is not counted as retention current. Without a settled window no sleep figure is printed, and the
    rows on them fail as unmeasured. The active VRET current is taken in the idle window after the last read."""
    vdd = supply(waves)
    waves.columns["vret_in"] = current(waves, "vvret")
    waves.columns["vddm_in"] = current(waves, "vvddm")
    waves.columns["vdd_in"] = current(waves, "vvdd")
    waves.columns["drop"] = waves["v(vret)"] - waves["v(xmacro.vdda)"]
    idle = sequence.clocks[-1].time + stimulus.PERIOD + 5e-9
    if sequence.stop - idle < 10e-9:
        raise MeasureError("the run ends without an idle window after its last operation")
    active = waves.average("vret_in", idle, sequence.stop - 2e-9)
    figures = {"vret_active_na": active * 1e9, "vret_active_abs_na": abs(active) * 1e9,
               "errors": read_errors(waves, sequence, vdd, report)}
    try:
        asleep, settled, awake = settled_window(waves, sequence, vdd)
    except MeasureError as error:
        report.append(f"no sleep figures: {error}")
        return figures
    start, awake = (settled + awake) / 2, awake - WAKE_GUARD

    # Gate leakage of the VDD header runs from VDD into VDDM, so VDDM can sink current in sleep. Both pins are
    # counted by magnitude, so a current in one cannot cancel leakage through the other.
    vret_in, vddm_in = waves.average("vret_in", start, awake), waves.average("vddm_in", start, awake)
    return figures | {"i_retention_na": (abs(vret_in) + abs(vddm_in)) * 1e9, "i_vret_na": vret_in * 1e9,
                      "i_header_vdd_na": vddm_in * 1e9,
                      "i_periphery_na": waves.average("vdd_in", start, awake) * 1e9,
                      "vret_drop_mv": waves.average("drop", start, awake) * 1e3,
                      "settle_ns": (settled - asleep) * 1e9}


def wake(waves, sequence, report):
    vdd = supply(waves)
    reads = sequence.reads()
    wakes, ratios, above, delays = [], [], [], []
    check_second_clocks(waves, sequence, vdd)
    for rise, fall in sequence.sleep:
        following = [entry for entry in reads if entry.clock.time > fall]
        if not following or following[0].clock.time - fall > 30e-9:
            continue
        entry = following[0]
        delays.append(entry.clock.time - fall)
        released = waves.cross("v(sleep)", vdd / 2, "fall", fall - 1e-9, fall + 2e-9)
        edges = q_edges(waves, entry, vdd, released)
        moved = edges["rise"] + edges["fall"]
        if not moved:
            raise MeasureError(f"the first read after the wake at {fall * 1e9:g} ns moves no Q bit")
        wakes.append(max(moved) - released)
        above.append(waves.at("v(xmacro.vdda)", released) - waves.at("v(vret)", released))
        opened = waves.cross(f"v(xmacro.rwl{entry.clock.address})", vdd / 2, "rise", entry.clock.time, entry.sample)
        ratios.append(waves.at("v(xmacro.vdda)", opened) / vdd)
        report.append(f"read clocked {(entry.clock.time - fall) * 1e9:g} ns after wake: Q valid "
                      f"{wakes[-1] * 1e9:.2f} ns after SLEEP fell, VDDA {ratios[-1]:.3f} VDD at RWL rise")
    if not wakes:
        raise MeasureError("no read follows a wake")
    lowest = min(min(waves.window(f"v(xmacro.rbl{bit})", rise + 5e-9, fall)[1].min() for bit in range(BITS))
                 for rise, fall in sequence.sleep)
    # The wake time is that of the read clocked soonest after SLEEP falls; later reads only add their own delay.
    return {"t_wake_ns": wakes[delays.index(min(delays))] * 1e9, "vdda_at_rwl": min(ratios),
            "rbl_sleep_min_pct": lowest / vdd * 100,
            "vdda_above_vret_mv": max(above) * 1e3,
            "errors": read_errors(waves, sequence, vdd, report)}


def check_second_clocks(waves, sequence, vdd):
    """At the pins, the first clock after a wake must come the rule's 4.5 ns after SLEEP falls, and the second the
    rule's time after the later of the first clock and READY."""
    for rise, fall in sequence.sleep:
        after = [clock for clock in sequence.clocks if clock.time > fall]
        if not after:
            continue
        released = waves.cross("v(sleep)", vdd / 2, "fall", fall - 1e-9, after[0].time + 2e-9)
        first = clock_edge(waves, after[0], vdd)
        if first - released < FIRST_AFTER - 1e-12:
            raise MeasureError(f"the first clock after the wake at {fall * 1e9:g} ns reaches the pin "
                               f"{(first - released) * 1e9:.2f} ns after SLEEP, inside the timing rule; the bench is not valid")
        if len(after) < 2:
            continue
        ready = waves.cross("v(ready)", vdd / 2, "rise", fall, after[1].time)
        gap = after[1].time - max(after[0].time, ready)
        if gap < stimulus.SECOND_AFTER - 1e-12:
            raise MeasureError(f"the second clock after the wake at {fall * 1e9:g} ns comes {gap * 1e9:.2f} ns after "
                               f"READY and the first clock, inside the timing rule; the bench is not valid")


def energy(waves, sequence, report):
    """Energy per write and read pair from the macro's own supplies, split by supply and by operation."""
    vdd = supply(waves)
    start, stop = sequence.clocks[0].time - 2e-9, sequence.stop
    supplies = {"vdd": "vvdd", "vddm": "vvddm", "vret": "vvret"}
    for pin, source in supplies.items():
        waves.columns[f"power_{pin}"] = waves[f"v({pin})"] * current(waves, source)
    waves.columns["power"] = sum(waves.columns[f"power_{pin}"] for pin in supplies)
    pairs = sum(1 for clock in sequence.clocks if clock.op == "write")
    if not pairs or pairs != sum(1 for clock in sequence.clocks if clock.op == "read"):
        raise MeasureError("the energy sequence must hold as many reads as writes")
    figures = {"e_pair_pj": waves.integral("power", start, stop) / pairs * 1e12}
    for pin in supplies:
        figures[f"e_pair_{pin}_pj"] = waves.integral(f"power_{pin}", start, stop) / pairs * 1e12
    edges = [clock.time - 2e-9 for clock in sequence.clocks] + [stop]
    for op in ("read", "write"):
        spent = sum(waves.integral("power", edges[i], edges[i + 1])
                    for i, clock in enumerate(sequence.clocks) if clock.op == op)
        figures[f"e_{op}_pj"] = spent / pairs * 1e12
    figures["errors"] = read_errors(waves, sequence, vdd, report)
    return figures


BENCHES = {"checkerboard": checkerboard, "checkerboard_short": checkerboard_short, "access": access,
           "rbl_margin": rbl_margin, "retention": retention, "retention_readback": retention, "wake": wake,
           "energy": energy}
WAVE_FILES = {"access": ["wave_trim.txt", "wave_below.txt", "wave_code7.txt"]}


def usage(text):
    """ngspice's analysis seconds and peak program size in MB, from the statistics that rusage prints."""
    elapsed = re.findall(r"Total (?:elapsed|analysis) time \(seconds\) =\s*([0-9.]+)", text)
    size = re.findall(r"Maximum ngspice program size =\s*([0-9.]+) MB", text)
    if not elapsed or not size:
        raise MeasureError("the run log has no ngspice time or memory statistics")
    return {"ngspice_seconds": float(elapsed[-1]), "ngspice_peak_mb": float(size[-1])}


def run(bench, folder, out=sys.stdout):
    if bench not in BENCHES:
        raise MeasureError(f"no measure for bench {bench}; known: {', '.join(BENCHES)}")
    sequence = stimulus.SEQUENCES[bench]()
    runs = [read(pathlib.Path(folder) / name) for name in WAVE_FILES.get(bench, ["wave.txt"])]
    report = []
    figures = BENCHES[bench](runs if len(runs) > 1 else runs[0], sequence, report)
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run log {log}")
    figures |= usage(log.read_text(errors="replace"))
    for line in report:
        print(f"* {line}", file=out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.measure")
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        run(arguments.bench, arguments.dir)
    except (WaveError, MeasureError, stimulus.SequenceError) as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
