# ============================================================================
# model.py : read timing and bit-failure model of the macro
# ============================================================================

import json
import math
import pathlib

import numpy
from scipy import special

CODES = range(8)
WORDS = 16
BITS = 16

SCALARS = ("vdd", "trip", "trip_sigma", "read_sigma_ln", "k",
           "c_rbl_wire", "c_rbl_devices", "c_rblr_wire", "c_rblr_devices", "c_trim_unit",
           "t_clk_rwl", "t_clk_rwlr", "t_replica_sae", "t_replica_sae_sigma", "t_sae_width",
           "t_sae_q_rise", "t_sae_q_fall", "t_stage", "t_so_q")
CURVES = ("i_stack", "i_read_other", "i_read0", "i_replica_stacks", "i_replica_other")


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

def check(inputs):
    """The block-simulation inputs as floats and arrays, or ModelError naming what is missing or unusable."""
    if not isinstance(inputs, dict):
        raise ModelError("model inputs must be a JSON object")
    missing = [key for key in SCALARS + CURVES + ("v",) if key not in inputs]
    if missing:
        raise ModelError(f"model inputs lack {', '.join(missing)}")
    checked = dict(inputs)
    for key in SCALARS:
        try:
            value = float(inputs[key])
        except (TypeError, ValueError):
            raise ModelError(f"model input {key} is not a number: {inputs[key]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"model input {key} is not finite")
        checked[key] = value
    for key in ("vdd", "trip", "k", "c_rbl_wire", "c_rbl_devices", "c_rblr_wire", "c_rblr_devices", "c_trim_unit",
                "t_clk_rwl", "t_clk_rwlr", "t_replica_sae", "t_sae_width", "t_sae_q_rise", "t_sae_q_fall"):
        if checked[key] <= 0:
            raise ModelError(f"model input {key} must be positive, not {checked[key]:.4g}")
    for key in ("trip_sigma", "read_sigma_ln", "t_replica_sae_sigma"):
        if checked[key] < 0:
            raise ModelError(f"model input {key} must not be negative")
    if not 0 < checked["trip"] < checked["vdd"]:
        raise ModelError(f"trip {checked['trip']:.3f} V lies outside the supply")
    volts = numpy.asarray(inputs["v"], dtype=float)
    if volts.ndim != 1 or len(volts) < 10 or not numpy.all(numpy.diff(volts) > 0):
        raise ModelError("v must be a rising list of at least 10 RBL voltages")
    if volts[0] > checked["trip"] or volts[-1] < checked["vdd"] * 0.999:
        raise ModelError("the DC sweeps do not span the trip to VDD")
    checked["v"] = volts
    for key in CURVES:
        curve = numpy.asarray(inputs[key], dtype=float)
        if curve.shape != volts.shape or not numpy.all(numpy.isfinite(curve)):
            raise ModelError(f"{key} must hold one finite current for each voltage of v")
        checked[key] = curve
    codes = inputs.get("c_trim_codes")
    if codes is not None:
        codes = numpy.asarray(codes, dtype=float)
        if codes.shape != (8,) or not numpy.all(numpy.isfinite(codes)):
            raise ModelError("c_trim_codes must hold eight capacitances, codes 0 to 7")
    checked["c_trim_codes"] = codes
    checked["rwl_wave"] = inputs.get("rwl_wave")
    if checked["rwl_wave"] is not None:
        for key in ("rwlr_wave", "w", "i_stack_wl", "rbl_start", "rblr_start"):
            if key not in inputs:
                raise ModelError(f"model inputs hold a wordline waveform but no {key}")
        for key in ("rwl_wave", "rwlr_wave"):
            wave = inputs[key]
            if not isinstance(wave, dict) or len(wave.get("t", ())) < 10 or len(wave["t"]) != len(wave.get("v", ())):
                raise ModelError(f"{key} must hold matching lists t and v")
            if not numpy.all(numpy.diff(numpy.asarray(wave["t"], dtype=float)) > 0) or \
                    not numpy.all(numpy.isfinite(numpy.asarray(wave["v"], dtype=float))):
                raise ModelError(f"{key} must rise in time and hold finite levels")
        levels = numpy.asarray(inputs["w"], dtype=float)
        table = numpy.asarray(inputs["i_stack_wl"], dtype=float)
        if table.shape != (len(levels), len(volts)) or not numpy.all(numpy.isfinite(table)):
            raise ModelError("i_stack_wl must hold one finite curve over v for each level of w")
        checked["w"], checked["i_stack_wl"] = levels, table
        for key in ("rbl_start", "rblr_start"):
            checked[key] = float(inputs[key])
            if not 0.5 * checked["vdd"] < checked[key] < 1.5 * checked["vdd"]:
                raise ModelError(f"{key} {checked[key]:.3f} V is not near the supply")
    return checked


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no model inputs at {path}")
    try:
        inputs = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"model inputs {path} are not JSON: {error}") from None
    return check(inputs)


