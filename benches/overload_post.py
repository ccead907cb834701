#!/usr/bin/env python3
"""Recovery of the filter from an overload, from the samples that the ADC holds."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tone_post import MeasurementError, clock_instants, harmonics, held, read_wrdata, sample, thd_db  # noqa: E402
import design_ladder  # noqa: E402  (tone_post puts scripts/ on the path)

COLUMNS = ["time", "input", "v(adc_bp)", "v(adc_tp)", "v(adc_bn)", "v(adc_tn)", "v(outp)", "v(outn)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.i2p)",
           "v(xdut.i2n)", "v(xdut.vocm)", "v(xdut.int_rst)"]


# LADDER IN THE TIME DOMAIN

class Ladder:
    """Charge equations of the ladder as a state update once a clock period.

    A0 X[n] + A1 X[n-1] = B0 u[n] + B1 u[n-1], with X = (V1, I2, V3) at the end of the output's
    hold phase and u[n] the input sampled one clock period earlier, as design_ladder.z_states
    defines them. Its z-domain matrix is first order in 1/z, so its values at two frequencies fix
    A0, A1, B0 and B1, and a third frequency checks them.
    """

    def __init__(self, result=None):
        result = result or design_ladder.design()
        self.caps, self.branches = result["caps"], result["branches"]
        points = [self._matrices(f) for f in (11e3, 73e3)]
        inverse_z = [np.exp(-2j * math.pi * f / design_ladder.F_SAMPLE) for f in (11e3, 73e3)]
        span = inverse_z[0] - inverse_z[1]
        a1 = (points[0][0] - points[1][0]) / span
        b1 = (points[0][1] - points[1][1]) / span
        a0 = points[0][0] - a1 * inverse_z[0]
        b0 = points[0][1] - b1 * inverse_z[0]

        check_matrix, check_drive = self._matrices(151e3)
        check_z = np.exp(-2j * math.pi * 151e3 / design_ladder.F_SAMPLE)
        scale = np.max(np.abs(a0))
        if (np.max(np.abs(a0 + a1 * check_z - check_matrix)) > 1e-9 * scale
                or np.max(np.abs(b0 + b1 * check_z - check_drive)) > 1e-9 * scale):
            raise MeasurementError("the charge equations are not first order in 1/z")

        self.update = -np.linalg.solve(a0.real, a1.real)
        self.drive = np.linalg.solve(a0.real, b0.real)
        self.drive_previous = np.linalg.solve(a0.real, b1.real)

    def _matrices(self, freq):
        names = design_ladder.INTEGRATORS
        inverse = np.column_stack([design_ladder.z_states([freq], self.caps, self.branches,
                                                          inject=name)[:, 0] for name in names])
        matrix = np.linalg.inv(inverse)
        drive = matrix @ design_ladder.z_states([freq], self.caps, self.branches)[:, 0]
        return matrix, drive

    def run(self, inputs, first=0, state=None, limit=None):
        """States after each input sample, held at zero before index first.

        limit, if given, clips every state to +-limit[n] where it is not NaN.
        """
        states = np.zeros((len(inputs), 3))
        current = np.zeros(3) if state is None else np.asarray(state, dtype=float)
        previous = 0.0
        for n, value in enumerate(inputs):
            if n < first:
                current = np.zeros(3)
            else:
                current = self.update @ current + self.drive * value + self.drive_previous * previous
                if limit is not None and not math.isnan(limit[n]):
                    current = np.clip(current, -limit[n], limit[n])
            previous = value
            states[n] = current
        return states

    def free_response(self, count):
        """Output over count periods from a unit state of each integrator, one column each."""
        columns = []
        for index in range(3):
            state = np.zeros(3)
            state[index] = 1.0
            columns.append(self.run(np.zeros(count), state=state)[:, 2])
        return np.column_stack(columns)

    def tone_gain(self, frequency):
        """Output phasor for the input tone Im(exp(j w t)), referred to the input's sampling instants."""
        return complex(design_ladder.z_states([frequency], self.caps, self.branches)[2, 0])

    def steady_output(self, phasor, frequency, instants):
        """Output for the input tone Im(phasor exp(j w t)) sampled at instants."""
        return np.imag(phasor * self.tone_gain(frequency) * np.exp(2j * math.pi * frequency * instants))


# MEASUREMENT

def tone_phasor(values, instants, frequency):
    """Least-squares phasor P of a sampled tone Im(P exp(j w t)), and its largest misfit."""
    basis = np.column_stack([np.sin(2 * math.pi * frequency * instants),
                             np.cos(2 * math.pi * frequency * instants)])
    (real, imaginary), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(real, imaginary), float(np.max(np.abs(values - basis @ [real, imaginary])))


def release_time(time, reset):
    high = np.max(reset)
    if high <= 0:
        raise MeasurementError("int_rst never rose")
    falls = np.nonzero((reset[:-1] >= high / 2) & (reset[1:] < high / 2))[0]
    if falls.size == 0:
        raise MeasurementError("the integrators were never released")
    k = falls[-1]
    return float(np.interp(high / 2, [reset[k + 1], reset[k]], [time[k + 1], time[k]]))


