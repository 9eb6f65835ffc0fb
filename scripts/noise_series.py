#!/usr/bin/env python3
"""Seeded noise for the model's noise run, sized from the jitter budget's
input, and the integrated jitter of that run's divided edges. Both are
estimates from simulated sensitivities and device noise."""

import argparse
import cmath
import json
import math
import random
import re
import sys

import jitter

STATEMENT = ("estimate from simulated sensitivities (ISF) and device noise (.noise), "
             "through the model's loop with seeded noise")


class SeriesError(Exception):
    pass


def smallest_factor(count):
    for factor in (2, 3, 5, 7):
        if count % factor == 0:
            return factor
    factor = 11
    while factor * factor <= count:
        if count % factor == 0:
            return factor
        factor += 2
    return count


def transform(values, sign=-1):
    """Discrete Fourier transform, sum of x[n] exp(sign 2 pi j k n / N),
    by mixed-radix decimation in time."""
    count = len(values)
    if count == 1:
        return list(values)
    radix = smallest_factor(count)
    if radix == count:
        return [sum(values[n] * cmath.exp(sign * 2j * math.pi * k * n / count) for n in range(count))
                for k in range(count)]
    part = count // radix
    subs = [transform(values[r::radix], sign) for r in range(radix)]
    result = [0j] * count
    twiddle = [cmath.exp(sign * 2j * math.pi * k / count) for k in range(count)]
    for k in range(count):
        total = 0j
        for r in range(radix):
            total += subs[r][k % part] * twiddle[(r * k) % count]
        result[k] = total
    return result


def whole(value, what):
    rounded = round(value)
    if rounded < 1 or abs(value - rounded) > 1e-6 * max(1.0, abs(value)):
        raise SeriesError(f"{what} is {value:.9g}, not a whole number")
    return int(rounded)


def sinc(x):
    return 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)


def spectra(data, frequencies):
    """The loop's fref, and the two injected spectra at each frequency: the
    ring's side as fractional frequency (1/Hz), and the reference's side as
    edge time (s^2/Hz), the edge sources cut at fref / 2. The sources are
    summed on a grid of 20 points a decade and read from it log-log, since
    their own spectra come on a coarser grid."""
    loop = jitter.Loop(jitter.field(data, "loop", "input"))
    low, high = frequencies[0], frequencies[-1]
    points = max(int(20 * math.log10(high / low)) + 2, 2)
    coarse = jitter.grid(low, high, points)
    sums = {"rate": [0.0] * points, "ring": [0.0] * points, "reference": [0.0] * points}
    for name, side, spectrum in jitter.sources(data):
        sums[side] = [a + b for a, b in zip(sums[side], spectrum(coarse))]
    resample = jitter.Resampler(coarse, frequencies)
    rate = resample(sums["rate"])
    ring = resample(sums["ring"])
    reference = resample(sums["reference"])
    for k, frequency in enumerate(frequencies):
        if frequency <= loop.fref / 2:
            rate[k] += (2 * math.pi * frequency) ** 2 * ring[k]
        else:
            reference[k] = 0.0
    return loop.fref, rate, reference


def multisine(levels, frequencies, step, count, seed_source, derivative=False):
    """One period of a random-phase multisine sampled every step: each tone
    carries the power of its bin, sqrt(2 S df), raised against the droop of
    linear interpolation between samples. As a derivative, the tones are
    those of the signal's time derivative."""
    spacing = 1.0 / (count * step)
    bins = [0j] * count
    for k, (frequency, level) in enumerate(zip(frequencies, levels), start=1):
        phase = seed_source.uniform(0, 2 * math.pi)
        if level <= 0:
            continue
        amplitude = math.sqrt(2 * level * spacing) / sinc(frequency * step) ** 2
        if derivative:
            amplitude *= 2 * math.pi * frequency
            phase += math.pi / 2
        bins[k] = 0.5 * amplitude * cmath.exp(1j * phase)
        bins[count - k] = bins[k].conjugate()
    return [value.real for value in transform(bins, +1)]