# ---------------------------------------------------------------------------
# bitline discharge
# ---------------------------------------------------------------------------

STEP = 2e-12
LIMIT = 40e-9


def discharge_time(capacitance, volts, current, start, stop):
    """Time for a node of the given capacitance to fall from start to stop under current(v): C times the
    integral of dv/i(v). Infinite where the current does not stay positive over the swing."""
    if not stop < start:
        raise ModelError(f"a discharge must fall, not go from {start:.3f} to {stop:.3f} V")
    grid = numpy.linspace(stop, start, 201)
    flow = numpy.interp(grid, volts, current)
    if numpy.any(flow <= 0):
        return math.inf
    return capacitance * numpy.trapezoid(1.0 / flow, grid)


class Wordline:
    """A wordline waveform (times from the CLK edge) and the stack current it gives at each bitline level."""

    def __init__(self, times, levels, volts, table, wordline_levels):
        self.times, self.levels = numpy.asarray(times, dtype=float), numpy.asarray(levels, dtype=float)
        self.volts, self.table = volts, numpy.asarray(table, dtype=float)
        self.wordline_levels = numpy.asarray(wordline_levels, dtype=float)
        if self.table.shape != (len(self.wordline_levels), len(volts)):
            raise ModelError("the stack table must hold one current curve for each wordline level")

    def stack(self, time):
        """Stack current against the bitline level at a time, interpolated between wordline levels."""
        level = numpy.interp(time, self.times, self.levels)
        row = numpy.interp(level, self.wordline_levels, numpy.arange(len(self.wordline_levels)))
        low = min(int(row), len(self.wordline_levels) - 2)
        share = row - low
        return (1 - share) * self.table[low] + share * self.table[low + 1]


def discharge(capacitance, wordline, other, start, levels, scales):
    """Times from the CLK edge at which a bitline first falls to each level, for each stack scale: Heun steps of
    C dV/dt = -(scale i_stack(V, RWL(t)) + i_other(V)) from the wordline's start, with the bitline at start.
    capacitance and scales broadcast together; the result has their shape plus one axis for the levels."""
    capacitance, scales = numpy.broadcast_arrays(numpy.asarray(capacitance, dtype=float),
                                                 numpy.asarray(scales, dtype=float))
    shape = capacitance.shape
    capacitance, scales = capacitance.ravel(), scales.ravel()
    levels = numpy.atleast_1d(numpy.asarray(levels, dtype=float))
    volts = wordline.volts
    bitline = numpy.full(len(scales), float(start))
    times = numpy.full((len(scales), len(levels)), math.inf)
    time = wordline.times[0]

    def flow(moment, level):
        return (scales * numpy.interp(level, volts, wordline.stack(moment)) + numpy.interp(level, volts, other)) / capacitance

    while time < LIMIT and numpy.isinf(times).any():
        slope = flow(time, bitline)
        guess = bitline - STEP * slope
        following = bitline - 0.5 * STEP * (slope + flow(time + STEP, guess))
        crossed = (bitline[:, None] > levels[None, :]) & (following[:, None] <= levels[None, :]) & numpy.isinf(times)
        if crossed.any():
            share = (bitline[:, None] - levels[None, :]) / numpy.maximum(bitline - following, 1e-30)[:, None]
            times = numpy.where(crossed, time + STEP * share, times)
        # past the wordline's end, a bitline that has stopped falling never reaches the levels left
        waiting = numpy.isinf(times).any(axis=1)
        if time > wordline.times[-1] and numpy.all(following[waiting] >= bitline[waiting] - 1e-12):
            break
        bitline = following
        time += STEP
    return times.reshape(shape + (len(levels),))


