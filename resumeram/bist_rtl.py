# ============================================================================
# bist_rtl.py : March C- controller bench in Icarus and its figures
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/resumeram_model.sv", "rtl/bist_march.sv", "benches/bist_tb.sv"]
CASES = "tests/cases/bist_faults.txt"
TOP = "bist_tb"
OUTPUTS = ["mem_ce", "mem_we", "mem_a", "mem_d", "busy", "done", "pass", "fail_valid", "fail_addr", "fail_bit"]
GOOD_VERDICTS = {"passed", "detected"}
BAD_VERDICTS = {"false_alarm", "undetected", "mislocated", "rule", "timeout", "inconsistent"}
COMPILE_SECONDS = 120
RUN_SECONDS = 300

RESET_LINE   = re.compile(r"reset output=(\w+) value=([01xzXZ]+) unknown=([01])")
UNKNOWN_LINE = re.compile(r"unknown output=(\w+) time=[\d.]+")
BREACH_LINE  = re.compile(r"breach time=[\d.]+ sleep=[01xzXZ] ready=[01xzXZ]")
MODEL_LINE   = re.compile(r"resumeram_model: .+")
CASE_LINE    = re.compile(r"case name=(\w+) scenario=(\w+) fault=(\w+) result=(\w+) fail_addr=(\d+) "
                          r"fail_bit=(\d+) violations=(\d+) cycles=(\d+) verdict=(\w+)")
END_LINE     = re.compile(r"bench_end cases=(\d+) failures=(\d+) unknown=(\d+)")


class BenchError(ValueError):
    pass


# ---------------------------------------------------------------------------
# case list
# ---------------------------------------------------------------------------

def read_cases(path):
    names = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7 or not all(field.isdigit() for field in fields[3:]):
            raise BenchError(f"{path}:{number}: a case needs a name, a scenario, a kind and four numbers")
        names.append(fields[0])
    if not names:
        raise BenchError(f"{path}: no cases")
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: case names repeat")
    return names


# ---------------------------------------------------------------------------
# log
# ---------------------------------------------------------------------------

def parse(text, names):
    """Counts of failed cases and unknown outputs from the bench's output, which must be complete."""
    reset_outputs = {}
    unknown_later = 0
    cases = []
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        if end is not None:
            raise BenchError(f"line {number} after the bench's last line: {line!r}")
        if match := RESET_LINE.fullmatch(line):
            name, value, flagged = match.groups()
            if name in reset_outputs:
                raise BenchError(f"line {number}: output {name} checked twice at reset")
            unknown = bool(re.search("[xzXZ]", value))
            if unknown != (flagged == "1"):
                raise BenchError(f"line {number}: {name} reads {value} but is flagged unknown={flagged}")
            reset_outputs[name] = unknown
        elif match := UNKNOWN_LINE.fullmatch(line):
            if match.group(1) not in OUTPUTS:
                raise BenchError(f"line {number}: no output {match.group(1)}")
            unknown_later += 1
        elif BREACH_LINE.fullmatch(line) or MODEL_LINE.fullmatch(line):
            pass
        elif match := CASE_LINE.fullmatch(line):
            verdict = match.group(9)
            if verdict not in GOOD_VERDICTS | BAD_VERDICTS:
                raise BenchError(f"line {number}: verdict {verdict} is not one of the bench's")
            cases.append((match.group(1), verdict, match.group(4), int(match.group(5)), int(match.group(6))))
        elif match := END_LINE.fullmatch(line):
            end = tuple(int(group) for group in match.groups())
        else:
            raise BenchError(f"line {number} not understood: {line!r}")

    if sorted(reset_outputs) != sorted(OUTPUTS):
        raise BenchError(f"reset test covers {sorted(reset_outputs)}, not every output")
    if end is None:
        raise BenchError("the bench stopped before its last line")
    ran = [case[0] for case in cases]
    if ran != list(names):
        missing = [name for name in names if name not in ran]
        raise BenchError(f"cases run differ from the list (missing: {missing or 'none'}, run: {len(ran)})")

    failures = sum(verdict in BAD_VERDICTS for _, verdict, *_ in cases)
    unknown = sum(reset_outputs.values()) + unknown_later
    if end != (len(cases), failures, unknown):
        raise BenchError(f"bench totals {end} disagree with its lines {(len(cases), failures, unknown)}")
    return {"failures": failures, "unknown_outputs": unknown, "cases": cases}


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def run(folder, cases):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bist_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"iverilog failed or warned (exit {compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image), f"+cases={cases}"], capture_output=True, text=True,
                               timeout=RUN_SECONDS, cwd=folder)
    (folder / "bist_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise BenchError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stdout[-2000:]}{simulated.stderr}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="March C- controller bench")
    parser.add_argument("--cases", default=str(ROOT / CASES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "bist_rtl")))
    parser.add_argument("--log", help="judge an existing bench log instead of running Icarus")
    options = parser.parse_args(argv)

    try:
        names = read_cases(options.cases)
        if options.log:
            text = pathlib.Path(options.log).read_text()
        else:
            text = run(pathlib.Path(options.folder), options.cases)
        figures = parse(text, names)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bist_rtl: {error}", file=sys.stderr)
        return 1

    for name, verdict, result, address, bit_index in figures["cases"]:
        where = f" at word {address} bit {bit_index}" if result == "fail" else ""
        print(f"{name}: {verdict}{where}")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
