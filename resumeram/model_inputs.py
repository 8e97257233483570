# ============================================================================
# model_inputs.py : block measurements for the read-path error model
# ============================================================================

import argparse
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT  = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STATE = ROOT / "benches" / "common" / "column_state.inc"

PARALLEL     = 2
RUN_SECONDS  = 600
DEFAULT_SEED = 7
STEP         = 0.01
TRIM_CODES   = 8

WIRE_NETS = {"c_rbl_wire": "RBL[0]", "c_rblr_wire": "RBLR", "c_rwl_wire": "RWL[0]", "c_rwlr_wire": "RWLR"}

# ngspice reads these from the run folder; they are the lines of signoff's own
# .spiceinit that change results (the kit models need the hsa behaviour)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines of an ngspice log that void a run. Warnings about the second seed
# option are expected, since the seeded decks set theirs ahead of the header.
FAILURE = re.compile(r"^\s*(error|fatal)\b|\bmeasure\b.*\bfailed\b|\bmeas\w*\b.*\bout of interval\b|"
                     r"\btimestep too small\b|\bsingular matrix\b|\bno such vector\b|"
                     r"\bunknown (subckt|model|device)\b|\bcould not find\b|\bnot found\b|"
                     r"\bsimulation\(s\) aborted\b", re.IGNORECASE)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class InputError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"not a SPICE number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise InputError(f"not a finite number: {text!r}")
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_body(text, name):
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise InputError(f"subckt {name} defined twice in the netlist")
            inside = True
            body.append(line)
        elif inside and keyword == ".ends":
            inside = False
            body.append(".ends")
        elif inside:
            body.append(line)
    if not body:
        raise InputError(f"no .subckt {name} in the netlist")
    if inside:
        raise InputError(f".subckt {name} has no .ends")
    return body


def net_capacitance(text, net, subckt="array"):
    """Sum of every capacitor of a subckt with the net on one side, in F."""
    total, count = 0.0, 0
    for line in subckt_body(text, subckt)[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise InputError(f"capacitor line too short: {line}")
        if net in (words[1], words[2]):
            total += spice_number(words[3])
            count += 1
    if count == 0:
        raise InputError(f"no extracted capacitor on {net} in .subckt {subckt}")
    return total


def cell_devices(text, name="bitcell_devices"):
    """The bitcell's transistors without its wiring capacitors, whose share is in the array's wires."""
    body = subckt_body(text, "bitcell")
    devices = [line for line in body[1:-1] if line[0].lower() in "xm"]
    if not devices:
        raise InputError("the bitcell subckt holds no transistor")
    ports = body[0].split()[2:]
    return "\n".join([f".subckt {name} " + " ".join(ports), *devices, f".ends {name}", ""])


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def fill(template, values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise InputError(f"deck placeholder {{{{{key}}}}} has no value")
        return str(values[key])
    return re.sub(r"\{\{(\w+)\}\}", replace, template)


def check_log(text, name):
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise InputError(f"{name}: ngspice reports: " + " | ".join(bad[:5]))
    if f"{name} = done" not in text:
        raise InputError(f"{name}: the control block did not finish")


def read_table(path, columns, rows=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path.name}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path.name}: {max(0, len(lines) - 1)} rows")
    header = lines[0]
    if len(header) != len(columns) + 1:
        raise InputError(f"{path.name}: {len(header)} columns where {len(columns) + 1} were written")
    body = lines[1:]
    if any(len(line) != len(header) for line in body):
        raise InputError(f"{path.name}: a row has the wrong number of values")
    try:
        table = np.array([[float(value) for value in line] for line in body])
    except ValueError as error:
        raise InputError(f"{path.name}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path.name}: NaN or infinite value")
    if rows is not None and len(table) != rows:
        raise InputError(f"{path.name}: {len(table)} rows where {rows} were expected")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path.name}: the scale is not increasing")
    return {"scale": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(columns)}}


class Run:
    def __init__(self, name, template, folder, values):
        self.name = name
        self.template = template
        self.deck = folder / f"{name}.sp"
        self.log = folder / f"{name}.log"
        self.deck.write_text(fill((DECKS / f"{template}.sp").read_text(), values))
        self.started = time.monotonic()
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT)

    def poll(self):
        code = self.process.poll()
        if code is None and time.monotonic() - self.started > RUN_SECONDS:
            self.process.kill()
            self.process.wait()
            raise InputError(f"{self.name}: no result after {RUN_SECONDS} s")
        return code

    def result(self):
        text = self.log.read_text(errors="replace")
        if self.process.returncode != 0:
            tail = " | ".join(text.strip().splitlines()[-3:])
            raise InputError(f"{self.name}: ngspice exit code {self.process.returncode} ({tail})")
        check_log(text, self.template)
        return text


