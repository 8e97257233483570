# ============================================================================
# waves.py : reading and measuring ngspice transient data
# ============================================================================

import math
import pathlib

import numpy


class WaveError(ValueError):
    pass


class MissingEdge(WaveError):
    pass


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name} in the data; it has {', '.join(sorted(self.columns))}") from None

    @property
    def end(self):
        return float(self.time[-1])

    # -----------------------------------------------------------------------
    # measures
    # -----------------------------------------------------------------------

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveError(f"{name} asked at {time * 1e9:.3f} ns, outside the run of {self.end * 1e9:.3f} ns")
        return float(numpy.interp(time, self.time, self[name]))

    def cross(self, name, level, edge, start=0.0, stop=math.inf):
        """First time that the vector crosses level in the direction edge ('rise' or 'fall') within [start, stop].
        The wave is interpolated at the window's ends, so a crossing inside the window counts even where the
        simulator's points on either side of it lie outside."""
        if edge not in ("rise", "fall"):
            raise WaveError(f"edge must be rise or fall, not {edge!r}")

        def missing():
            return MissingEdge(f"{name} never {edge}s through {level:.4g} between {start * 1e9:.3f} and "
                               f"{min(stop, self.end) * 1e9:.3f} ns")

        first, last = max(start, float(self.time[0])), min(stop, float(self.time[-1]))
        if not first < last:
            raise missing()
        grid, values = self.window(name, first, last)
        values = values - level
        if edge == "fall":
            values = -values
        index = numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        if not len(index):
            raise missing()
        i = index[0]
        share = -values[i] / (values[i + 1] - values[i])
        return float(grid[i] + share * (grid[i + 1] - grid[i]))

    def window(self, name, start, stop):
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns of {name} lies outside the run")
        grid = numpy.concatenate(([start], self.time[(self.time > start) & (self.time < stop)], [stop]))
        return grid, numpy.interp(grid, self.time, self[name])

    def average(self, name, start, stop):
        grid, values = self.window(name, start, stop)
        return float(numpy.trapezoid(values, grid) / (stop - start))

    def integral(self, name, start, stop):
        grid, values = self.window(name, start, stop)
        return float(numpy.trapezoid(values, grid))

    def peak(self, name, start, stop):
        return float(self.window(name, start, stop)[1].max())


def read(path, required=()):
    """Data written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"no wave file {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path}: the first line must name time and the vectors, not {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: a vector is named twice")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: a value is not a number: {line[:60]!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = numpy.array(rows)
    if not numpy.isfinite(data).all():
        raise WaveError(f"{path}: a value is NaN or infinite")
    if (numpy.diff(data[:, 0]) <= 0).any():
        raise WaveError(f"{path}: time does not increase")
    waves = Waves(data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i})
    for name in required:
        waves[name]
    return waves