# ---------------------------------------------------------------------------
# read path at one corner
# ---------------------------------------------------------------------------

class ReadPath:
    """Times from the CLK pin at 50 %, in s."""

    def __init__(self, inputs):
        self.inputs = data = check(inputs)
        self.vdd, self.trip = data["vdd"], data["trip"]
        self.c_rbl = data["c_rbl_wire"] + data["c_rbl_devices"]
        volts, k = data["v"], data["k"]
        if data["rwl_wave"] is not None:
            table = data["i_stack_wl"]
            self.rwl = Wordline(data["rwl_wave"]["t"], data["rwl_wave"]["v"], volts, table, data["w"])
            self.rwlr = Wordline(data["rwlr_wave"]["t"], data["rwlr_wave"]["v"], volts, k * table, data["w"])
            self.rbl_start, self.rblr_start = data["rbl_start"], data["rblr_start"]
        else:
            # no wordline waveform: each wordline steps to VDD at its 50 % time, and the bitlines start at VDD
            off = numpy.zeros_like(volts)
            self.rwl = Wordline([data["t_clk_rwl"] - 1e-13, data["t_clk_rwl"]], [0, self.vdd], volts,
                                [off, data["i_stack"]], [0, self.vdd])
            self.rwlr = Wordline([data["t_clk_rwlr"] - 1e-13, data["t_clk_rwlr"]], [0, self.vdd], volts,
                                 [off, data["i_replica_stacks"]], [0, self.vdd])
            self.rbl_start = self.rblr_start = self.vdd

    def c_rblr(self, code):
        if code not in CODES:
            raise ModelError(f"trim code {code} is outside 0 to 7")
        codes = self.inputs["c_trim_codes"]
        extra = codes[code] - codes[0] if codes is not None else code * self.inputs["c_trim_unit"]
        return self.inputs["c_rblr_wire"] + self.inputs["c_rblr_devices"] + extra

    # data column: cells whose stack current is scale times nominal, trips moved by offsets
    def bitline_trips(self, scales, offsets):
        return discharge(self.c_rbl, self.rwl, self.inputs["i_read_other"], self.rbl_start,
                         self.trip + numpy.asarray(offsets, dtype=float), scales)

    def bitline(self, scale=1.0, offset=0.0):
        return float(self.bitline_trips(scale, [offset])[0]) - self.inputs["t_clk_rwl"]

    # replica: k stacks whose mean current is scale times nominal
    def replica_trips(self, code, scales):
        return discharge(self.c_rblr(code), self.rwlr, self.inputs["i_replica_other"], self.rblr_start,
                         [self.trip], scales)[..., 0]

    def replica(self, code, scale=1.0):
        return float(self.replica_trips(code, scale)) - self.inputs["t_clk_rwlr"]

    def droop(self):
        """Time for a column reading 0 to leak down to the trip, infinite when it never does."""
        data = self.inputs
        return discharge_time(self.c_rbl, data["v"], data["i_read0"], max(self.rbl_start, self.vdd), self.trip)

    def sae(self, code, replica_scale=1.0, chain=0.0):
        return float(self.replica_trips(code, replica_scale)) + self.inputs["t_replica_sae"] + chain

    def close(self, code, **die):
        return self.sae(code, **die) + self.inputs["t_sae_width"]

    def segments(self, code):
        """Nominal read at a code: the model's segments and access time."""
        data = self.inputs
        bitline, replica = self.bitline(), self.replica(code)
        sae = data["t_clk_rwlr"] + replica + data["t_replica_sae"]
        late_cell = data["t_clk_rwl"] + bitline + data["t_stage"] + data["t_so_q"]
        q_rise = max(sae + data["t_sae_q_rise"], late_cell)
        q_fall = sae + data["t_sae_q_fall"]
        stepped = max(code, 1)
        return {"clk_to_rwl": data["t_clk_rwl"], "clk_to_rwlr": data["t_clk_rwlr"], "rwl_to_trip": bitline,
                "rwlr_to_replica_trip": replica, "replica_trip_to_sae": data["t_replica_sae"],
                "sae_to_q": max(q_rise, q_fall) - sae, "trip_to_sae": sae - data["t_clk_rwl"] - bitline,
                "trim_step": (replica if stepped == code else self.replica(stepped)) - self.replica(stepped - 1),
                "access": max(q_rise, q_fall)}

    def access(self, code):
        return self.segments(code)["access"]