class Job:
    """A deck to run once the results in needs are in, whose parse uses the results in uses."""

    def __init__(self, template, needs, values, parse, uses=(), name=None):
        self.template, self.needs, self.values, self.parse = template, needs, values, parse
        self.uses = tuple(needs) + tuple(uses)
        self.name = name or template


def run_all(jobs, folder):
    """Run the decks, at most PARALLEL at a time, each once the results it needs are in."""
    results, running, finished, waiting = {}, {}, {}, {job.name: job for job in jobs}
    try:
        while waiting or running or finished:
            for name in [name for name, job in waiting.items() if all(need in results for need in job.needs)]:
                if len(running) >= PARALLEL:
                    break
                job = waiting.pop(name)
                running[name] = (job, Run(name, job.template, folder, job.values(results)))
            done = [name for name, (_, run) in running.items() if run.poll() is not None]
            for name in done:
                job, run = running.pop(name)
                finished[name] = (job, run.result())
            for name in [name for name, (job, _) in finished.items() if all(use in results for use in job.uses)]:
                job, log = finished.pop(name)
                results[name] = job.parse(log, results)
            if not done and not running and not finished and waiting:
                raise InputError("decks wait on results that no deck gives: " + " ".join(waiting))
            if not done:
                time.sleep(0.2)
    finally:
        for _, run in running.values():
            run.process.kill()
            run.process.wait()
    return results


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def crossing(time_axis, wave, level, edge, after=None):
    """First time after a given one that a wave crosses a level in one direction, interpolated."""
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (wave - level) >= 0
    start = 1 if after is None else max(1, int(np.searchsorted(time_axis, after)))
    for index in range(start, len(wave)):
        if above[index] and not above[index - 1]:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return float(time_axis[index - 1] + fraction * (time_axis[index] - time_axis[index - 1]))
    where = "" if after is None else f" after {after * 1e9:.3f} ns"
    raise InputError(f"no {edge} through {level:.4f}{where}")


def level_crossing(axis, wave, level, edge):
    """The axis value where a swept curve crosses a level (the trip of a DC sweep)."""
    return crossing(axis, wave, level, edge)


def charge_over(time_axis, current, start, end):
    keep = (time_axis > start) & (time_axis < end)
    times = np.concatenate([[start], time_axis[keep], [end]])
    values = np.concatenate([[np.interp(start, time_axis, current)], current[keep], [np.interp(end, time_axis, current)]])
    return float(np.trapezoid(values, times))


def sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1))


# ---------------------------------------------------------------------------
# Deck results
# ---------------------------------------------------------------------------

CURRENTS  = ("i_stack", "i_read_other", "i_read0", "i_replica_stacks", "i_replica_other")
CHARGES   = ("column", "replica", *(f"trim{code}" for code in range(TRIM_CODES)))
PATH      = ("clk", "rwl0", "rwlr", "rbl", "rblr", "preb", "sae", "so", "q", "rbl_late", "so_late", "q_late",
             "q_fall", "q_rise", "replica_so", "det", "i_sae")
SAMPLES   = {"mismatch_dc": 24, "sae_chain": 16, "hold": 24}
WORDLINE_LEVELS = 45
WAVE_STEP = 10e-12
RAMP_START = 0.5e-9
SETTLE     = 1e-9


def sweep_points(vdd):
    return int(round(vdd / STEP)) + 1


def parse_dc(folder, vdd):
    points = sweep_points(vdd)
    table = read_table(folder / "dc_currents.txt", CURRENTS, rows=points)
    if np.max(np.abs(table["scale"] - STEP * np.arange(points))) > 1e-6:
        raise InputError("dc_currents.txt: the sweep is not 0 to VDD in 10 mV steps")
    fine = read_table(folder / "dc_trip.txt", ("so",))
    trip = level_crossing(fine["scale"], fine["so"], vdd / 2, "fall")
    return {"v": STEP * np.arange(points), **{name: table[name] for name in CURRENTS}, "trip": trip}


def parse_wordline(folder, vdd):
    """Stack current against RBL (columns) at each wordline level (rows), 0 to VDD in equal steps."""
    points = sweep_points(vdd)
    table = read_table(folder / "dc_wordline.txt", [f"level{i}" for i in range(WORDLINE_LEVELS)], rows=points)
    levels = vdd * np.arange(WORDLINE_LEVELS) / (WORDLINE_LEVELS - 1)
    currents = np.array([table[f"level{i}"] for i in range(WORDLINE_LEVELS)])
    if not np.all(np.diff(currents[:, -1]) >= -1e-12):
        raise InputError("dc_wordline: the stack current does not grow with the wordline level")
    return {"w": levels.tolist(), "i_stack_wl": currents.tolist()}


