# ============================================================================
# char.py : slope, m0, DIBL and specific current from ID-VGS sweeps
# ============================================================================

import math
import pathlib
import sys

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
COLUMNS          = ("vgs", "vsb", "vds_lo", "id_lo", "vds_hi", "id_hi", "temp", "w_um", "l_um")
MIN_POINTS       = 20
FIT_HALF_WIDTH   = 2
FIT_FLOOR        = 1e-4

# Sweep files written by the char decks, in table order
DEVICES = ("read_lower", "read_upper", "replica_stack", "header_vdd", "header_vret", "pfet_lmin")


class SweepError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def load_sweep(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty sweep")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path}: columns missing: {' '.join(missing)}")
    rows = lines[1:]
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    if any(len(row) != len(header) for row in rows):
        raise SweepError(f"{path}: truncated row")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise SweepError(f"{path}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: NaN or infinite value")

    sweep = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(sweep["vgs"]) <= 0):
        raise SweepError(f"{path}: VGS is not strictly increasing")
    for name in ("vsb", "vds_lo", "vds_hi", "temp", "w_um", "l_um"):
        if np.ptp(sweep[name]) > 1e-6 * max(1.0, abs(sweep[name][0])):
            raise SweepError(f"{path}: {name} is not constant")
    if np.any(sweep["id_lo"] <= 0) or np.any(sweep["id_hi"] <= 0):
        raise SweepError(f"{path}: drain current not positive")
    if not 0 < sweep["vds_lo"][0] < sweep["vds_hi"][0]:
        raise SweepError(f"{path}: VDS values out of order")
    return {name: (values[0] if name not in ("vgs", "id_lo", "id_hi") else values)
            for name, values in sweep.items()}


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def local_slopes(vgs, current):
    """dVGS / dlog10(ID) from a short least-squares fit around each point."""
    log_current = np.log10(current)
    slopes = np.full(len(vgs), np.inf)
    for index in range(FIT_HALF_WIDTH, len(vgs) - FIT_HALF_WIDTH):
        window = slice(index - FIT_HALF_WIDTH, index + FIT_HALF_WIDTH + 1)
        gain = np.polyfit(vgs[window], log_current[window], 1)[0]
        if gain > 0:
            slopes[index] = 1.0 / gain
    return slopes


def ekv_log_shape(vgs, vt0, n, phi_t):
    """log of ln^2(1 + exp((VGS - VT0) / (2 n phiT))), the saturated charge-based current over IS."""
    return 2.0 * np.log(np.logaddexp(0.0, (vgs - vt0) / (2.0 * n * phi_t)))


def fit_ekv(vgs, current, phi_t):
    """IS, VT0 and n of the saturated curve, fitted on log(ID) from 1e-4 of the top current upward."""
    keep = current >= FIT_FLOOR * current[-1]
    if np.count_nonzero(keep) < MIN_POINTS // 2:
        raise SweepError("too few points in the working range")
    v = vgs[keep]
    log_current = np.log(current[keep])

    def search(n_values, vt0_values):
        best = (math.inf, None, None, None)
        for n in n_values:
            shape = ekv_log_shape(v[None, :], vt0_values[:, None], n, phi_t)
            log_is = np.mean(log_current[None, :] - shape, axis=1)
            error = np.sum((log_current[None, :] - shape - log_is[:, None]) ** 2, axis=1)
            index = int(np.argmin(error))
            if error[index] < best[0]:
                best = (error[index], math.exp(log_is[index]), vt0_values[index], n)
        return best

    # coarse grid, then a fine one around the best point
    _, _, vt0, n = search(np.arange(1.0, 3.5, 0.02), np.arange(-0.2, vgs[-1] + 0.4, 0.004))
    _, ispec, vt0, n = search(np.arange(max(1.0, n - 0.03), n + 0.03, 0.001),
                              np.arange(vt0 - 0.006, vt0 + 0.006, 0.0002))
    return ispec, vt0, n


def vgs_at_current(vgs, current, target, start):
    """First VGS at or above index start where ID crosses target, log-interpolated."""
    log_current = np.log(current)
    log_target = math.log(target)
    for index in range(start, len(vgs) - 1):
        if log_current[index] <= log_target <= log_current[index + 1]:
            span = log_current[index + 1] - log_current[index]
            fraction = 0.0 if span == 0 else (log_target - log_current[index]) / span
            return vgs[index] + fraction * (vgs[index + 1] - vgs[index])
    for index in range(start, 0, -1):
        if log_current[index - 1] <= log_target <= log_current[index]:
            span = log_current[index] - log_current[index - 1]
            fraction = 0.0 if span == 0 else (log_target - log_current[index - 1]) / span
            return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])
    raise SweepError(f"current {target:.3e} A not reached")


