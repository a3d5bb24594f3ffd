"""Stimulus timing of the kernel and diffusion benches, and the measurements made on their output.

The measurements take the network model and the kernel module, never dampix.equations, so that
an error planted in the engine's sigma functions cannot cancel in a check.
"""

import math
import re

import numpy as np

from dampix import kernel, network, runner, values

EDGE_NS = 0.5  # rise and fall of every control line
WRITE_NS = 150.0  # reference switches on in the kernel bench
DIFFUSION_WRITE_NS = 75.0  # and in the diffusion bench, whose written levels it settles within 0.1 mV at ss_hot
LINE_NS = 2.0  # a reference line steps this long before its switches close
HOLD_NS = 4.0  # the reference switches open this long before phi1 falls at the end of a write
ORIENTATIONS = network.ORIENTATIONS
IMPULSE = "impulse"
SAMPLE = re.compile(r"^\s*s_(\w+?)_(\d+)_(\d+)_(\d+)\s*=(.*)$", re.I)


class MeasureError(ValueError):
    pass


# TIMING
class Timing:
    """Phase timing of one diffusion in ns: phi2 first, each phase a half cycle less the gap."""

    def __init__(self, cycle_ns, nonoverlap_ns, cycles, write_ns=WRITE_NS):
        self.cycle = values.real("cycle_ns", cycle_ns, MeasureError)
        self.write_ns = values.real("write_ns", write_ns, MeasureError)
        if not self.write_ns >= 2 * EDGE_NS:
            raise MeasureError(f"a write of {self.write_ns:g} ns is shorter than its two edges")
        self.gap = values.real("nonoverlap_ns", nonoverlap_ns, MeasureError)
        self.cycles = values.count("cycles", cycles, MeasureError, 1, 1000)
        self.phase = self.cycle / 2 - self.gap
        if not self.phase > 2 * EDGE_NS or self.gap < 2 * EDGE_NS:
            raise MeasureError(f"a cycle of {self.cycle:g} ns with {self.gap:g} ns gaps leaves no room for the edges")

    @classmethod
    def of(cls, spec, write_ns=WRITE_NS):
        d = spec["diffusion"]
        return cls(d["cycle_ns"], d["nonoverlap_ns"], d["cycles"], write_ns)

    def write(self, start):
        """(reference on, reference off, first phi2) of a write that begins at start. A write at 0
        has its lines and switches on from the operating point, so that no node floats there."""
        on = start + LINE_NS if start > 0 else 0.0
        off = on + self.write_ns
        return on, off, off + HOLD_NS + self.gap

    def phases(self, begin, cycles=None):
        """{phi1: [(rise, fall)], phi2: [...]} of the diffusion that starts at begin."""
        cycles = self.cycles if cycles is None else cycles
        found = {"phi1": [], "phi2": []}
        for k in range(cycles):
            start = begin + k * self.cycle
            found["phi2"].append((start, start + self.phase))
            found["phi1"].append((start + self.cycle / 2, start + self.cycle / 2 + self.phase))
        return found

    def samples(self, begin, cycles=None):
        """Sample times: in the gap before the first phi2, then in the gap that ends each cycle."""
        cycles = self.cycles if cycles is None else cycles
        return [begin - self.gap / 2 + k * self.cycle for k in range(cycles + 1)]


def pwl(windows, high, low=0):
    """A pwl() source text that is high inside each (rise, fall) window, times in ns."""
    points = [(0.0, low)]
    for rise, fall in sorted(windows):
        if fall - rise < 2 * EDGE_NS:
            raise MeasureError(f"the window from {rise:g} ns to {fall:g} ns is shorter than its two edges")
        if rise == 0 and len(points) == 1:
            points = [(0.0, high), (fall - EDGE_NS, high), (fall, low)]
            continue
        if rise < points[-1][0] + EDGE_NS:
            raise MeasureError(f"windows overlap or start before 0 at {rise:g} ns")
        points += [(rise, low), (rise + EDGE_NS, high), (fall - EDGE_NS, high), (fall, low)]
    # Ten digits, because six merge the two corners of a 0.5 ns edge beyond 100 us.
    return "pwl(" + " ".join(f"{time:.10g}n {level}" for time, level in points) + ")"


def steps(levels, edge=1.0):
    """A pwl() source text that holds each level from its start: levels is [(start ns, level)], the
    first from 0, each step an edge long."""
    if not levels or levels[0][0] != 0:
        raise MeasureError(f"steps need a first level from 0 ns, got {levels!r}")
    points = [(0.0, levels[0][1])]
    for start, level in levels[1:]:
        if start < points[-1][0] + edge:
            raise MeasureError(f"a step at {start:g} ns comes less than {edge:g} ns after the one before")
        points += [(start, points[-1][1]), (start + edge, level)]
    return "pwl(" + " ".join(f"{time:.10g}n {level}" for time, level in points) + ")"


