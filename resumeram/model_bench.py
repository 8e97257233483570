# ============================================================================
# model_bench.py : model against the extracted transistors, by segment
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

from . import measure, model, stimulus, trim_record
from .model_inputs import SPICEINIT
from .rst import table
from .waves import WaveError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
ACCESS_DECK = ROOT / "benches" / "access.sp"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# segments held to the model's error budget, in % of the transistors' access time
BUDGET = {"clk_to_rwl": 4.0, "rwl_to_trip": 6.0, "trim_step": 3.0, "sae_to_q": 2.0}


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# ---------------------------------------------------------------------------
# inputs from the block simulations
# ---------------------------------------------------------------------------

def block_inputs(folder):
    out = folder / "model_inputs.json"
    done = subprocess.run([sys.executable, "-m", "resumeram.model_inputs", str(out)], cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"the model's block simulations failed (exit {done.returncode})")
    return model.load(out)


# ---------------------------------------------------------------------------
# transistors: the access bench's deck on the extracted core
# ---------------------------------------------------------------------------

def kit_cells(text, out):
    """Writes the kit's standard cells that a deck instantiates, which a command bench's netlist lacks."""
    if not KIT_CELLS.is_file():
        raise BenchError(f"no standard-cell netlist at {KIT_CELLS}")
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\b", text))
    library = KIT_CELLS.read_text()
    found = []
    for name in sorted(wanted):
        cell = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not cell:
            raise BenchError(f"the kit has no cell {name}")
        found.append(cell.group(0))
    out.write_text("\n".join(found) + "\n")


def access_deck(header, netlist, cells):
    """The access bench's deck with the corner's header and netlist, and its includes made absolute."""
    lines = ACCESS_DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {cells}"]
    # the access bench's third run, back-to-back reads at code 7, is not compared
    start = lines.index("alterparam trim_offset = 7")
    stop = next(index for index, line in enumerate(lines) if line.startswith("wrdata wave_code7.txt"))
    lines = lines[:start] + [line for line in lines[start:stop] if line.startswith("rusage")] + lines[stop + 1:]
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line)
        if found:
            line = f".include {(ACCESS_DECK.parent / found.group(1)).resolve()}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def transistor_read(folder):
    run = folder / "transistors"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / "access.sp"
    text = access_deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), run / "kit_cells.spice")
    included = "".join(pathlib.Path(line.split()[1]).read_text() for line in text.splitlines()
                       if line.startswith(".include") and "libs.tech" not in line and "cells.spice" not in line
                       and pathlib.Path(line.split()[1]).is_file())
    kit_cells(text + included, run / "kit_cells.spice")
    deck.write_text(text)
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"the transistor run failed; see {run / 'run.log'}")
    return [read(run / name) for name in ("wave_trim.txt", "wave_below.txt")]


