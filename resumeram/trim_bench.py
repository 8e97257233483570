# ============================================================================
# trim_bench.py : model trim search at a corner against the record
# ============================================================================

import argparse
import json
import pathlib
import sys
import time

from . import model, trim_record
from .model_bench import BenchError, block_inputs, environment

# one die for every corner, so that the record follows from the corner alone
DIE_SEED = 1


def search(path, die):
    """Trim code of the die, the passing codes, and the highest code that fails on the model (None if none)."""
    code, passing = model.trim_search(path, die)
    failing = [each for each in model.CODES if each not in passing]
    return code, passing, max(failing) if failing else None


def figures(path, die, recorded):
    code, passing, failing = search(path, die)
    rates = {each: model.failure_rates(path, each) for each in (0, recorded, 6)}
    result = {"trim_code": code if code is not None else -1, "trim_recorded": recorded,
              "trim_mismatch": abs(code - recorded) if code is not None else 8,
              "trim_covered": int(code is not None), "passing_codes": len(passing),
              "highest_failing_code": failing if failing is not None else -1,
              "model_access_ns": path.access(recorded) * 1e9,
              "model_sae_ns": path.sae(recorded) * 1e9,
              "model_trim_step_ps": path.segments(recorded)["trim_step"] * 1e12}
    for each, rate in rates.items():
        result[f"die_fail_code{each}_pct"] = rate["die"] * 100
    result["cell_fail_code0"] = rates[0]["cell"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resumeram.trim_bench")
    parser.parse_args(argv)
    started = time.time()
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        recorded = trim_record.read_codes().get(corner)
        if recorded is None:
            raise BenchError(f"corner {corner} has no entry in the trim record")
        path = model.ReadPath(block_inputs(folder))
        result = figures(path, model.Die(DIE_SEED), recorded)
    except (BenchError, model.ModelError, trim_record.RecordError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    (folder / "trim_search.json").write_text(json.dumps(result, indent=1))
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
