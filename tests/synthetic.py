# ============================================================================
# synthetic.py : ideal macro waveforms for the measurement tests
# ============================================================================

import numpy

from resumeram import stimulus

VDD = 1.2
STEP = 0.05e-9


def grid(stop):
    return numpy.arange(0.0, stop + STEP / 2, STEP)


def ramp(time, start, level_from, level_to, width=0.2e-9):
    share = numpy.clip((time - start) / width, 0.0, 1.0)
    return level_from + share * (level_to - level_from)


def macro(sequence, access=3e-9, skew=None, flips=None, vdd=VDD):
    """Pins of an ideal macro: CLK from the sequence, Q moving access seconds after each read's clock edge.

    skew maps a bit to extra delay, flips maps a read index to a mask of bits read wrong."""
    time = grid(sequence.stop)
    columns = {"v(vdd)": numpy.full_like(time, vdd)}
    clock = numpy.zeros_like(time)
    for edge in sequence.clocks:
        clock = numpy.maximum(clock, ramp(time, edge.time, 0, vdd) - ramp(time, edge.time + edge.high, 0, vdd))
    columns["v(clk)"] = clock
    sleep = numpy.zeros_like(time)
    for rise, fall in sequence.sleep:
        sleep = numpy.maximum(sleep, ramp(time, rise, 0, vdd) - ramp(time, fall, 0, vdd))
    columns["v(sleep)"] = sleep
    columns["v(ready)"] = vdd - sleep
    skew = skew or {}
    flips = flips or {}
    words = [(0.0, sequence.q_start)]
    for index, entry in enumerate(sequence.reads()):
        words.append((entry.clock.time + 0.1e-9, entry.expected ^ flips.get(index, 0)))
    for bit in range(stimulus.BITS):
        values = numpy.full_like(time, vdd * (sequence.q_start >> bit & 1))
        for start, word in words[1:]:
            level = vdd * (word >> bit & 1)
            moment = start + access + skew.get(bit, 0.0)
            values = numpy.where(time >= moment, 0.0, values) + numpy.where(time >= moment, ramp(time, moment, values, level), 0.0)
        columns[f"v(q{bit})"] = values
    return time, columns


def write(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    for i, moment in enumerate(time):
        lines.append(" ".join([f"{moment:.6e}", *(f"{columns[name][i]:.6e}" for name in names)]))
    path.write_text("\n".join(lines) + "\n")
    return path