def transistor_segments(trimmed, below):
    """Segments of the transistor run at the trimmed code, in s, as the model names them. The access time and
    the segments along its path come from the read with the latest Q edge, rising or falling; the bitline,
    the trip to SAE and the trim step come from the slowest read that discharges a bitline."""
    sequence = stimulus.access()
    vdd = measure.supply(trimmed)
    trip = measure.trip_level(trimmed, vdd)
    slowest = discharging = None
    for entry in sequence.reads():
        if entry.expected == entry.previous:
            continue
        start = measure.clock_edge(trimmed, entry.clock, vdd)
        rwl = trimmed.cross(f"v(xmacro.rwl{entry.clock.address})", vdd / 2, "rise", start, entry.sample)
        rwlr = trimmed.cross("v(xmacro.rwlr)", vdd / 2, "rise", start, entry.sample)
        replica = trimmed.cross("v(xmacro.rblr)", trip, "fall", rwlr, entry.sample)
        sae = trimmed.cross("v(xmacro.sae)", vdd / 2, "rise", rwlr, entry.sample)
        edges = measure.q_edges(trimmed, entry, vdd, start)
        last = max(edges["rise"] + edges["fall"])
        read = {"clk_to_rwl": rwl - start, "clk_to_rwlr": rwlr - start, "rwlr_to_replica_trip": replica - rwlr,
                "replica_trip_to_sae": sae - replica, "sae_to_q": last - sae, "access": last - start}
        if slowest is None or read["access"] > slowest["access"]:
            slowest = read
        if entry.expected:
            split = measure.access_split(trimmed, entry, vdd)
            # the step is read on RBLR, because the replica-to-SAE gates vary by tens of ps from read to read
            start_below = measure.clock_edge(below, entry.clock, vdd)
            rwlr_below = below.cross("v(xmacro.rwlr)", vdd / 2, "rise", start_below, entry.sample)
            replica_below = below.cross("v(xmacro.rblr)", trip, "fall", rwlr_below, entry.sample)
            bitline = {"rwl_to_trip": split["rwl_to_trip"], "trip_to_sae": split["trip_to_sae"],
                       "trim_step": (replica - rwlr) - (replica_below - rwlr_below)}
            if discharging is None or bitline["rwl_to_trip"] > discharging["rwl_to_trip"]:
                discharging = bitline
    if slowest is None or discharging is None:
        raise BenchError("the access run needs reads that move Q both ways and discharge a bitline")
    return slowest | discharging


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def compare(predicted, measured):
    figures = {}
    for name in predicted:
        unit, scale = ("ps", 1e12) if name == "trim_step" else ("ns", 1e9)
        figures[f"model_{name}_{unit}"] = predicted[name] * scale
        figures[f"tran_{name}_{unit}"] = measured[name] * scale
        figures[f"{name}_error_pct"] = abs(predicted[name] - measured[name]) / measured["access"] * 100
    figures["access_error_pct"] = abs(predicted["access"] - measured["access"]) / measured["access"] * 100
    figures["segments_within_budget"] = int(all(figures[f"{name}_error_pct"] <= limit for name, limit in BUDGET.items()))
    return figures


# ---------------------------------------------------------------------------
# agreement table for the documents
# ---------------------------------------------------------------------------

SEGMENTS = (("clk_to_rwl", "CLK pin to RWL"), ("clk_to_rwlr", "CLK pin to RWLR"), ("rwl_to_trip", "RWL to RBL trip"),
            ("rwlr_to_replica_trip", "RWLR to RBLR trip"), ("replica_trip_to_sae", "RBLR trip to SAE"),
            ("trip_to_sae", "RBL trip to SAE"), ("sae_to_q", "SAE to Q"), ("trim_step", "trim step"),
            ("access", "access time"))


def agreement(log, corner):
    """An rst table of the model bench's segments from the lines that it printed."""
    values = {}
    for line in pathlib.Path(log).read_text().splitlines():
        found = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    rows = []
    for name, label in SEGMENTS:
        unit = "ps" if name == "trim_step" else "ns"
        keys = (f"model_{name}_{unit}", f"tran_{name}_{unit}", f"{name}_error_pct")
        missing = [key for key in keys if key not in values]
        if missing:
            raise BenchError(f"{log} lacks {', '.join(missing)}")
        budget = f"{BUDGET[name]:.0f}" if name in BUDGET else ("15" if name == "access" else "")
        rows.append((f"{label} ({unit})", f"{values[keys[0]]:.3f}", f"{values[keys[1]]:.3f}",
                     f"{values[keys[2]]:.2f}", budget))
    headers = ("Segment", "Model", "Transistors", "Error %", "Budget %")
    return "\n".join([f".. generated by make model (resumeram/model_bench.py) from the model bench at {corner}", "",
                      *table(headers, rows), ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.model_bench")
    parser.add_argument("--report", nargs=2, metavar=("LOG", "OUT"), help="write the agreement table of a run")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    if arguments.report:
        try:
            pathlib.Path(arguments.report[1]).write_text(agreement(arguments.report[0], arguments.corner))
        except (BenchError, OSError) as error:
            print(f"model bench: {error}", file=sys.stderr)
            return 1
        return 0
    started = time.time()
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        code = trim_record.read_codes()[corner] if corner in trim_record.CORNERS else None
        if code is None:
            raise BenchError(f"corner {corner} has no entry in the trim record")
        path = model.ReadPath(block_inputs(folder))
        predicted = path.segments(code)
        measured = transistor_segments(*transistor_read(folder))
        figures = compare(predicted, measured)
    except (BenchError, model.ModelError, trim_record.RecordError, WaveError, measure.MeasureError,
            stimulus.SequenceError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
