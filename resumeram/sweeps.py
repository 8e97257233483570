# ============================================================================
# sweeps.py : Vmin and failure-rate records on the model
# ============================================================================

import argparse
import json
import math
import pathlib
import subprocess
import sys

from . import model, trim_record
from .rst import table
from .trim_bench import DIE_SEED

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/resumeram.toml"
SUPPLIES = (0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
CYCLE = 20e-9
FLOOR = 1e-12
REPORT = ROOT / "doc" / "sweeps.rst"
DATA = ROOT / "doc" / "sweeps"


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# block simulations through signoff
# ---------------------------------------------------------------------------

def simulate(bench, out, jobs, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(trim_record.CORNERS), "-j", str(jobs),
               "--out", str(out)]
    if at:
        command += ["--at", at]
    print("sweeps: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)


def failures(out):
    """The reason that each run without inputs gave, by its run folder's name."""
    reasons = {}
    for log in sorted(pathlib.Path(out).glob("spec/*/*/command.log")):
        if (log.parent / "model_inputs.json").is_file():
            continue
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("model_inputs:")]
        reasons[log.parent.name] = lines[-1].removeprefix("model_inputs:").strip() if lines else "no reason printed"
    return reasons


def collect(out):
    """Inputs of every run that finished, by corner and VDD; a run that failed leaves no inputs and is listed."""
    found = {}
    for path in sorted(pathlib.Path(out).rglob("model_inputs.json")):
        try:
            data = model.load(path)
        except model.ModelError as error:
            print(f"sweeps: {path}: {error}", file=sys.stderr)
            continue
        found[(data["corner"], round(data["vdd"], 3))] = json.loads(path.read_text())
    return found


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

def supply_record(found, codes, reasons=None):
    """March C- at the 20 ns cycle: a supply passes when no cell misreads and Q is valid before the next clock."""
    reasons = reasons or {}
    rows, rates = [], []
    die = model.Die(DIE_SEED)
    for corner in trim_record.CORNERS:
        passing = []
        for vdd in SUPPLIES:
            inputs = found.get((corner, vdd))
            if inputs is None:
                reason = next((text for name, text in reasons.items() if name == f"{corner}_vdd_{vdd}"), "")
                rows.append({"corner": corner, "vdd": vdd, "result": f"block run failed: {reason}".rstrip(": ")})
                continue
            path = model.ReadPath(inputs)
            code = codes[corner]
            access = path.access(code)
            reads = model.march_passes(path, die, code)
            passes = reads and access < CYCLE
            if passes:
                passing.append(vdd)
            result = "pass" if passes else ("fail, access beyond the cycle" if reads else "fail, misread")
            rows.append({"corner": corner, "vdd": vdd, "code": code, "access_ns": access * 1e9, "result": result})
            for each in model.CODES:
                rate = model.failure_rates(path, each)
                rates.append({"corner": corner, "vdd": vdd, "code": each, "cell": rate["cell"], "die": rate["die"]})
        # Vmin is the lowest supply from which every higher supply passes too
        vmin = None
        for vdd in sorted(SUPPLIES, reverse=True):
            if vdd not in passing:
                break
            vmin = vdd
        rows.append({"corner": corner, "vmin": vmin})
    return rows, rates


def hold_record(found):
    rows = []
    die = model.Die(DIE_SEED)
    for corner in trim_record.CORNERS:
        entries = [inputs for (name, _), inputs in found.items() if name == corner and "hold" in inputs]
        if not entries:
            rows.append({"corner": corner, "vmin_hold": None, "result": "no hold run"})
            continue
        hold = entries[0]["hold"]
        lowest = None
        for vret in sorted(hold["vret"], reverse=True):
            if not model.hold_passes(hold, vret, die):
                break
            lowest = vret
        rows.append({"corner": corner, "vmin_hold": lowest,
                     "cells": [(vret, model.hold_failure(hold, vret)) for vret in sorted(hold["vret"])]})
    return rows


def probability(value):
    return f"{value:.1e}" if value >= FLOOR else f"< {FLOOR:.0e}"


def write(supply_rows, rates, hold_rows, codes):
    DATA.mkdir(parents=True, exist_ok=True)
    with open(DATA / "failure_rate.csv", "w") as out:
        out.write("# generated by make sweeps (resumeram/sweeps.py): Python error model, block simulations\n")
        out.write("corner,vdd,code,cell_fail,die_fail\n")
        for rate in rates:
            out.write(f"{rate['corner']},{rate['vdd']},{rate['code']},{rate['cell']:.4e},{rate['die']:.4e}\n")
    vmins = {row["corner"]: row["vmin"] for row in supply_rows if "vmin" in row}
    holds = {row["corner"]: row for row in hold_rows}
    def yielding(row):
        """Lowest VRET from which fewer than 1 % of dice lose a cell at every higher level."""
        lowest = None
        for vret, cell in sorted(row.get("cells", []), reverse=True):
            if 1 - (1 - cell) ** 256 >= 0.01:
                break
            lowest = vret
        return f"{lowest:.2f} V" if lowest is not None else "none"

    summary = [(corner, str(codes[corner]), f"{vmins[corner]:.1f} V" if vmins[corner] else "none",
                f"{holds[corner]['vmin_hold']:.2f} V" if holds[corner].get("vmin_hold") else "none",
                yielding(holds[corner]))
               for corner in trim_record.CORNERS]
    detail = [(row["corner"], f"{row['vdd']:.1f}", str(row.get("code", "")),
               f"{row['access_ns']:.2f}" if "access_ns" in row else "", row["result"])
              for row in supply_rows if "vdd" in row]
    nominal = {corner: vdd for corner, (vdd, _) in trim_record.CONDITIONS.items()}
    code_rows = []
    for corner in trim_record.CORNERS:
        values = {rate["code"]: rate["die"] for rate in rates if rate["corner"] == corner and rate["vdd"] == nominal[corner]}
        code_rows.append((corner, *(probability(values[code]) if code in values else "" for code in model.CODES)))
    hold_detail = []
    for row in hold_rows:
        for vret, cell in row.get("cells", []):
            hold_detail.append((row["corner"], f"{vret:.2f}", probability(cell), probability(1 - (1 - cell) ** 256)))
    text = [".. " + "=" * 75, ".. sweeps.rst : Vmin and failure-rate records, generated by make sweeps", ".. " + "=" * 75, "",
            "=" * 28, "Vmin and failure-rate record", "=" * 28, "",
            "Generated by `make sweeps` (resumeram/sweeps.py); rerun it rather than editing. Every figure comes "
            "from the Python error model, fed by the model's block simulations at each corner and supply "
            "(schematic periphery and bitcells, with the extracted array's wire capacitance). The die is drawn "
            f"with seed {DIE_SEED}, and each corner reads at its recorded trim code.", "",
            "1. Vmin", "=" * 7, "",
            "The lowest VDD is the lowest supply of the sweep from which March C- passes on the model at every "
            "higher supply, at the 20 ns cycle: no cell misreads and Q is valid before the next clock. The lowest VRET is the lowest retention supply at which March C-, with a sleep at "
            "VRET after each element, passes on the model's hold failures for that die, and the last column gives the "
            "lowest VRET at which fewer than 1 % of dice lose a cell (section 3). The model holds no write or decode "
            "failure, so a supply at which the periphery or the bench's own kit buffers stop working shows only "
            "as a block run that failed, with the reason that it gave. "
            "The table below gives them.", "",
            *table(("Corner", "Code", "Lowest VDD", "Lowest VRET", "VRET for 99 % of dice"), summary), "",
            "The supply sweep behind the first column is given below.", "",
            *table(("Corner", "VDD V", "Code", "Access ns", "March C-"), detail), "",
            "2. Failure rate against trim code", "=" * 33, "",
            "The probability that a die of 256 cells holds a cell that misreads a 1, at each code and the "
            "corner's own supply, is given below. It integrates each cell's read current, each column's sense "
            "offset and each die's replica and SAE chain mismatch. Values below "
            f"{FLOOR:.0e} are shown as such. doc/sweeps/failure_rate.csv holds every supply.", "",
            *table(("Corner", *(f"Code {code}" for code in model.CODES)), code_rows), "",
            "3. Hold failure against VRET", "=" * 28, "",
            "The probability that a cell, and a die of 256 cells, loses its state in sleep is given below, from "
            "the hold SNM's mean and sigma over the model's seeded bitcell runs.", "",
            *(table(("Corner", "VRET V", "Cell", "Die"), hold_detail) if hold_detail else ["No hold run finished."]),
            ""]
    REPORT.write_text("\n".join(text))
    plot(rates, nominal)


def plot(rates, nominal):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(4, 3), dpi=100)
    for corner in trim_record.CORNERS:
        points = sorted((rate["code"], max(rate["die"], FLOOR)) for rate in rates
                        if rate["corner"] == corner and rate["vdd"] == nominal[corner])
        if points:
            axes.semilogy([code for code, _ in points], [value for _, value in points], marker="o", label=corner)
    if all(rate["die"] < FLOOR for rate in rates if rate["vdd"] == nominal[rate["corner"]]):
        axes.text(3.5, 1e-6, f"every corner and code below {FLOOR:.0e}", ha="center", fontsize=8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Die failure probability")
    axes.set_ylim(FLOOR / 2, 2)
    axes.legend(fontsize=7)
    figure.tight_layout()
    (ROOT / "doc" / "plots").mkdir(parents=True, exist_ok=True)
    figure.savefig(ROOT / "doc" / "plots" / "failure_rate.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.sweeps")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the last runs in build/sweeps again")
    arguments = parser.parse_args(argv)
    out = ROOT / "build" / "sweeps"
    if not arguments.reuse:
        simulate("model_inputs", out / "supply", arguments.jobs, "vdd=" + ",".join(map(str, SUPPLIES)))
        simulate("model_hold", out / "hold", arguments.jobs)
    try:
        codes = trim_record.read_codes()
        supply = collect(out / "supply")
        hold = collect(out / "hold")
        if not supply:
            raise SweepError("no supply run left model inputs")
        supply_rows, rates = supply_record(supply, codes, failures(out / "supply"))
        write(supply_rows, rates, hold_record(hold), codes)
    except (SweepError, model.ModelError, trim_record.RecordError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    print(f"sweeps: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