def diffusion_schedule(timing):
    """Each orientation's write, phases and sample times, one after the other in one transient."""
    found, start = {}, 0.0
    for orientation in ORIENTATIONS:
        on, off, begin = timing.write(start)
        found[orientation] = {"start": start, "reference": (on, off), "write_phi1": (on, begin - timing.gap),
                              "phases": timing.phases(begin), "samples": timing.samples(begin), "begin": begin,
                              "end": begin + timing.cycles * timing.cycle}
        start = found[orientation]["end"]
    return found


def kernel_schedule(timing):
    """All pixels written low, then the impulse pixel alone written high, then one update (phi2)."""
    on, off, _ = timing.write(0.0)
    impulse_on, impulse_off, begin = timing.write(off)
    phases = timing.phases(begin, 1)
    return {"reference": (on, off), "impulse_line": off + EDGE_NS, "impulse_reference": (on, impulse_off),
            "write_phi1": (on, begin - timing.gap), "phi2": phases["phi2"], "begin": begin,
            "samples": [begin - timing.gap / 2, begin + timing.cycle / 2 - timing.gap / 2],
            "end": begin + timing.cycle / 2}


# READING
def read_samples(text, tag, rows, cols, count):
    """(count, rows, cols) array of the samples s_TAG_K_ROW_COL that a bench printed."""
    found = np.full((count, rows, cols), np.nan)
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if not match or match[1].lower() != tag:
            continue
        k, row, col = int(match[2]), int(match[3]), int(match[4])
        if not (k < count and row < rows and col < cols):
            raise MeasureError(f"sample outside the {count} x {rows} x {cols} grid: {line.strip()!r}")
        value = values.printed(match[5], "sample", line, MeasureError)
        if not np.isnan(found[k, row, col]):
            raise MeasureError(f"sample s_{tag}_{k}_{row}_{col} printed twice")
        found[k, row, col] = value
    missing = np.argwhere(np.isnan(found))
    if len(missing):
        k, row, col = missing[0]
        raise MeasureError(f"{len(missing)} samples of {tag} missing, the first s_{tag}_{k}_{row}_{col}")
    return found


def read_figure(text, name):
    """The one value that a bench printed as 'name = number'."""
    try:
        value = runner.series(text, [name], 1)[name][0]
    except runner.SimulationError as error:
        raise MeasureError(str(error)) from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not finite")
    return value


# MEASUREMENTS
def node_error(samples, alpha, step):
    """(percent of step, cycle, row, col): largest difference of the cycle ends from the ideal
    network with mirror edges started from the first sample."""
    samples = values.real_array("samples", samples, MeasureError)
    if samples.ndim != 3 or len(samples) < 2:
        raise MeasureError(f"samples must be (cycles + 1, rows, cols), got shape {samples.shape}")
    step = values.real("step", step, MeasureError)
    if step <= 0:
        raise MeasureError(f"step must be a positive voltage, got {step!r}")
    cycles = len(samples) - 1
    try:
        model = network.Network.ideal(samples.shape[1], samples.shape[2], alpha, "mirror")
    except network.NetworkError as error:
        raise MeasureError(str(error)) from None
    ideal = network.cycle_ends(model.run(samples[0], network.updates_for(cycles)))
    difference, (cycle, row, col) = kernel.largest_error(samples[1:], ideal)
    return 100 * difference / step, cycle + 1, row, col


def diffusion(text, alpha, rows, cols, cycles):
    """{orientation: node_error result} and the larger of the two, from a diffusion bench's output."""
    step = read_figure(text, "step_v")
    found = {orientation: node_error(read_samples(text, orientation, rows, cols, cycles + 1), alpha, step)
             for orientation in ORIENTATIONS}
    worst = max(ORIENTATIONS, key=lambda orientation: found[orientation][0])
    return found, worst


def impulse_response(text, rows, cols, centre):
    """(weight ratio, sigma per update) of one update from a kernel bench's output.

    The weights are the samples after the update less the background, the mean of the pixels two
    or more steps from the centre, which carry the same switching charge as the centre.
    """
    if not (isinstance(centre, tuple) and len(centre) == 2 and all(isinstance(index, int) for index in centre)):
        raise MeasureError(f"centre must be a (row, column) pair of whole numbers, got {centre!r}")
    samples = read_samples(text, IMPULSE, rows, cols, 2)
    after = samples[1]
    row, col = np.indices(after.shape)
    far = np.abs(row - centre[0]) + np.abs(col - centre[1]) >= 2
    if not np.any(far):
        raise MeasureError(f"no pixel of a {rows}x{cols} grid lies two steps from {centre}")
    try:
        ratio = kernel.weight_ratio(after, centre, float(np.mean(after[far])))
        return ratio, kernel.sigma_from_ratio(ratio)
    except kernel.KernelError as error:
        raise MeasureError(str(error)) from None
