#!/usr/bin/env python3
"""Gain, distortion and supply current of a tone deck, from the samples that the ADC holds."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))


ADC = ["time", "v(adc_bp)", "v(adc_tp)", "v(adc_bn)", "v(adc_tn)"]


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
    if not header or any(column not in header for column in columns):
        raise MeasurementError(f"{path} lacks one of the columns {columns} (header {header})")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has {len(rows)} rows or rows of the wrong width")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in columns}


def clock_instants(start, clock_period, offset, count):
    first = math.ceil((start - offset) / clock_period - 1e-9)
    return offset + clock_period * (first + np.arange(count))


def sample(time, values, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(
            f"capture {instants[0]:.4g} s to {instants[-1]:.4g} s is outside the run "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def held(data, instants, check, tolerance):
    """The ADC's differential sample held at each instant, checked to stay put until instant + check."""
    time = data["time"]
    plates = data["v(adc_bp)"] - data["v(adc_tp)"] - data["v(adc_bn)"] + data["v(adc_tn)"]
    values = sample(time, plates, instants)
    later = sample(time, plates, instants + check)
    drift = float(np.max(np.abs(later - values)))
    if drift > tolerance:
        raise MeasurementError(f"the ADC's sample moves by {drift:.3g} V while it should hold, "
                               "so the read instant is not in its hold phase")
    return values


def harmonics(period_samples):
    """Amplitude of each harmonic of one period of samples (index 1 is the fundamental)."""
    count = len(period_samples)
    spectrum = np.fft.rfft(period_samples) / count
    amplitude = 2 * np.abs(spectrum)
    amplitude[0] = abs(spectrum[0])
    if count % 2 == 0:
        amplitude[-1] = abs(spectrum[-1])
    return amplitude


def thd_db(amplitude):
    if len(amplitude) < 3:
        raise MeasurementError("too few samples a period for a distortion figure")
    fundamental = amplitude[1]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitude[2:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-12 * fundamental) / fundamental)


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few points to average the supply current")
    t = time[inside]
    v = values[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def measure(data, frequency, amplitude, periods, start, clock_period, held_offset, check=0.2e-6):
    samples_per_period = 1.0 / (frequency * clock_period)
    if abs(samples_per_period - round(samples_per_period)) > 1e-6:
        raise MeasurementError(f"{frequency} Hz is not coherent with the {clock_period} s clock")
    per_period = int(round(samples_per_period))
    instants = clock_instants(start, clock_period, held_offset, per_period * periods)
    output = held(data, instants, check, 1e-4 * amplitude).reshape(periods, per_period)

    last = harmonics(output[-1])
    previous = harmonics(output[-2]) if periods > 1 else None
    figures = {"out_amplitude_v": float(last[1])}
    figures["gain_db"] = 20 * math.log10(last[1] / amplitude)
    if previous is not None:
        # Against the input amplitude, because a leftover transient scales with full scale and
        # not with a tone that the filter attenuates.
        change = np.sqrt(np.mean((output[-1] - output[-2]) ** 2)) * math.sqrt(2)
        figures["period_diff_db"] = 20 * math.log10(max(change, 1e-15) / amplitude)
    if per_period >= 6:
        figures["thd_db"] = thd_db(last)
    if "i(vdd)" in data:
        figures["idd_ua"] = -1e6 * average(data["time"], data["i(vdd)"], instants[0], instants[-1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--amplitude", type=float, default=0.3, help="differential input peak, V")
    parser.add_argument("--start", type=float, default=200e-6, help="capture start, s")
    parser.add_argument("--clock", type=float, default=2e-6, help="clock period, s")
    parser.add_argument("--held", type=float, default=1.3e-6,
                        help="instant within each clock period where the ADC's sample is read, "
                             "0.3 us after the rising clk edge on which it was taken, s")
    parser.add_argument("--settled-db", type=float, default=-90.0,
                        help="largest change between the captured periods")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.dat"))
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.data, ADC)
        try:
            data.update(read_wrdata(args.data, ["i(vdd)"]))
        except MeasurementError:
            pass
        figures = measure(data, args.frequency, args.amplitude, args.periods, args.start,
                          args.clock, args.held)
        from design_ladder import prototype_response
        ideal = 20 * math.log10(abs(prototype_response(args.frequency)[0]))
    except MeasurementError as error:
        print(f"tone_post: {error}", file=sys.stderr)
        return 1

    figures["ideal_db"] = ideal
    figures["gain_error_db"] = abs(figures["gain_db"] - ideal)
    figures["atten_db"] = -figures["gain_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures.get("period_diff_db", -math.inf) > args.settled_db:
        print(f"tone_post: the two captured periods differ by {figures['period_diff_db']:.1f} dB, "
              f"more than {args.settled_db} dB, so the capture is not settled", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