def extract(sweep):
    vgs = sweep["vgs"]
    phi_t = thermal_voltage(sweep["temp"])
    aspect = sweep["w_um"] / sweep["l_um"]

    # slope and m0 on the saturated curve
    slopes = local_slopes(vgs, sweep["id_hi"])
    steepest = int(np.argmin(slopes))
    if not np.isfinite(slopes[steepest]):
        raise SweepError("no rising current in the sweep")
    slope_v = slopes[steepest]
    n = slope_v / (phi_t * math.log(10.0))

    # DIBL at the weak-inversion current of the steepest point
    # The low-VDS curve is divided by (1 - exp(-VDS/phiT)) so that only the barrier shift remains.
    reference = sweep["id_hi"][steepest]
    id_lo_saturated = sweep["id_lo"] / (1.0 - math.exp(-sweep["vds_lo"] / phi_t))
    id_hi_saturated = sweep["id_hi"] / (1.0 - math.exp(-sweep["vds_hi"] / phi_t))
    vgs_lo = vgs_at_current(vgs, id_lo_saturated, reference, steepest)
    vgs_hi = vgs_at_current(vgs, id_hi_saturated, reference, steepest)
    dibl = (vgs_lo - vgs_hi) / (sweep["vds_hi"] - sweep["vds_lo"])

    # specific current and threshold from a charge-based fit over the working range
    ispec, vt0, n_fit = fit_ekv(vgs, sweep["id_hi"], phi_t)

    ispec_square = ispec / aspect
    return {
        "w_um":           sweep["w_um"],
        "l_um":           sweep["l_um"],
        "vsb":            sweep["vsb"],
        "temp":           sweep["temp"],
        "phi_t":          phi_t,
        "slope_mv_dec":   1e3 * slope_v,
        "n":              n,
        "m0":             n - 1.0,
        "dibl_mv_v":      1e3 * dibl,
        "n_fit":          n_fit,
        "vt0":            vt0,
        "ispec_square":   ispec_square,
        "u0cox":          ispec_square / (2.0 * n * phi_t ** 2),
        "id_full":        sweep["id_hi"][-1],
        "vgs_full":       vgs[-1],
        "ic_full":        sweep["id_hi"][-1] / ispec,
        "ispec":          ispec,
        "sweep":          sweep,
    }


def current_at(result, vgs):
    sweep = result["sweep"]
    return math.exp(np.interp(vgs, sweep["vgs"], np.log(sweep["id_hi"])))


def extract_dir(directory, devices=DEVICES):
    directory = pathlib.Path(directory)
    return {device: extract(load_sweep(directory / f"{device}.txt")) for device in devices}


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def format_table(corner, results):
    header = (f"{'corner':<6} {'device':<14} {'W um':>6} {'L um':>5} {'VSB V':>6} {'T C':>4} "
              f"{'S mV/dec':>9} {'m0':>6} {'n':>6} {'DIBL mV/V':>10} {'n fit':>6} {'VT0 V':>6} {'IS nA/sq':>9} "
              f"{'u0Cox uA/V2':>12} {'ID@VDD uA':>10} {'IC@VDD':>7}")
    lines = [header, "-" * len(header)]
    for device, r in results.items():
        lines.append(
            f"{corner:<6} {device:<14} {r['w_um']:>6.2f} {r['l_um']:>5.2f} {r['vsb']:>6.2f} {r['temp']:>4.0f} "
            f"{r['slope_mv_dec']:>9.1f} {r['m0']:>6.3f} {r['n']:>6.3f} {r['dibl_mv_v']:>10.1f} "
            f"{r['n_fit']:>6.3f} {r['vt0']:>6.3f} "
            f"{1e9 * r['ispec_square']:>9.1f} {1e6 * r['u0cox']:>12.1f} "
            f"{1e6 * r['id_full']:>10.2f} {r['ic_full']:>7.2f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m resumeram.char build/char/<corner>", file=sys.stderr)
        return 2
    directory = pathlib.Path(argv[1])
    try:
        results = extract_dir(directory)
    except SweepError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    print(format_table(directory.name, results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