def wordline_wave(time_axis, wave, clk, vdd, stop):
    """A wordline from just before it starts to rise until stop, on an even grid, times from the CLK edge."""
    start = crossing(time_axis, wave, 0.01 * vdd, "rise", clk) - 0.05e-9
    grid = np.arange(start, stop, WAVE_STEP)
    return {"t": (grid - clk).tolist(), "v": np.interp(grid, time_axis, wave).tolist()}


def parse_mismatch(folder, vdd, trip):
    count = SAMPLES["mismatch_dc"]
    points = sweep_points(vdd)
    cells = read_table(folder / "mismatch_cells.txt", [f"cell{i}" for i in range(count)], rows=points)
    stages = read_table(folder / "mismatch_trips.txt", [f"stage{i}" for i in range(count)], rows=points)
    trips = [level_crossing(stages["scale"], stages[f"stage{i}"], vdd / 2, "fall") for i in range(count)]
    level = (vdd + trip) / 2
    currents = np.array([np.interp(level, cells["scale"], cells[f"cell{i}"]) for i in range(count)])
    if np.any(currents <= 0):
        raise InputError("mismatch_dc: a read stack carries no current at (VDD + trip)/2")
    if np.ptp(trips) == 0 or np.ptp(currents) == 0:
        raise InputError("mismatch_dc: every instance is the same, so mismatch is off")
    return {"trip_sigma": sigma(trips), "read_sigma_ln": sigma(np.log(currents))}


def parse_charge(folder, vdd, trip):
    static = read_table(folder / "charge_dc.txt", CHARGES, rows=sweep_points(vdd))
    ramp = read_table(folder / "charge_ramp.txt", ("v", *CHARGES))
    time_axis, volts = ramp["scale"], ramp["v"]
    end = crossing(time_axis, volts, trip, "fall")
    swing = vdd - trip
    # the ammeter current flows into the bitline, so the charge given up is its negative
    capacitance = {}
    for name in CHARGES:
        dynamic = ramp[name] - np.interp(volts, static["scale"], static[name])
        capacitance[name] = -charge_over(time_axis, dynamic, RAMP_START - 0.1e-9, end) / swing
    codes = [capacitance[f"trim{code}"] - capacitance["trim0"] for code in range(TRIM_CODES)]
    return {"c_rbl_devices": capacitance["column"], "c_rblr_devices": capacitance["replica"],
            "c_trim_unit": codes[1], "c_trim_codes": codes}


def parse_path(folder, vdd, trip):
    waves = read_table(folder / "path.txt", PATH)
    time_axis = waves["scale"]
    half = vdd / 2

    def edge(name, kind, after=SETTLE, level=half):
        try:
            return crossing(time_axis, waves[name], level, kind, after)
        except InputError as error:
            raise InputError(f"path: {name} {error}") from None

    clk = edge("clk", "rise")
    rwl, rwlr = edge("rwl0", "rise"), edge("rwlr", "rise")
    data_trip, replica_trip = edge("rbl", "fall", rwl, trip), edge("rblr", "fall", rwlr, trip)
    sae = edge("sae", "rise", clk)
    close = edge("sae", "fall", sae)
    late_so = edge("so_late", "rise", rwl)

    # SAE load from the charge into its stages over the rising edge
    start, top = edge("sae", "rise", clk, 0.01 * vdd), edge("sae", "rise", sae, 0.99 * vdd)
    c_sae_load = charge_over(time_axis, waves["i_sae"], start, top) / (np.interp(top, time_axis, waves["sae"])
                                                                      - np.interp(start, time_axis, waves["sae"]))

    # slope of RBLR at the trip, from the points 20 mV either side
    above, below = edge("rblr", "fall", rwlr, trip + 0.02), edge("rblr", "fall", rwlr, trip - 0.02)

    # wordlines as driven into their loads, and the bitlines where their discharge starts
    stop = min(time_axis[-1], close + 0.5e-9)
    rwl_wave, rwlr_wave = (wordline_wave(time_axis, waves[name], clk, vdd, stop) for name in ("rwl0", "rwlr"))
    rbl_start = float(np.interp(clk + rwl_wave["t"][0], time_axis, waves["rbl"]))
    rblr_start = float(np.interp(clk + rwlr_wave["t"][0], time_axis, waves["rblr"]))
    return {
        "rwl_wave":        rwl_wave,
        "rwlr_wave":       rwlr_wave,
        "rbl_start":       rbl_start,
        "rblr_start":      rblr_start,
        "t_clk_rwl":       rwl - clk,
        "t_clk_rwlr":      rwlr - clk,
        "t_replica_sae":   sae - replica_trip,
        "t_sae_width":     close - sae,
        "t_sae_q_rise":    edge("q_rise", "rise", sae) - sae,
        "t_sae_q_fall":    edge("q_fall", "fall", sae) - sae,
        "t_stage":         edge("so", "rise", data_trip) - data_trip,
        "t_so_q":          edge("q_late", "rise", late_so) - late_so,
        "t_rwl_trip_sim":  data_trip - rwl,
        "t_rwlr_trip_sim": replica_trip - rwlr,
        "rblr_slope":      0.04 / (below - above),
        "c_sae_load":      c_sae_load,
    }