# ---------------------------------------------------------------------------
# one die: cells, column offsets, replica and SAE chain
# ---------------------------------------------------------------------------

class Die:
    def __init__(self, seed):
        random = numpy.random.default_rng(seed)
        self.seed = seed
        self.cells = random.standard_normal((WORDS, BITS))
        self.columns = random.standard_normal(BITS)
        self.replica_stacks, self.chain = random.standard_normal(2)
        self.hold = random.standard_normal((WORDS, BITS))
        self.prefers = random.integers(0, 2, (WORDS, BITS))

    def variables(self, path):
        """The replica's stacks and its SAE chain; the chain's sigma, taken from RBLR crossing the nominal trip,
        holds the replica stage's own offset."""
        data = path.inputs
        return {"replica_scale": math.exp(data["read_sigma_ln"] * self.replica_stacks / math.sqrt(data["k"])),
                "chain": data["t_replica_sae_sigma"] * self.chain}

    def read_failures(self, path, code):
        """Cells of this die that read 1 as 0 at a code, and whether every 0 reads as 1 (bitline droop)."""
        data = path.inputs
        close = path.close(code, **self.variables(path))
        scales = numpy.exp(data["read_sigma_ln"] * self.cells)
        trips = path.bitline_trips(scales, data["trip_sigma"] * self.columns)
        own = trips[:, numpy.arange(BITS), numpy.arange(BITS)]
        failing = own + data["t_stage"] > close
        droops = data["t_clk_rwl"] + path.droop() + data["t_stage"] < close
        return failing, droops


# ---------------------------------------------------------------------------
# March C- on the model
# ---------------------------------------------------------------------------

MARCH_C = (("any", ("w0",)), ("up", ("r0", "w1")), ("up", ("r1", "w0")), ("down", ("r0", "w1")),
           ("down", ("r1", "w0")), ("any", ("r0",)))


class ModelMemory:
    """Words as the macro returns them when the read of a failing cell gives its precharged value."""

    def __init__(self, read_fails, droops=False, hold_fails=None, prefers=None):
        self.stored = numpy.zeros((WORDS, BITS), dtype=int)
        self.read_fails, self.droops = read_fails, droops
        self.hold_fails = hold_fails if hold_fails is not None else numpy.zeros((WORDS, BITS), dtype=bool)
        self.prefers = prefers if prefers is not None else numpy.zeros((WORDS, BITS), dtype=int)

    def write(self, word, value):
        self.stored[word] = value

    def read(self, word):
        value = self.stored[word].copy()
        value[(value == 1) & self.read_fails[word]] = 0
        if self.droops:
            value[:] = 1
        return value

    def sleep(self):
        self.stored = numpy.where(self.hold_fails, self.prefers, self.stored)


def march_c(memory, sleep_between=False):
    """Runs March C- and returns the mismatches as (element, word, bit, expected)."""
    found = []
    for element, (order, operations) in enumerate(MARCH_C):
        words = range(WORDS - 1, -1, -1) if order == "down" else range(WORDS)
        for word in words:
            for operation in operations:
                value = int(operation[1])
                if operation[0] == "w":
                    memory.write(word, numpy.full(BITS, value))
                    continue
                read = memory.read(word)
                for bit in numpy.flatnonzero(read != value):
                    found.append((element, word, int(bit), value))
        if sleep_between:
            memory.sleep()
    return found


def march_passes(path, die, code):
    fails, droops = die.read_failures(path, code)
    return not march_c(ModelMemory(fails, droops))


def trim_search(path, die):
    """Production trim on the model: the smallest code at which March C- passes, plus one guard step, at most 7.
    Returns the code and the list of passing codes; the code is None when even code 7 fails."""
    passing = [code for code in CODES if march_passes(path, die, code)]
    if 7 not in passing:
        return None, passing
    smallest = min(passing)
    return min(smallest + 1, 7), passing


