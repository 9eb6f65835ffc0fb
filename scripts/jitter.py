#!/usr/bin/env python3
"""Phase noise and integrated jitter of the loop by source, estimated from
simulated impulse sensitivities and device noise. This is an estimate: no
noise is simulated in a transient."""

import argparse
import bisect
import cmath
import json
import math
import sys

STATEMENT = "estimate from simulated sensitivities (ISF) and device noise (.noise), not a noise simulation"


class BudgetError(Exception):
    pass


def number(value, what, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BudgetError(f"{what} is {value}, not finite")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise BudgetError(f"{what} is {value}, not positive")
    return value


def numbers(values, what, length=None, positive=False):
    if not isinstance(values, list) or not values:
        raise BudgetError(f"{what} is not a list of numbers")
    result = [number(v, f"{what}[{i}]", positive) for i, v in enumerate(values)]
    if length is not None and len(result) != length:
        raise BudgetError(f"{what} has {len(result)} values, {length} expected")
    return result


def field(entry, key, what):
    if not isinstance(entry, dict) or key not in entry:
        raise BudgetError(f"{what} has no {key}")
    return entry[key]


def periodic(phases, values, phase):
    """Value at phase (cycles) by linear interpolation over one period."""
    pairs = sorted((p % 1.0, v) for p, v in zip(phases, values))
    if len(pairs) == 1:
        return pairs[0][1]
    pairs = [(pairs[-1][0] - 1.0, pairs[-1][1])] + pairs + [(pairs[0][0] + 1.0, pairs[0][1])]
    phase %= 1.0
    for (p0, v0), (p1, v1) in zip(pairs, pairs[1:]):
        if p0 <= phase <= p1:
            if p1 == p0:
                return v1
            return v0 + (v1 - v0) * (phase - p0) / (p1 - p0)
    raise BudgetError(f"phase {phase} lies outside the ISF samples")


def loglog(frequencies, values, frequency):
    """Spectrum at a frequency, straight lines on log-log axes, held flat
    beyond either end. A zero value is treated as negligible."""
    if frequency <= frequencies[0]:
        return values[0]
    if frequency >= frequencies[-1]:
        return values[-1]
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            f0, f1 = frequencies[index - 1], frequencies[index]
            v0, v1 = values[index - 1], values[index]
            if v0 <= 0 or v1 <= 0:
                return max(v0 + (v1 - v0) * (frequency - f0) / (f1 - f0), 0.0)
            slope = math.log(v1 / v0) / math.log(f1 / f0)
            return v0 * (frequency / f0) ** slope
    return values[-1]


class Resampler:
    """Log-log interpolation from one rising frequency grid onto another,
    with the weights found once, for many spectra on the same grid."""

    def __init__(self, frequencies, targets):
        self.frequencies = frequencies
        self.places = []
        for frequency in targets:
            if frequency <= frequencies[0]:
                self.places.append((0, 0, 0.0, 0.0))
                continue
            if frequency >= frequencies[-1]:
                last = len(frequencies) - 1
                self.places.append((last, last, 0.0, 0.0))
                continue
            index = bisect.bisect_left(frequencies, frequency)
            f0, f1 = frequencies[index - 1], frequencies[index]
            self.places.append((index - 1, index, math.log(frequency / f0) / math.log(f1 / f0),
                                (frequency - f0) / (f1 - f0)))

    def __call__(self, values):
        result = []
        for low, high, logarithmic, linear in self.places:
            v0, v1 = values[low], values[high]
            if low == high:
                result.append(v0)
            elif v0 <= 0 or v1 <= 0:
                result.append(max(v0 + (v1 - v0) * linear, 0.0))
            else:
                result.append(v0 * (v1 / v0) ** logarithmic)
        return result


class Loop:
    def __init__(self, loop):
        self.beta = number(field(loop, "beta", "loop"), "beta", positive=True)
        self.rho = number(field(loop, "rho", "loop"), "rho", positive=True)
        latency = number(field(loop, "latency", "loop"), "latency", positive=True)
        if latency != int(latency):
            raise BudgetError(f"latency {latency} is not a whole number of cycles")
        self.latency = int(latency)
        self.divide = number(field(loop, "divide", "loop"), "divide", positive=True, allow_zero=False)
        self.fref = number(field(loop, "fref", "loop"), "fref", positive=True, allow_zero=False)
        self.gamma = number(field(loop, "gamma", "loop"), "gamma", positive=True, allow_zero=False)
        self.dac_gain = number(field(loop, "dac_gain", "loop"), "dac_gain", positive=True, allow_zero=False)

    def z(self, frequency):
        return cmath.exp(2j * math.pi * frequency / self.fref)

    def correction(self, z):
        """Period correction per unit of phase error: proportional now,
        integral after the latency."""
        return self.beta + self.rho * z ** (-self.latency) / (1 - 1 / z)

    def denominator(self, z):
        return z - 1 + self.correction(z)

    def ring(self, frequency):
        z = self.z(frequency)
        return abs((z - 1) / self.denominator(z)) ** 2

    def reference(self, frequency):
        z = self.z(frequency)
        return abs(self.correction(z) / self.denominator(z)) ** 2

    def quantisation(self, frequency):
        z = self.z(frequency)
        integral = self.rho * z ** (-self.latency) / (1 - 1 / z)
        return abs(integral / self.denominator(z)) ** 2

    def increment(self, frequency):
        """Transfer of a time increment per cycle of the feedback edge."""
        z = self.z(frequency)
        return abs(1 / self.denominator(z)) ** 2

    def stable(self):
        """All closed-loop poles inside the unit circle: the root of
        z - 1 + beta without the integral path, else by the argument principle
        on z^L (z - 1)(z - 1 + beta) + rho z, which has L + 2 roots."""
        if self.rho == 0:
            return 0 < self.beta < 2
        count = 1440
        turns = 0.0
        previous = None
        for k in range(count + 1):
            z = cmath.exp(2j * math.pi * k / count)
            value = (z - 1 + self.beta) * (z - 1) * z ** self.latency + self.rho * z
            if abs(value) < 1e-12:
                return False
            angle = cmath.phase(value)
            if previous is not None:
                step = angle - previous
                while step > math.pi:
                    step -= 2 * math.pi
                while step < -math.pi:
                    step += 2 * math.pi
                turns += step
            previous = angle
        return round(turns / (2 * math.pi)) == self.latency + 2


class Isf:
    def __init__(self, isf):
        if not isinstance(isf, dict) or not isf:
            raise BudgetError("isf has no nodes")
        self.nodes = {}
        for node, entry in isf.items():
            phases = numbers(field(entry, "phase", f"isf {node}"), f"isf {node} phase")
            values = numbers(field(entry, "h", f"isf {node}"), f"isf {node} h", len(phases))
            self.nodes[node] = (phases, values)

    def at(self, node, phase):
        if node in ("", None, "ground"):
            return 0.0
        if node not in self.nodes:
            raise BudgetError(f"no ISF for node {node}")
        phases, values = self.nodes[node]
        return periodic(phases, values, phase)

    def mean(self, node, count=720):
        return sum(self.at(node, k / count) for k in range(count)) / count

    def rms(self, node, count=720):
        return math.sqrt(sum(self.at(node, k / count) ** 2 for k in range(count)) / count)


def cyclic_rates(entry, isf, index):
    """White and low-frequency parts of the rate of the edge time, x' = h i,
    for one source of current into a node of the ring. The low part is a
    function of a list of frequencies."""
    what = f"cyclic source {index}"
    node = field(entry, "node", what)
    ground = entry.get("return", "")
    phases = numbers(field(entry, "phase", what), f"{what} phase")
    white = numbers(field(entry, "white", what), f"{what} white", len(phases), positive=True)
    frequencies = numbers(field(entry, "frequency", what), f"{what} frequency", positive=True)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BudgetError(f"{what} frequencies do not rise")
    low = field(entry, "low", what)
    if not isinstance(low, list) or len(low) != len(phases):
        raise BudgetError(f"{what} low has no spectrum for each phase")
    low = [numbers(row, f"{what} low[{j}]", len(frequencies), positive=True) for j, row in enumerate(low)]
    sensitivity = [isf.at(node, p) - isf.at(ground, p) for p in phases]
    white_rate = sum(h * h * s for h, s in zip(sensitivity, white)) / len(phases)

    def low_rates(targets):
        resample = Resampler(frequencies, targets)
        amplitude = [0.0] * len(targets)
        for h, row in zip(sensitivity, low):
            if h == 0:
                continue
            amplitude = [a + h * math.sqrt(v) for a, v in zip(amplitude, resample(row))]
        return [(a / len(phases)) ** 2 for a in amplitude]

    return white_rate, low_rates


def edge_spectrum(entry, index):
    """Time noise of one edge: noise current integrated over the transition
    window and divided by the node's charging current, as a function of a
    list of frequencies."""
    what = f"edge source {index}"
    current = number(field(entry, "current", what), f"{what} current", positive=True, allow_zero=False)
    window = number(field(entry, "window", what), f"{what} window", positive=True, allow_zero=False)
    rate = number(field(entry, "rate", what), f"{what} rate", positive=True, allow_zero=False)
    white = number(field(entry, "white", what), f"{what} white", positive=True)
    frequencies = numbers(field(entry, "frequency", what), f"{what} frequency", positive=True)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BudgetError(f"{what} frequencies do not rise")
    low = numbers(field(entry, "low", what), f"{what} low", len(frequencies), positive=True)
    white_part = white * window / (current * current * rate)
    gain = (window / current) ** 2
    return lambda targets: [white_part + gain * v for v in Resampler(frequencies, targets)(low)]


def grid(low, high, count):
    ratio = math.log(high / low)
    return [low * math.exp(ratio * k / (count - 1)) for k in range(count)]


def integrate(frequencies, values):
    total = 0.0
    for k in range(1, len(frequencies)):
        total += 0.5 * (values[k] + values[k - 1]) * (frequencies[k] - frequencies[k - 1])
    return total


def sources(data):
    """Free-running spectra of every noise source on a list of frequencies,
    by name, with its side: the ring's sources as the spectrum of the rate
    of the edge time (fractional frequency, 1/Hz), the edges as the
    spectrum of the edge time (s^2/Hz)."""
    if not isinstance(data, dict):
        raise BudgetError("the input is not an object")
    entries = []
    isf = None
    if data.get("cyclic"):
        isf = Isf(field(data, "isf", "input"))
    for index, entry in enumerate(data.get("cyclic", [])):
        source = field(entry, "source", f"cyclic source {index}")
        white_rate, low_rates = cyclic_rates(entry, isf, index)
        white_name, low_name = (f"{source}_thermal", f"{source}_flicker") if entry.get("split") else (source, source)
        entries.append((white_name, "rate", lambda targets, w=white_rate: [w] * len(targets)))
        entries.append((low_name, "rate", low_rates))
    for index, entry in enumerate(data.get("edges", [])):
        source = field(entry, "source", f"edge source {index}")
        side = field(entry, "side", f"edge source {index}")
        if side not in ("ring", "reference"):
            raise BudgetError(f"edge source {index} side is {side!r}, not ring or reference")
        entries.append((source, side, edge_spectrum(entry, index)))
    return entries


def oscillator_figures(data, spectra):
    """Free-running phase noise of the ring's own devices at an offset, and
    the oscillator's figure of merit from it, the ring's power and its
    frequency."""
    entry = data["oscillator"]
    power = number(field(entry, "power", "oscillator"), "oscillator power", positive=True, allow_zero=False)
    offset = number(field(entry, "offset", "oscillator"), "oscillator offset", positive=True, allow_zero=False)
    frequency = number(field(entry, "frequency", "oscillator"), "oscillator frequency", positive=True,
                       allow_zero=False)
    rate = sum(spectrum([offset])[0] for name, side, spectrum in spectra
               if side == "rate" and name.startswith("ring_"))
    if rate <= 0:
        raise BudgetError("the input holds no noise of the ring's own devices")
    level = 10 * math.log10(frequency ** 2 * rate / (2 * offset ** 2))
    merit = level + 10 * math.log10(power / 1e-3) - 20 * math.log10(frequency / offset)
    return level, merit


def budget(data, points=2000):
    if not isinstance(data, dict):
        raise BudgetError("the input is not an object")
    loop = Loop(field(data, "loop", "input"))
    if not loop.stable():
        raise BudgetError("the loop is unstable at these gains and latency")
    band = numbers(field(data, "band", "input"), "band", 2, positive=True)
    if not 0 < band[0] < band[1] <= loop.fref / 2 * (1 + 1e-9):
        raise BudgetError(f"band {band} must rise and end at or below fref / 2")
    frequencies = grid(band[0], band[1], points)
    spectra = {}

    def add(name, values):
        previous = spectra.get(name, [0.0] * len(frequencies))
        spectra[name] = [a + b for a, b in zip(previous, values)]

    entries = sources(data)
    ring = [loop.ring(f) for f in frequencies]
    reference = [loop.reference(f) for f in frequencies]
    for name, side, spectrum in entries:
        values = spectrum(frequencies)
        if side == "rate":
            add(name, [t * v / (2 * math.pi * f) ** 2 for t, v, f in zip(ring, values, frequencies)])
        else:
            transfer = ring if side == "ring" else reference
            add(name, [t * v for t, v in zip(transfer, values)])

    if "quantisation" in data:
        step = number(field(data["quantisation"], "step", "quantisation"), "quantisation step", positive=True)
        level = step * step / 12 * 2 / loop.fref
        add("tdc", [level * loop.quantisation(f) for f in frequencies])

    if "dac" in data:
        carry = number(field(data["dac"], "step_lsb", "dac"), "dac step_lsb", positive=True)
        increment = carry * loop.gamma * loop.dac_gain / loop.fref
        level = increment * increment / 12 * 2 / loop.fref
        add("dac_carry", [level * abs(1 - 1 / loop.z(f)) ** 2 * loop.increment(f) for f in frequencies])

    if not spectra:
        raise BudgetError("the input holds no source")
    jitter = {name: math.sqrt(integrate(frequencies, values)) for name, values in spectra.items()}
    total = math.sqrt(sum(value * value for value in jitter.values()))
    oscillator = oscillator_figures(data, entries) if "oscillator" in data else None
    return frequencies, spectra, jitter, total, loop, oscillator


def main(argv):
    parser = argparse.ArgumentParser(description=STATEMENT)
    parser.add_argument("input", help="sensitivities and noise, as JSON")
    parser.add_argument("--table", help="write phase noise by source in dBc/Hz to this file")
    parser.add_argument("--points", type=int, default=2000)
    options = parser.parse_args(argv)
    try:
        with open(options.input) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        print(f"jitter: cannot read {options.input}: {error}", file=sys.stderr)
        return 2
    try:
        frequencies, spectra, jitter, total, loop, oscillator = budget(data, options.points)
    except BudgetError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 2
    print(f"# {STATEMENT}")
    print(f"jitter_ps = {total * 1e12:.4g}")
    for name in sorted(jitter):
        print(f"{name}_ps = {jitter[name] * 1e12:.4g}")
    if oscillator is not None:
        print(f"oscillator_phase_noise_dbc = {oscillator[0]:.2f}")
        print(f"oscillator_fom_dbc = {oscillator[1]:.2f}")
    if options.table:
        carrier = loop.divide * loop.fref
        names = sorted(spectra)
        with open(options.table, "w") as handle:
            handle.write("frequency total " + " ".join(names) + "\n")
            for k, f in enumerate(frequencies):
                values = [spectra[name][k] for name in names]
                row = [sum(values)] + values
                levels = [10 * math.log10(max((2 * math.pi * carrier) ** 2 * v / 2, 1e-300)) for v in row]
                handle.write(f"{f:.6g} " + " ".join(f"{level:.3f}" for level in levels) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
