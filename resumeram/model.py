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


class DischargeTable:
    """Discharge times from VDD to trip + offset for a grid of stack scales and offsets, for fast lookups."""

    def __init__(self, capacitance, volts, stack, other, vdd, trip, scales, offsets):
        self.scales, self.offsets = numpy.asarray(scales), numpy.asarray(offsets)
        grid = numpy.linspace(volts[0], vdd, 600)
        stack, other = numpy.interp(grid, volts, stack), numpy.interp(grid, volts, other)
        self.times = numpy.empty((len(self.scales), len(self.offsets)))
        for row, scale in enumerate(self.scales):
            flow = scale * stack + other
            inverse = numpy.where(flow > 0, 1.0 / numpy.maximum(flow, 1e-30), numpy.inf)
            # charge still to move from each level up to VDD, integrated downwards
            steps = 0.5 * (inverse[1:] + inverse[:-1]) * numpy.diff(grid)
            remaining = numpy.concatenate([numpy.cumsum(steps[::-1])[::-1], [0.0]])
            self.times[row] = capacitance * numpy.interp(trip + self.offsets, grid, remaining)


# ---------------------------------------------------------------------------
# read path at one corner
# ---------------------------------------------------------------------------

class ReadPath:
    """Times from the CLK pin at 50 %, in s."""

    def __init__(self, inputs):
        self.inputs = inputs = check(inputs)
        self.vdd, self.trip = inputs["vdd"], inputs["trip"]
        self.c_rbl = inputs["c_rbl_wire"] + inputs["c_rbl_devices"]

    def c_rblr(self, code):
        if code not in CODES:
            raise ModelError(f"trim code {code} is outside 0 to 7")
        codes = self.inputs["c_trim_codes"]
        extra = codes[code] - codes[0] if codes is not None else code * self.inputs["c_trim_unit"]
        return self.inputs["c_rblr_wire"] + self.inputs["c_rblr_devices"] + extra

    # data column: one cell whose stack current is scale times nominal, trip moved by offset
    def bitline(self, scale=1.0, offset=0.0):
        data = self.inputs
        return discharge_time(self.c_rbl, data["v"], scale * data["i_stack"] + data["i_read_other"],
                              self.vdd, self.trip + offset)

    # replica: k stacks whose mean current is scale times nominal
    def replica(self, code, scale=1.0, offset=0.0):
        data = self.inputs
        return discharge_time(self.c_rblr(code), data["v"], scale * data["i_replica_stacks"] + data["i_replica_other"],
                              self.vdd, self.trip + offset)

    def droop(self):
        """Time for a column reading 0 to leak down to the trip, infinite when it never does."""
        data = self.inputs
        return discharge_time(self.c_rbl, data["v"], data["i_read0"], self.vdd, self.trip)

    def sae(self, code, replica_scale=1.0, replica_offset=0.0, chain=0.0):
        data = self.inputs
        return data["t_clk_rwlr"] + self.replica(code, replica_scale, replica_offset) + data["t_replica_sae"] + chain

    def close(self, code, **die):
        return self.sae(code, **die) + self.inputs["t_sae_width"]

    def segments(self, code):
        """Nominal read at a code: the model's segments and access time."""
        data = self.inputs
        bitline, replica = self.bitline(), self.replica(code)
        sae = self.sae(code)
        late_cell = data["t_clk_rwl"] + bitline + data["t_stage"] + data["t_so_q"]
        q_rise = max(sae + data["t_sae_q_rise"], late_cell)
        q_fall = sae + data["t_sae_q_fall"]
        return {"clk_to_rwl": data["t_clk_rwl"], "clk_to_rwlr": data["t_clk_rwlr"], "rwl_to_trip": bitline,
                "rwlr_to_replica_trip": replica, "replica_trip_to_sae": data["t_replica_sae"],
                "sae_to_q": max(q_rise, q_fall) - sae, "trip_to_sae": sae - data["t_clk_rwl"] - bitline,
                "trim_step": self.replica(max(code, 1)) - self.replica(max(code, 1) - 1),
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
        self.replica_offset, self.replica_stacks, self.chain = random.standard_normal(3)
        self.hold = random.standard_normal((WORDS, BITS))
        self.prefers = random.integers(0, 2, (WORDS, BITS))

    def variables(self, path):
        data = path.inputs
        return {"replica_scale": math.exp(data["read_sigma_ln"] * self.replica_stacks / math.sqrt(data["k"])),
                "replica_offset": data["trip_sigma"] * self.replica_offset,
                "chain": data["t_replica_sae_sigma"] * self.chain}

    def read_failures(self, path, code):
        """Cells of this die that read 1 as 0 at a code, and whether every 0 reads as 1 (bitline droop)."""
        data = path.inputs
        close = path.close(code, **self.variables(path))
        failing = numpy.zeros((WORDS, BITS), dtype=bool)
        for bit in range(BITS):
            offset = data["trip_sigma"] * self.columns[bit]
            for word in range(WORDS):
                scale = math.exp(data["read_sigma_ln"] * self.cells[word, bit])
                switched = data["t_clk_rwl"] + path.bitline(scale, offset) + data["t_stage"]
                failing[word, bit] = switched > close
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
    Die variables (replica offset, replica stacks' mean, SAE chain) and the column offset are integrated by
    Gauss-Hermite quadrature, and the cell's read current is lognormal."""
    data = path.inputs
    sigma_ln, sigma_trip = data["read_sigma_ln"], data["trip_sigma"]
    die_nodes, die_weights = _hermite(die_points)
    column_nodes, column_weights = _hermite(column_points)
    cell_grid = numpy.linspace(-12.0, 6.0, 361)
    table = DischargeTable(path.c_rbl, data["v"], data["i_stack"], data["i_read_other"], path.vdd, path.trip,
                           numpy.exp(sigma_ln * cell_grid), sigma_trip * column_nodes)
    switched = data["t_clk_rwl"] + table.times + data["t_stage"]
    cell_fail = column_fail_free = 0.0
    die_pass = 0.0
    for offset_node, offset_weight in zip(die_nodes, die_weights):
        for stack_node, stack_weight in zip(die_nodes, die_weights):
            for chain_node, chain_weight in zip(die_nodes, die_weights):
                weight = offset_weight * stack_weight * chain_weight
                close = path.close(code, replica_scale=math.exp(sigma_ln * stack_node / math.sqrt(data["k"])),
                                   replica_offset=sigma_trip * offset_node,
                                   chain=data["t_replica_sae_sigma"] * chain_node)
                # weakest passing cell of each column offset: switched falls as the cell grows stronger
                fails = numpy.empty(len(column_nodes))
                for index in range(len(column_nodes)):
                    times = switched[:, index]
                    if times[-1] > close:
                        fails[index] = 1.0
                    elif times[0] <= close:
                        fails[index] = special.ndtr(cell_grid[0])
                    else:
                        edge = numpy.interp(-close, -times, cell_grid)
                        fails[index] = special.ndtr(edge)
                cell_fail += weight * numpy.dot(column_weights, fails)
                column_pass = numpy.dot(column_weights, (1.0 - fails) ** WORDS)
                die_pass += weight * column_pass ** BITS
    droops = data["t_clk_rwl"] + path.droop() + data["t_stage"] < path.close(code)
    if droops:
        return {"cell": 1.0, "die": 1.0, "droop": True}
    return {"cell": float(min(max(cell_fail, 0.0), 1.0)), "die": float(min(max(1.0 - die_pass, 0.0), 1.0)),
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
