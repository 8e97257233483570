# ============================================================================
# trim.py : production trim, model search and transistor confirmation
# ============================================================================

import argparse
import json
import pathlib
import re
import subprocess
import sys

from . import model, trim_record
from .rst import table
from .trim_bench import DIE_SEED, search

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/resumeram.toml"
STORE = ROOT / "trim" / "record.json"
REPORT = ROOT / "doc" / "trim_record.rst"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class TrimError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# runs through signoff
# ---------------------------------------------------------------------------

def simulate(bench, corners, at, jobs, reuse=False):
    """Runs one bench at each corner's own supply and temperature (or those given) and returns each corner's
    run folder. Corners that share conditions run in one signoff sim call."""
    groups = {}
    for corner in corners:
        vdd = at.get("vdd", trim_record.CONDITIONS[corner][0])
        temp = at.get("temp", trim_record.CONDITIONS[corner][1])
        groups.setdefault((vdd, temp), []).append(corner)
    folders = {}
    for (vdd, temp), members in groups.items():
        out = ROOT / "build" / "trim" / bench / f"vdd{vdd}_temp{temp}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(members), "-j", str(jobs),
                   "--out", str(out), "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
        if not reuse:
            print("trim: " + " ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT)
        for corner in members:
            found = sorted(out.glob(f"spec/{bench}/{corner}_*"))
            if len(found) != 1:
                raise TrimError(f"expected one run folder of {bench} at {corner} in {out}, found {len(found)}")
            folders[corner] = found[0]
    return folders


def printed(folder, names):
    """Figures that a run printed, from its logs; every name asked for must be there exactly once."""
    values = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line)
            if found and found.group(1) in names:
                if found.group(1) in values:
                    raise TrimError(f"{found.group(1)} is printed twice in {folder}")
                values[found.group(1)] = float(found.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError(f"{folder} printed no {', '.join(missing)}")
    return values


def confirm(folder, codes):
    """Sense slack of the weakest column and the read's result at each code, from the trim table run."""
    names = [f"slack_weak_c{code}" for code in codes] + [f"read_ok_c{code}" for code in codes]
    values = printed(folder, names)
    return {code: {"slack_weak_ns": values[f"slack_weak_c{code}"], "read_ok": int(values[f"read_ok_c{code}"]),
                   "passes": values[f"slack_weak_c{code}"] > 0 and values[f"read_ok_c{code}"] > 0}
            for code in codes}


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

def load_store():
    if not STORE.is_file():
        return {}
    return json.loads(STORE.read_text())


def notes(store):
    lines = []
    for corner in trim_record.CORNERS:
        entry = store.get(corner)
        if entry is None:
            lines.append(f"{corner}: no trim run recorded; code 1 kept from the trim table.")
            continue
        lines.append(f"{corner}: code {entry['code']} at {entry['vdd']} V, {entry['temp']} C; model passes "
                     f"{', '.join(map(str, entry['model_passing'])) or 'no code'}.")
    return lines


def write_report(store):
    rows = []
    for corner in trim_record.CORNERS:
        entry = store.get(corner)
        if entry is None:
            rows.append((corner, "", "", "", "", "not run", ""))
            continue
        checked = ", ".join(f"{code}: {'pass' if result['passes'] else 'fail'} ({result['slack_weak_ns']:+.2f} ns)"
                            for code, result in sorted(entry["transistors"].items(), key=lambda item: int(item[0])))
        failing = entry["model_highest_failing"]
        rows.append((corner, f"{entry['vdd']} V {entry['temp']} C", str(entry["code"]),
                     " ".join(map(str, entry["model_passing"])) or "none",
                     str(failing) if failing is not None else "none", checked, entry["outcome"]))
    headers = ("Corner", "Conditions", "Code", "Model passes", "Model fails up to", "Transistors (slack)", "Outcome")

    text = [".. " + "=" * 75, ".. trim_record.rst : production trim record, generated by make trim", ".. " + "=" * 75, "",
            "=" * 21, "Production trim record", "=" * 21, "",
            "Generated by `make trim` (resumeram/trim.py) from trim/record.json; rerun it rather than editing.",
            "",
            f"Each corner's code comes from March C- on the model (Python error model, block simulations at the "
            f"corner) for one die drawn with seed {DIE_SEED}: the smallest passing code plus one guard step, at most "
            "7. The codes named in the last columns were then run on transistors in the trim_table bench, the "
            "critical column through the schematic decoder and timer with a bench-only cell weakened to 4.4 sigma "
            "of read current and the sense offsets of the weakest column of 99 % of dice. That cell is weaker than "
            "the die's own weakest, so a pass there covers the die. A code passes on transistors when that "
            "column's slack is positive and the read returns the written word.", "",
            "The table below gives the record.", "", *table(headers, rows), ""]
    REPORT.write_text("\n".join(text))


# ---------------------------------------------------------------------------
# one corner
# ---------------------------------------------------------------------------

def trim_corner(corner, vdd, temp, inputs, table):
    files = list(inputs.rglob("model_inputs.json"))
    if len(files) != 1:
        raise TrimError(f"the model_inputs run at {corner} left {len(files)} input files")
    path = model.ReadPath(model.load(files[0]))
    code, passing, failing = search(path, model.Die(DIE_SEED))
    if code is None:
        raise TrimError(f"no code passes March C- on the model at {corner}, not even code 7")
    checks = {code, max(code - 1, 0)} | ({failing} if failing is not None else set())
    results = confirm(table, range(8))
    tried = {each: results[each] for each in sorted(checks)}
    outcome = "confirmed"
    while not results[code]["passes"]:
        if code == 7:
            outcome = "code 7 fails on transistors"
            break
        code += 1
        tried[code] = results[code]
        outcome = f"raised to {code} on transistors"
    if failing is None:
        outcome += "; no code fails on the model, so no failing code could be shown"
    elif results[failing]["passes"]:
        outcome += f"; code {failing} fails on the model but passes on transistors"
    return {"vdd": vdd, "temp": temp, "code": code, "model_passing": passing, "model_highest_failing": failing,
            "transistors": {str(each): result for each, result in tried.items()}, "outcome": outcome}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.trim")
    parser.add_argument("--corner", default="ss", help="a corner, or several with commas between them")
    parser.add_argument("--vdd", type=float, help="supply, for a single corner only")
    parser.add_argument("--temp", type=float, help="temperature, for a single corner only")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the last runs in build/trim again")
    arguments = parser.parse_args(argv)
    corners = arguments.corner.split(",")
    unknown = [corner for corner in corners if corner not in trim_record.CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(trim_record.CORNERS)}")
    if len(corners) > 1 and (arguments.vdd is not None or arguments.temp is not None):
        parser.error("--vdd and --temp apply to a single corner")
    at = {}
    if arguments.vdd is not None:
        at["vdd"] = arguments.vdd
    if arguments.temp is not None:
        at["temp"] = int(arguments.temp) if arguments.temp.is_integer() else arguments.temp
    store = load_store()
    failed = False
    try:
        inputs = simulate("model_inputs", corners, at, arguments.jobs, arguments.reuse)
        tables = simulate("trim_table", corners, at, arguments.jobs, arguments.reuse)
        codes = trim_record.read_codes()
        for corner in corners:
            vdd = at.get("vdd", trim_record.CONDITIONS[corner][0])
            temp = at.get("temp", trim_record.CONDITIONS[corner][1])
            entry = trim_corner(corner, vdd, temp, inputs[corner], tables[corner])
            store[corner] = entry
            codes[corner] = entry["code"]
            failed |= "code 7 fails" in entry["outcome"]
            print(f"trim: {corner} code {entry['code']}, {entry['outcome']}")
    except (TrimError, model.ModelError, trim_record.RecordError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    STORE.write_text(json.dumps(store, indent=1, sort_keys=True) + "\n")
    trim_record.write_codes(codes, notes(store))
    write_report(store)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