def parse_sae_chain(folder, vdd, trip):
    count = SAMPLES["sae_chain"]
    waves = read_table(folder / "sae_chain.txt", ("ramp", *(f"sae{i}" for i in range(count))))
    time_axis = waves["scale"]
    start = crossing(time_axis, waves["ramp"], trip, "fall")
    delays = [crossing(time_axis, waves[f"sae{i}"], vdd / 2, "rise", start) - start for i in range(count)]
    return {"t_replica_sae_sigma": sigma(delays), "t_replica_sae_mean": float(np.mean(delays))}


def snm_lobes(u, forced_q, forced_qb):
    """Smaller lobe of one butterfly: forced_q and forced_qb are (Q, QB) pairs of the two sweeps."""
    root = math.sqrt(2.0)
    along_a = (forced_q[0] + forced_q[1]) / root
    along_b = (forced_qb[0] + forced_qb[1]) / root
    gap = along_a - along_b
    low = u < 0
    if not low.any() or low.all():
        raise InputError("hold: the sweep does not span both lobes")
    return min(np.max(gap[low]), np.max(-gap[~low])) / root


def parse_hold(folder, tag, vret):
    count = SAMPLES["hold"]
    names = [f"{node}{i}" for i in range(count) for node in ("q", "qb")]
    sweep_q = read_table(folder / f"hold_q_{tag}.txt", names)
    sweep_qb = read_table(folder / f"hold_qb_{tag}.txt", names)
    u = sweep_q["scale"]
    if len(u) < 100 or len(sweep_qb["scale"]) != len(u) or np.max(np.abs(sweep_qb["scale"] - u)) > 1e-9:
        raise InputError(f"hold at {vret} V: the two sweeps do not match")
    snm = []
    for i in range(count):
        # a cell near its retention limit swings only 70 to 80 % of VRET, so half is taken as a failed run
        span = sweep_q[f"qb{i}"][0] - sweep_q[f"qb{i}"][-1]
        if span < 0.5 * vret:
            raise InputError(f"hold at {vret} V: cell {i} does not flip along the sweep")
        snm.append(snm_lobes(u, (sweep_q[f"q{i}"], sweep_q[f"qb{i}"]), (sweep_qb[f"q{i}"], sweep_qb[f"qb{i}"])))
    return {"mean": float(np.mean(snm)), "sigma": sigma(snm)}


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputError("not set: " + " ".join(missing) + " (run the runner as a signoff command bench)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).is_file():
            raise InputError(f"{name}: no file {os.environ[name]}")
    seed = os.environ.get("SIGNOFF_SEED") or str(DEFAULT_SEED)
    if not seed.isdigit() or int(seed) < 1:
        raise InputError(f"SIGNOFF_SEED: not a positive integer: {seed}")
    return {"corner": os.environ["SIGNOFF_CORNER"], "vdd": spice_number(os.environ["SIGNOFF_VDD"]),
            "temp": spice_number(os.environ["SIGNOFF_TEMP"]), "seed": int(seed),
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]), "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"])}