def measure(data, frequency, amplitude, overload_end, clock, sampled, held_offset, sample_at,
            thd_limit=-60.0, gain_limit=0.5, hold=5, ladder=None):
    ladder = ladder or Ladder()
    per_period = 1.0 / (frequency * clock)
    if abs(per_period - round(per_period)) > 1e-6:
        raise MeasurementError(f"{frequency} Hz is not coherent with the {clock} s clock")
    per_period = int(round(per_period))

    # SAMPLES
    # The ADC samples the output on each rising clk edge and holds it until it is read. Each
    # output sample carries the input sampled one period earlier, when the input branch opens at
    # the rising clk edge. The integrators' own nodes are read at the ADC's sampling instants.
    time = data["time"]
    release = release_time(time, data["v(xdut.int_rst)"])
    count = int(math.floor((time[-1] - held_offset - 0.2e-6) / clock)) + 1
    instants = clock_instants(0.0, clock, sampled, count)
    instants = instants[instants - clock + (sample_at - sampled) >= time[0]]
    input_instants = instants - clock + (sample_at - sampled)
    inputs = sample(time, data["input"], input_instants)
    output = held(data, instants + (held_offset - sampled), 0.2e-6, 1e-4 * amplitude)

    first = int(np.searchsorted(instants, release))
    after = int(np.searchsorted(input_instants, overload_end))
    if first >= after:
        raise MeasurementError("the overload ended before the integrators were released")
    if len(instants) - after < per_period + hold:
        raise MeasurementError("the run ends less than a tone period after the overload")

    # INPUT
    phasor, misfit = tone_phasor(inputs[after:], input_instants[after:], frequency)
    if misfit > 1e-3 * abs(phasor):
        raise MeasurementError(f"the input after the overload is not a clean tone (misfit {misfit:.3g} V)")
    if abs(abs(phasor) / amplitude - 1) > 0.01:
        raise MeasurementError(f"the input after the overload is {abs(phasor):.4g} V, not {amplitude} V")
    overload_peak = float(np.max(np.abs(inputs[first:after])))
    if overload_peak < 1.5 * amplitude:
        raise MeasurementError(f"the input peaks at {overload_peak:.3g} V before the end, so no overload")

    # ERROR AGAINST THE IDEAL LADDER
    # The ideal starts from the reset state at the release and gets the same input samples, so
    # the filter's own transient after the amplitude step is not counted as an error. What stays
    # after the step is a steady tone (the circuit's small gain and phase error against the ideal,
    # allowed up to the gain limit) and a decay, that of the overload together with the step of
    # that small linear error. A least-squares fit of the tone, a DC offset and the ladder's three
    # free modes over the whole full-scale part takes the tone out, and the recovery is read on
    # what is left, sample by sample. This needs only a few clock periods past the recovery, where
    # a THD window would need a whole tone period.
    ideal_states = ladder.run(inputs, first)
    ideal = ideal_states[:, 2]
    error = output - ideal
    tail = np.arange(after, len(instants))
    angle = 2 * math.pi * frequency * input_instants[tail]
    tone_basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(tail.size)])
    basis = np.column_stack([tone_basis, ladder.free_response(tail.size)])
    coefficients, *_ = np.linalg.lstsq(basis, error[tail], rcond=None)
    residual = error[tail] - tone_basis @ coefficients[:3]

    # GAIN AND THD REACHED
    # The gain is that of the fitted steady tone. The THD is taken over the last tone period, with
    # the ideal ladder's own transient taken out of the output, so it holds whatever is left of the
    # decay in that period.
    steady = ladder.steady_output(phasor, frequency, input_instants)
    fundamental = phasor * ladder.tone_gain(frequency) + complex(coefficients[0], coefficients[1])
    figures = {"gain_db": 20 * math.log10(abs(fundamental) / abs(phasor))}
    ideal_db = 20 * math.log10(abs(design_ladder.prototype_response(frequency)[0]))
    figures["gain_error_db"] = abs(figures["gain_db"] - ideal_db)
    figures["phase_error_deg"] = math.degrees(
        np.angle(fundamental / (phasor * ladder.tone_gain(frequency))))
    if abs(figures["phase_error_deg"]) > 45:
        raise MeasurementError(f"the output tone is {figures['phase_error_deg']:.0f} deg off the "
                               "ideal ladder's, so the output is inverted or misaligned")
    last = harmonics((output - ideal + steady)[-per_period:])
    figures["thd_db"] = thd_db(last)

    # RECOVERY
    # Recovered once the residual stays within the THD limit of the output tone's rms value, so
    # that every tone period from there on meets the limit whatever the shape of the residual.
    bound = 10 ** (thd_limit / 20) * abs(fundamental) / math.sqrt(2)
    outside = np.nonzero(np.abs(residual) > bound)[0]
    recovered = 0 if outside.size == 0 else outside[-1] + 1
    figures["recovered"] = tail.size - recovered >= hold and figures["gain_error_db"] <= gain_limit
    if figures["recovered"]:
        figures["recovery_us"] = (instants[tail[recovered]] - overload_end) * 1e6
    figures["residual_end_db"] = 20 * math.log10(
        max(float(np.max(np.abs(residual[-hold:]))), 1e-15) / (abs(fundamental) / math.sqrt(2)))

    # SWING IN THE OVERLOAD
    # Differential peaks of the three integrators in the overload, beside the ideal ladder's, and
    # the largest departure of any integrator's output common mode from vocm from the release on.
    vocm = sample(time, data["v(xdut.vocm)"], instants)
    shifts = []
    for index, (name, plus, minus) in enumerate((("v1", "v(xdut.v1p)", "v(xdut.v1n)"),
                                                 ("i2", "v(xdut.i2p)", "v(xdut.i2n)"),
                                                 ("v3", "v(outp)", "v(outn)"))):
        positive = sample(time, data[plus], instants)
        negative = sample(time, data[minus], instants)
        figures[f"{name}_peak_v"] = float(np.max(np.abs(positive - negative)[first:after]))
        figures[f"{name}_ideal_peak_v"] = float(np.max(np.abs(ideal_states[first:after, index])))
        shifts.append(float(np.max(np.abs((positive + negative) / 2 - vocm)[first:])))
    figures["cm_shift_mv"] = 1e3 * max(shifts)
    return figures