# ---------------------------------------------------------------------------
# failure rates
# ---------------------------------------------------------------------------

def _hermite(points):
    nodes, weights = numpy.polynomial.hermite_e.hermegauss(points)
    return nodes, weights / weights.sum()


def failure_rates(path, code, die_points=6, column_points=24):
    """Probability that a cell fails its read of 1, and that a die of 256 cells holds at least one failing cell.
    Die variables (the replica stacks' mean and the SAE chain) and the column offset are integrated by
    Gauss-Hermite quadrature, and the cell's read current is lognormal."""
    data = path.inputs
    sigma_ln, sigma_trip = data["read_sigma_ln"], data["trip_sigma"]
    die_nodes, die_weights = _hermite(die_points)
    column_nodes, column_weights = _hermite(column_points)
    cell_grid = numpy.linspace(-12.0, 6.0, 361)
    switched = path.bitline_trips(numpy.exp(sigma_ln * cell_grid), sigma_trip * column_nodes) + data["t_stage"]
    replica = path.replica_trips(code, numpy.exp(sigma_ln * die_nodes / math.sqrt(data["k"])))
    cell_fail = die_fail = 0.0
    for replica_trip, stack_weight in zip(replica, die_weights):
        for chain_node, chain_weight in zip(die_nodes, die_weights):
            weight = stack_weight * chain_weight
            close = (replica_trip + data["t_replica_sae"] + data["t_replica_sae_sigma"] * chain_node
                     + data["t_sae_width"])
            # weakest passing cell of each column offset: switched falls as the cell grows stronger
            fails = numpy.empty(len(column_nodes))
            for index in range(len(column_nodes)):
                times = switched[:, index]
                if times[-1] > close:
                    fails[index] = 1.0
                elif times[0] <= close:
                    fails[index] = special.ndtr(cell_grid[0])
                else:
                    fails[index] = special.ndtr(numpy.interp(-close, -times, cell_grid))
            # failure of a column of 16 cells and of a die of 16 columns, kept clear of rounding near zero
            cell_fail += weight * numpy.dot(column_weights, fails)
            column_fail = numpy.dot(column_weights, -numpy.expm1(WORDS * numpy.log1p(-numpy.minimum(fails, 1 - 1e-16))))
            die_fail += weight * -math.expm1(BITS * math.log1p(-min(column_fail, 1 - 1e-16)))
    droops = data["t_clk_rwl"] + path.droop() + data["t_stage"] < path.close(code)
    if droops:
        return {"cell": 1.0, "die": 1.0, "droop": True}
    return {"cell": float(min(max(cell_fail, 0.0), 1.0)), "die": float(min(max(die_fail, 0.0), 1.0)),
            "droop": False}


def hold_failure(hold, vret):
    """Probability that one cell loses its state at VRET, from the SNM mean and sigma of the hold runs."""
    vrets = numpy.asarray(hold["vret"], dtype=float)
    order = numpy.argsort(vrets)
    mean = numpy.interp(vret, vrets[order], numpy.asarray(hold["snm_mean"], dtype=float)[order])
    sigma = numpy.interp(vret, vrets[order], numpy.asarray(hold["snm_sigma"], dtype=float)[order])
    if sigma <= 0:
        raise ModelError("the hold SNM sigma must be positive")
    return float(special.ndtr(-mean / sigma))


def hold_passes(hold, vret, die):
    """March C- with sleep at VRET after every element, on a die whose cells hold below zero SNM flip."""
    vrets = numpy.asarray(hold["vret"], dtype=float)
    order = numpy.argsort(vrets)
    mean = numpy.interp(vret, vrets[order], numpy.asarray(hold["snm_mean"], dtype=float)[order])
    sigma = numpy.interp(vret, vrets[order], numpy.asarray(hold["snm_sigma"], dtype=float)[order])
    losing = mean + sigma * die.hold < 0
    memory = ModelMemory(numpy.zeros((WORDS, BITS), dtype=bool), hold_fails=losing, prefers=die.prefers)
    return not march_c(memory, sleep_between=True)
