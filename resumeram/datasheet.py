# ============================================================================
# datasheet.py : datasheet tables from a sign-off run and the trim record
# ============================================================================

import argparse
import json
import pathlib
import re
import sys

from . import trim_record
from .rst import table

ROOT = pathlib.Path(__file__).resolve().parent.parent

# row, what it is, netlist
ROWS = (("function_typical", "Checkerboard errors, 16 words", "extracted core"),
        ("function_corners", "Short checkerboard errors with sleep", "extracted core"),
        ("access_time", "Access time, CLK to valid Q", "extracted core"),
        ("hold_snm", "Hold SNM at 0.7 V, mean - 3 sigma of 40", "extracted bitcell"),
        ("hold_snm_0v6", "Hold SNM at 0.6 V, mean - 3 sigma of 40", "extracted bitcell", "at least 40, stretch", "mV"),
        ("rbl_margin", "Read-bitline margin, 15 opposite cells", "extracted core"),
        ("retention_current", "Retention current from VRET", "extracted core"),
        ("periphery_leakage", "Periphery leakage from VDD in sleep", "extracted core", "reported", "nA"),
        ("wake_time", "Wake, SLEEP fall to first valid Q", "extracted core"),
        ("energy_pair", "Energy of a write and read pair", "extracted core"),
        ("model_access", "Model access time against transistors", "model and extracted core"),
        ("sense_slack", "SAE after the slowest data trip", "extracted core"),
        ("headroom_at_switch", "Read-stack headroom at the sense switch", "extracted core"),
        ("read_cycle_recovery", "RBL and RBLR recovery at code 7", "extracted core"),
        ("trim_code6_yield", "Dice misreading at code 6", "model"),
        ("bist_bench", "Self-test bench failures", "RTL"),
        ("bist_setup_slack", "Controller setup slack, slow and fast", "routed controller"),
        ("bist_hold_slack", "Controller hold slack, slow and fast", "routed controller"))
# rows of command benches with no corner, which signoff files under tt
CORNERLESS = {"RTL": "Icarus", "routed controller": "slow and fast Liberty"}
TINY = 1e-12
FIGURE = re.compile(r"^\s*([-+0-9.eE]+)\s*(\S*)\s*\((at (?:most|least) [-+0-9.eE]+)\)\s*at (.*?)(;|$)")
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class DatasheetError(RuntimeError):
    pass


def results(report):
    """The worst figure of each row; stretch and reported rows, which the report keeps only as figures, give
    no corner."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    rows = []
    for name, label, netlist, *stretch in ROWS:
        if stretch:
            value = report["figures"].get(f"spec.{name}")
            if value is None:
                raise DatasheetError(f"the report has no figure of {name}")
            rows.append((label, stretch[0], f"{value:.4g}", stretch[1], "", netlist, "reported"))
            continue
        item = items.get(name)
        if item is None:
            raise DatasheetError(f"the report has no row {name}")
        found = FIGURE.match(item["text"])
        if not found:
            raise DatasheetError(f"row {name} reads {item['text']!r}, which gives no figure")
        value, unit, limit, where = found.group(1), found.group(2), found.group(3), found.group(4)
        state = {"pass": "met"}.get(item["status"], "not met")
        if netlist in CORNERLESS:
            where = CORNERLESS[netlist]
        number = float(value)
        shown = f"< {TINY:.0e}" if 0 < abs(number) < TINY else f"{number:.4g}"
        rows.append((label, limit, shown, unit, where.strip(), netlist, state))
    return table(("Figure", "Limit", "Worst", "Unit", "Where", "Netlist", "State"), rows)


def model_corners(folder):
    rows = []
    for corner in trim_record.CORNERS:
        logs = sorted(pathlib.Path(folder).glob(f"spec/trim/{corner}*/command.log"))
        logs = [log for log in logs if log.parent.name == corner] or logs[:1]
        if not logs:
            raise DatasheetError(f"no trim bench run at {corner} in {folder}")
        values = {}
        for line in logs[0].read_text().splitlines():
            found = PRINTED.match(line.strip())
            if found:
                values[found.group(1)] = float(found.group(2))
        for key in ("trim_code", "model_access_ns", "model_sae_ns", "model_trim_step_ps"):
            if key not in values:
                raise DatasheetError(f"{logs[0]} printed no {key}")
        rows.append((corner, f"{values['trim_code']:.0f}", f"{values['model_access_ns']:.2f}",
                     f"{values['model_sae_ns']:.2f}", f"{values['model_trim_step_ps']:.1f}"))
    return table(("Corner", "Code", "Access ns", "SAE ns", "Trim step ps"), rows)


def trim_codes(store):
    codes = trim_record.read_codes()
    rows = []
    for corner in trim_record.CORNERS:
        entry = store.get(corner)
        checked = ", ".join(f"{code} {'passes' if result['passes'] else 'fails'}"
                            for code, result in sorted(entry["transistors"].items())) if entry else "not run"
        passing = " ".join(map(str, entry["model_passing"])) if entry else ""
        rows.append((corner, str(codes[corner]), passing, checked))
    return table(("Corner", "Code", "Codes passing on the model", "Transistor checks"), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.datasheet")
    parser.add_argument("run", type=pathlib.Path, help="a signoff run folder, such as build/signoff/resumeram")
    arguments = parser.parse_args(argv)
    try:
        report_path = arguments.run / "report.json"
        if not report_path.is_file():
            raise DatasheetError(f"no report at {report_path}")
        report = json.loads(report_path.read_text())
        store_path = ROOT / "trim" / "record.json"
        store = json.loads(store_path.read_text()) if store_path.is_file() else {}
        banner = ".. generated by resumeram/datasheet.py from a signoff run and trim/record.json"
        outputs = {"datasheet_results.inc": results(report), "datasheet_model.inc": model_corners(arguments.run),
                   "datasheet_trim.inc": trim_codes(store)}
    except (DatasheetError, trim_record.RecordError, json.JSONDecodeError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, lines in outputs.items():
        (ROOT / "doc" / name).write_text("\n".join([banner, "", *lines, ""]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