# RECOVERY BOUND

def recovery_bound(frequency, amplitude, overload, overload_end, release, clock, sampled,
                   sample_at, limit, thd_limit=-60.0, ladder=None):
    """Recovery time, in us, of the ideal ladder whose states are clipped at limit in the overload.

    The input is the deck's tone, overload times larger until overload_end, and the states are
    zero until release. The clipped ladder is compared with the unclipped one by the same rule
    as the measurement.
    """
    ladder = ladder or Ladder()
    instants = clock_instants(0.0, clock, sampled, int((overload_end + 300e-6) / clock))
    input_instants = instants - clock + (sample_at - sampled)
    instants, input_instants = instants[input_instants >= 0], input_instants[input_instants >= 0]
    scale = np.where(input_instants < overload_end, overload, 1.0)
    inputs = scale * amplitude * np.sin(2 * math.pi * frequency * input_instants)
    first = int(np.searchsorted(instants, release))
    after = int(np.searchsorted(input_instants, overload_end))
    clip = np.where(input_instants < overload_end, limit, np.nan)
    ideal = ladder.run(inputs, first)[:, 2]
    clipped = ladder.run(inputs, first, limit=clip)[:, 2]
    bound = 10 ** (thd_limit / 20) * amplitude * abs(ladder.tone_gain(frequency)) / math.sqrt(2)
    outside = np.nonzero(np.abs(clipped - ideal)[after:] > bound)[0]
    recovered = after if outside.size == 0 else after + outside[-1] + 1
    return (instants[recovered] - overload_end) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--overload-end", type=float, required=True, help="end of the overload, s")
    parser.add_argument("--amplitude", type=float, default=0.3,
                        help="differential input peak after the overload, V")
    parser.add_argument("--clock", type=float, default=2e-6, help="clock period, s")
    parser.add_argument("--sampled", type=float, default=1.0e-6,
                        help="instant within each clock period where the ADC samples, the rising clk edge, s")
    parser.add_argument("--held", type=float, default=1.3e-6,
                        help="instant within each clock period where the ADC's sample is read, s")
    parser.add_argument("--sample", type=float, default=1.0e-6,
                        help="input sampling instant within each clock period, s")
    parser.add_argument("--thd-limit", type=float, default=-60.0)
    parser.add_argument("--gain-limit", type=float, default=0.5)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload.dat"))
    parser.add_argument("--bound", type=float, metavar="LIMIT",
                        help="print the recovery time of the ideal ladder clipped at LIMIT volts "
                             "in the overload, for --overload X and --release T, and measure nothing")
    parser.add_argument("--overload", type=float, default=2.0)
    parser.add_argument("--release", type=float, default=17e-6)
    args = parser.parse_args(argv)

    if args.bound is not None:
        bound = recovery_bound(args.frequency, args.amplitude, args.overload, args.overload_end,
                               args.release, args.clock, args.sampled, args.sample, args.bound,
                               args.thd_limit)
        print(f"recovery_bound_us = {bound:.6g}")
        return 0

    try:
        data = read_wrdata(args.data, COLUMNS)
        figures = measure(data, args.frequency, args.amplitude, args.overload_end, args.clock,
                          args.sampled, args.held, args.sample, args.thd_limit, args.gain_limit)
    except MeasurementError as error:
        print(f"overload_post: {error}", file=sys.stderr)
        return 1

    recovered = figures.pop("recovered")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not recovered:
        print(f"overload_post: not back within {args.thd_limit} dB of THD and {args.gain_limit} dB "
              "of gain before the last samples of the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