def synthesise(data, seed, period, step, duration):
    """Rail noise as fractional frequency and the reference side's edge time
    over the run, each a random-phase multisine of the given period from
    one seed. Returns times, the total fractional frequency, the reference
    side's part of it and the reference side's edge time, which is minus
    the exact integral of that part between linear samples."""
    fref = jitter.number(jitter.field(jitter.field(data, "loop", "input"), "fref", "loop"), "fref",
                         positive=True, allow_zero=False)
    count = whole(period / step, "the period over the step")
    whole(period * fref, "the period in reference cycles")
    if count % 2:
        raise SeriesError(f"the period holds {count} samples, not an even count")
    total = whole(duration / step, "the run over the step") + 1
    frequencies = [k / period for k in range(1, count // 2)]
    fref, rate, reference = spectra(data, frequencies)
    source = random.Random(seed)
    ring_side = multisine(rate, frequencies, step, count, source)
    reference_side = multisine(reference, frequencies, step, count, source, derivative=True)
    reference_side = [-value for value in reference_side]
    times = [i * step for i in range(total)]
    ring = [ring_side[i % count] for i in range(total)]
    rates = [reference_side[i % count] for i in range(total)]
    edge_times = [0.0]
    for i in range(1, total):
        edge_times.append(edge_times[-1] - 0.5 * step * (rates[i - 1] + rates[i]))
    return times, [a + b for a, b in zip(ring, rates)], rates, edge_times


def read_table(path, columns, what):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SeriesError(f"cannot read {what} {path}: {error}")
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SeriesError(f"{what} {path} line {number} is not a row of numbers: {line!r}")
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise SeriesError(f"{what} {path} line {number} does not hold {columns} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise SeriesError(f"{what} {path} holds fewer than two rows")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise SeriesError(f"{what} {path}: the times do not rise")
    return rows


def read_edges(path):
    """Rising edge times of the one node that ngspice's eprint wrote: a
    header that ends with the node's name, lines of a time and a state,
    then the messages and statistics, each under a line of asterisks."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SeriesError(f"cannot read the edge record {path}: {error}")
    data = re.compile(r"^\s*([-+]?\d+\.\d+e[-+]\d+)\s+([01UX])([SRZU]?)\s*$", re.IGNORECASE)
    index = next((k for k, line in enumerate(lines) if line.strip() == "Time or Step"), None)
    if index is None:
        raise SeriesError(f"the edge record {path} has no header")
    rises = []
    previous = None
    count = 0
    for line in lines[index + 2:]:
        if not line.strip():
            continue
        if line.startswith("****"):
            break
        match = data.match(line)
        if not match:
            raise SeriesError(f"the edge record {path} has a line that is not an event: {line!r}")
        time, state = float(match.group(1)), match.group(2).upper()
        if state == "1" and previous == "0":
            rises.append(time)
        previous = state
        count += 1
    if count == 0:
        raise SeriesError(f"the edge record {path} holds no event")
    return rises


def reference_time(rows, time):
    """The reference side's edge time at a time, exact between samples of
    its rate, which is linear there."""
    step = rows[1][0] - rows[0][0]
    index = int((time - rows[0][0]) / step)
    if index < 0 or index >= len(rows) - 1:
        raise SeriesError(f"the reference noise does not reach {time:.6g} s")
    t0, rate0, edge0 = rows[index]
    rate1 = rows[index + 1][1]
    offset = time - t0
    return edge0 - (rate0 * offset + (rate1 - rate0) * offset * offset / (2 * step))


def integrated(rises, reference, start, period, cycles, band):
    """Root of the power of the edge-time error from band[0] to band[1], from
    the first cycles rising edges at or after start. Each error is the edge
    less the reference side's edge time, against a grid of the period from
    the first edge, less the mean. Each bin of the transform counts by the
    share of its cell, one bin wide, that lies inside the band."""
    chosen = [time for time in rises if time >= start][:cycles]
    if len(chosen) < cycles:
        raise SeriesError(f"the record holds {len(chosen)} rising edges from {start:.6g} s, {cycles} expected")
    for a, b in zip(chosen, chosen[1:]):
        if not 0.5 * period < b - a < 1.5 * period:
            raise SeriesError(f"edges at {a:.9g} and {b:.9g} s are not one period apart")
    errors = []
    for k, time in enumerate(chosen):
        shift = reference_time(reference, time) if reference else 0.0
        errors.append(time - shift - (chosen[0] + k * period))
    mean = sum(errors) / cycles
    errors = [e - mean for e in errors]
    if max(abs(e) for e in errors) > 0.25 * period:
        raise SeriesError("the edges wander by more than a quarter period, so the loop is not locked")
    bins = transform([complex(e) for e in errors])
    spacing = 1.0 / (cycles * period)
    total = 0.0
    spectrum = []
    for k in range(1, cycles // 2 + 1):
        power = abs(bins[k]) ** 2 / cycles ** 2
        if 2 * k != cycles:
            power *= 2
        low = max((k - 0.5) * spacing, band[0])
        high = min((k + 0.5) * spacing, band[1])
        if high > low:
            total += power * (high - low) / spacing
            spectrum.append((k * spacing, power / spacing))
    return math.sqrt(total), math.sqrt(sum(e * e for e in errors) / cycles), spectrum


def deviation(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=STATEMENT)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("synthesise", help="write the run's noise from a budget input")
    make.add_argument("input")
    make.add_argument("--seed", type=int, required=True)
    make.add_argument("--period", type=float, required=True)
    make.add_argument("--step", type=float, required=True)
    make.add_argument("--duration", type=float, required=True)
    make.add_argument("--noise", required=True, help="time and fractional frequency, for a filesource")
    make.add_argument("--reference", required=True, help="time, rate and edge time of the reference side")
    measure = commands.add_parser("measure", help="integrated jitter of a run's rising edges")
    measure.add_argument("edges")
    measure.add_argument("--reference", help="the reference side's noise of the run")
    measure.add_argument("--start", type=float, required=True)
    measure.add_argument("--period", type=float, required=True)
    measure.add_argument("--cycles", type=int, required=True)
    measure.add_argument("--band", type=float, nargs=2, required=True)
    measure.add_argument("--table", help="write the phase noise of the edges in dBc/Hz to this file")
    measure.add_argument("--carrier", type=float, help="the output frequency for the table")
    options = parser.parse_args(argv)
    try:
        if options.command == "synthesise":
            try:
                with open(options.input) as handle:
                    data = json.load(handle)
            except (OSError, ValueError) as error:
                raise SeriesError(f"cannot read {options.input}: {error}")
            times, total, rates, edges = synthesise(data, options.seed, options.period, options.step,
                                                    options.duration)
            write_rows(options.noise, zip(times, total))
            write_rows(options.reference, zip(times, rates, edges))
            count = whole(options.period / options.step, "the period over the step")
            ring = [a - b for a, b in zip(total[:count], rates[:count])]
            print(f"# {STATEMENT}")
            print(f"# ring side, fractional frequency rms {deviation(ring):.4g}")
            print(f"# reference side, edge time rms {deviation(edges[:count]) * 1e12:.4g} ps")
        else:
            rises = read_edges(options.edges)
            reference = read_table(options.reference, 3, "reference noise") if options.reference else None
            band = options.band
            if not 0 < band[0] < band[1]:
                raise SeriesError(f"band {band} does not rise from above zero")
            if options.cycles < 16:
                raise SeriesError(f"{options.cycles} cycles are too few for a spectrum")
            value, rms, spectrum = integrated(rises, reference, options.start, options.period, options.cycles, band)
            if options.table:
                if options.carrier is None or options.carrier <= 0:
                    raise SeriesError("a phase noise table needs the carrier frequency")
                with open(options.table, "w") as handle:
                    handle.write("frequency run\n")
                    for frequency, level in spectrum:
                        phase = (2 * math.pi * options.carrier) ** 2 * level / 2
                        handle.write(f"{frequency:.6g} {10 * math.log10(max(phase, 1e-300)):.3f}\n")
            print(f"# {STATEMENT}")
            print(f"# rms of the edge-time error over every frequency {rms * 1e12:.4g} ps")
            print(f"jitter_ps = {value * 1e12:.4g}")
    except (SeriesError, jitter.BudgetError) as error:
        print(f"noise_series: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
