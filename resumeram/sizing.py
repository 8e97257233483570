# ============================================================================
# sizing.py : W/L of the read stack, replica and headers by IC
# ============================================================================

import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from resumeram import char

MIN_WIDTH_UM = 0.42
GRID_UM      = 0.01
VRET         = 0.7


@dataclass
class Target:
    device:  str      # name in the sizing table
    sweep:   str      # char sweep that gives n and u0Cox
    corner:  str
    idsmax:  float    # A
    curve:   str      # "stack", "lo" or "hi": where the operating current per square is read
    vgs:     float    # V, operating gate drive
    length:  float    # um, chosen L
    reason:  str


def aspect_ratio(idsmax, ic, n, u0cox, phi_t):
    """W/L = IDSMAX / (2 IC n u0Cox phiT^2)."""
    if not all(math.isfinite(value) and value > 0 for value in (idsmax, ic, n, u0cox, phi_t)):
        raise ValueError("sizing inputs must be positive and finite")
    return idsmax / (2.0 * ic * n * u0cox * phi_t ** 2)


def snap(value):
    return math.ceil(value / GRID_UM - 1e-9) * GRID_UM


def width_and_length(ratio, length):
    """W at the chosen L; below the kit's minimum W, W is held there and L follows."""
    width = snap(ratio * length)
    if width >= MIN_WIDTH_UM:
        return width, length
    return MIN_WIDTH_UM, round(math.floor(MIN_WIDTH_UM / ratio / GRID_UM) * GRID_UM, 2)


def operating_ic(results, target):
    """IC at the operating bias: current per square read from the sweep, over IS per square."""
    device = results[target.sweep]
    if target.curve == "stack":
        stack = results["replica_stack"]
        per_square = char.current_at(stack, target.vgs) / (stack["w_um"] / (stack["l_um"] / 2.0))
    else:
        sweep = device["sweep"]
        column = "id_hi" if target.curve == "hi" else "id_lo"
        current = math.exp(np.interp(target.vgs, sweep["vgs"], np.log(sweep[column])))
        per_square = current / (device["w_um"] / device["l_um"])
    return per_square / device["ispec_square"]


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

# The VRET header carries 300 nA at a drop of phiT/4, so its saturated weak-inversion current is
# 300 nA / (1 - exp(-1/4)). It is sized at sf 70 C, where its 0.7 V gate drive is weakest when hot.
RETENTION_CURRENT = 300e-9
VRET_SATURATED    = RETENTION_CURRENT / (1.0 - math.exp(-0.25))

TARGETS = (
    Target("read_lower",  "read_lower",  "ss", 22e-6,          "stack", 1.1, 0.30,
           "RBL's 32 fC to the trip in 1.9 ns (2.5 ns less the RWL rise) with the cell 3 sigma (24 %) weak"),
    Target("read_upper",  "read_upper",  "ss", 22e-6,          "stack", 1.1, 0.30,
           "same stack current, own n at VSB"),
    Target("replica",     "read_lower",  "ss", 22e-6,          "stack", 1.1, 0.30,
           "the read stack device itself"),
    Target("header_vdd",  "header_vdd",  "ss", 300e-6,         "lo",    1.1, 0.18,
           "16 reads and 16 writes, 300 uA at a 50 mV drop"),
    Target("header_vret", "header_vret", "sf", VRET_SATURATED, "hi",    VRET, 0.18,
           "300 nA at phiT/4 drop with a 0.7 V gate drive"),
)


def size(char_root, targets=TARGETS):
    char_root = pathlib.Path(char_root)
    cache = {}
    rows = []
    for target in targets:
        if target.corner not in cache:
            cache[target.corner] = char.extract_dir(char_root / target.corner)
        results = cache[target.corner]
        device = results[target.sweep]
        ic = operating_ic(results, target)
        ratio = aspect_ratio(target.idsmax, ic, device["n"], device["u0cox"], device["phi_t"])
        width, length = width_and_length(ratio, target.length)
        rows.append({"target": target, "ic": ic, "n": device["n"], "u0cox": device["u0cox"],
                     "ratio": ratio, "width": width, "length": length})
    return rows


def format_table(rows):
    header = (f"{'device':<12} {'corner':<6} {'IDSMAX uA':>10} {'IC':>7} {'n':>6} "
              f"{'u0Cox uA/V2':>12} {'W/L':>8} {'W um':>7} {'L um':>6}")
    lines = [header, "-" * len(header)]
    for row in rows:
        target = row["target"]
        lines.append(
            f"{target.device:<12} {target.corner:<6} {1e6 * target.idsmax:>10.3f} {row['ic']:>7.3f} "
            f"{row['n']:>6.3f} {1e6 * row['u0cox']:>12.1f} {row['ratio']:>8.3f} "
            f"{row['width']:>7.2f} {row['length']:>6.2f}")
    return "\n".join(lines)


def main(argv):
    root = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path("build/char")
    try:
        rows = size(root)
    except (char.SweepError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