def jobs(env, folder, wires, hold_levels):
    vdd = env["vdd"]
    common = {"header": env["header"].resolve(), "netlist": env["netlist"].resolve(),
              "cell_devices": folder / "cell_devices.spice", "out": folder, "seed": env["seed"],
              "vdd_stop": f"{vdd + STEP / 10:.6g}", "half": f"{vdd / 2:.6g}"}

    def values(**extra):
        return lambda results: {**common, **{key: value(results) if callable(value) else value
                                              for key, value in extra.items()}}

    trip = lambda results: results["dc_currents"]["trip"]
    path_values = values(state=STATE, t_stop="36n", c_rwl_quiet=f"{wires['c_rwl_wire'] + 35e-15:.6g}",
                         **{key: f"{value:.6g}" for key, value in wires.items()})

    def chain_values(results):
        path = results["path"]
        ramp_end = RAMP_START + vdd / path["rblr_slope"]
        cross = RAMP_START + (vdd - results["dc_currents"]["trip"]) / path["rblr_slope"]
        return {**common, "t_ramp_end": f"{ramp_end:.6g}", "c_sae_load": f"{path['c_sae_load']:.6g}",
                "t_stop": f"{cross + 3 * path['t_replica_sae'] + path['t_sae_width']:.6g}"}

    listed = [
        Job("path", (), path_values, lambda log, results: parse_path(folder, vdd, trip(results)),
            uses=("dc_currents",)),
        Job("dc_currents", (), values(), lambda log, results: parse_dc(folder, vdd)),
        Job("dc_wordline", (), values(), lambda log, results: parse_wordline(folder, vdd)),
        Job("charge", (), values(), lambda log, results: parse_charge(folder, vdd, trip(results)),
            uses=("dc_currents",)),
        Job("mismatch_dc", (), values(), lambda log, results: parse_mismatch(folder, vdd, trip(results)),
            uses=("dc_currents",)),
        Job("sae_chain", ("path", "dc_currents"), chain_values,
            lambda log, results: parse_sae_chain(folder, vdd, trip(results))),
    ]
    for vret in hold_levels:
        tag = f"{vret:g}"
        listed.append(Job("hold", (), values(vret=f"{vret:g}", umax=f"{vret / math.sqrt(2):.6g}", tag=tag),
                          lambda log, results, tag=tag, vret=vret: parse_hold(folder, tag, vret), name=f"hold_{tag}"))
    return listed


def finish(results, env, wires, hold_levels, seconds):
    dc, path = results["dc_currents"], results["path"]
    out = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
           "v": dc["v"].tolist(),
           "i_stack": dc["i_stack"].tolist(), "i_read_other": dc["i_read_other"].tolist(),
           "i_read0": dc["i_read0"].tolist(), "i_replica_stacks": dc["i_replica_stacks"].tolist(),
           "i_replica_other": dc["i_replica_other"].tolist(), "k": 8, "trip": dc["trip"],
           **results["mismatch_dc"], **wires, **results["charge"],
           **{key: value for key, value in path.items() if key.startswith("t_")},
           "rwl_wave": path["rwl_wave"], "rwlr_wave": path["rwlr_wave"],
           "rbl_start": path["rbl_start"], "rblr_start": path["rblr_start"], **results["dc_wordline"],
           "t_replica_sae_sigma": results["sae_chain"]["t_replica_sae_sigma"]}
    if hold_levels:
        holds = [results[f"hold_{vret:g}"] for vret in hold_levels]
        out["hold"] = {"vret": list(hold_levels), "snm_mean": [hold["mean"] for hold in holds],
                       "snm_sigma": [hold["sigma"] for hold in holds]}
    out["seconds"] = seconds
    check_finite(out)
    return out


def check_finite(value, key="OUT"):
    if isinstance(value, dict):
        for name, item in value.items():
            check_finite(item, name)
    elif isinstance(value, list):
        if not value:
            raise InputError(f"{key}: empty list")
        for item in value:
            check_finite(item, key)
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise InputError(f"{key}: not finite ({value})")
    elif not isinstance(value, str):
        raise InputError(f"{key}: unexpected value {value!r}")


def hold_list(text):
    try:
        levels = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of volts: {text}") from None
    if not levels or any(not 0.1 <= level <= 2.0 for level in levels):
        raise argparse.ArgumentTypeError(f"VRET levels out of range: {text}")
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.model_inputs")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--hold", type=hold_list, default=[], metavar="VRET,...")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        env = environment()
        folder = (env["dir"] / "model_inputs").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        netlist = env["netlist"].read_text()
        wires = {key: net_capacitance(netlist, net) for key, net in WIRE_NETS.items()}
        (folder / "cell_devices.spice").write_text(cell_devices(netlist))
        results = run_all(jobs(env, folder, wires, args.hold), folder)
        out = finish(results, env, wires, args.hold, time.monotonic() - started)
    except InputError as error:
        print(f"model_inputs: {error}", file=sys.stderr)
        return 1
    args.out.write_text(json.dumps(out, indent=1) + "\n")
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"model_inputs: {args.out} at {out['corner']}, {out['seconds']:.1f} s, largest run {peak:.0f} MB")
    print(f"seconds = {out['seconds']:.1f}")
    print(f"peak_mb = {peak:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
