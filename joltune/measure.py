import math

import numpy as np

START_PHASE = 90.0        # deg at the first frequency, beyond which the loop is not negative feedback
STEP_TOLERANCE = 0.01     # of the asked step, for the input that the deck applied
STILL = 0.001             # of the step, the most that the output may still move over the last tenth of the run
SETTLED = 0.01            # of the step, the band of settle_us
FIRST_ORDER = 0.1         # the most by which the error's early time constant may exceed its late one


class BenchError(Exception):
    pass


def open_loop(frequency, magnitude, phase, what="the gain", sense="so out does not follow inp"):
    """Gain at the first frequency, the unity-gain frequency and the phase margin there.

    The gain must fall through 0 dB once and stay below: a gain that comes back above 0 dB is a
    ringing loop, for which no phase margin is defined."""
    if magnitude[0] <= 0:
        raise BenchError(f"{what} at {frequency[0]:g} Hz is {magnitude[0]:.3g} dB, so it never crosses 0 dB")
    if abs(phase[0]) >= START_PHASE:
        raise BenchError(f"the phase at {frequency[0]:g} Hz is {phase[0]:.3g} deg, {sense}")
    below = magnitude < 0
    if not below.any():
        raise BenchError(f"{what} stays above 0 dB up to {frequency[-1]:g} Hz")
    first = int(np.argmax(below))
    again = np.nonzero(~below[first:])[0]
    if len(again):
        raise BenchError(f"{what} crosses 0 dB at {frequency[first] / 1e3:.3g} kHz and comes back above it at "
                         f"{frequency[first + again[0]] / 1e3:.3g} kHz: a loop rings")
    # a jump of a whole turn between two points is taken out, so that the lag accumulates from the first point
    # and a loop that lags past 360 deg keeps its negative margin
    phase = np.unwrap(np.asarray(phase, dtype=float), period=360)
    low, high = first - 1, first
    share = magnitude[low] / (magnitude[low] - magnitude[high])
    unity = frequency[low] * (frequency[high] / frequency[low]) ** share
    angle = phase[low] + share * (phase[high] - phase[low])
    return {"gain_db": float(magnitude[0]), "gbw_khz": float(unity / 1e3), "pm_deg": float(180 + angle)}


def return_ratio(driver, load, current):
    """Loop gain from a voltage and a current injected at one break (R. D. Middlebrook, "Measurement of loop
    gain in feedback systems", Int. J. Electronics, 1975).

    driver and load are the break's two node voltages with a unit voltage source in series between them,
    current is that source's current from load to driver with a unit current pushed into the driver's node
    instead. Neither the driver's nor the load's impedance need be negligible."""
    voltage_ratio = -driver / load
    current_ratio = (1 + current) / -current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margin(frequency, loop):
    """Gain at the first frequency, unity-gain frequency and phase margin of a complex loop gain."""
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise BenchError("the loop gain holds a zero or a value that is not finite")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = open_loop(frequency, magnitude, phase, what="the loop gain",
                      sense="so the loop is not negative feedback")
    return {"gain_db": found["gain_db"], "ugf_khz": found["gbw_khz"], "pm_deg": found["pm_deg"]}


def crossing(time, value, level):
    """First time at which a falling value reaches level, between samples."""
    below = np.nonzero(value <= level)[0]
    if not len(below):
        return None
    index = below[0]
    if index == 0:
        return float(time[0])
    share = (value[index - 1] - level) / (value[index - 1] - value[index])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def settling_time(time, value, target, band):
    """Time from which value stays within band of target to the end of the run, None if it ends outside."""
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if not len(outside):
        return float(time[0])
    last = outside[-1]
    if last == len(value) - 1:
        return None
    distance = np.abs(value - target) - band
    share = distance[last] / (distance[last] - distance[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def step_response(time, vin, vout, delay, step):
    """GBW from the small-signal time constant, settling time and overshoot of a buffer's step.

    The error falls from 50% to 5% of the step in ln(10) time constants of a first-order response,
    which leaves out the delay of the higher poles at the start and the slow tail of a doublet. A step
    whose decay from 50% to 20% is more than 10% slower than from 20% to 5% is refused."""
    time, vin, vout = (np.asarray(values, dtype=float) for values in (time, vin, vout))
    if len(time) < 10 or time[-1] <= 2 * delay:
        raise BenchError(f"the run ends at {time[-1]:g} s, too soon after the step at {delay:g} s")
    before = (time >= delay / 2) & (time < delay)
    if not before.any():
        raise BenchError(f"no sample before the step at {delay:g} s")
    tail = time >= time[-1] - 0.1 * (time[-1] - delay)
    applied = vin[tail].mean() - vin[before].mean()
    if abs(applied - step) > STEP_TOLERANCE * abs(step):
        raise BenchError(f"the input stepped by {1e3 * applied:.4g} mV, not {1e3 * step:.4g} mV")

    start, final = vout[before].mean(), vout[tail].mean()
    moved = final - start
    if not 0.5 < moved / step < 1.5:
        raise BenchError(f"the output moved {1e3 * moved:.4g} mV for a step of {1e3 * step:.4g} mV, so it does "
                         f"not follow the input")
    if np.ptp(vout[tail]) > STILL * abs(step):
        raise BenchError(f"the output still moves by {1e3 * np.ptp(vout[tail]):.3g} mV over the last tenth of "
                         f"the run")

    after = time >= delay
    elapsed, error = time[after] - delay, (final - vout[after]) / moved
    half, fifth, twentieth = (crossing(elapsed, error, level) for level in (0.5, 0.2, 0.05))
    if None in (half, fifth, twentieth) or not half < fifth < twentieth:
        raise BenchError("the output never comes within 5% of its final value")
    constant = (twentieth - half) / math.log(10)
    # a second pole near unity slows the early decay, and the 50% to 5% time then reads more than the GBW;
    # a doublet's slow tail reads less, which a least-GBW row takes as it is
    early, late = (fifth - half) / math.log(2.5), (twentieth - fifth) / math.log(4)
    if early / late - 1 > FIRST_ORDER:
        raise BenchError(f"the error falls with a time constant of {1e6 * early:.3g} us from 50% to 20% and "
                         f"{1e6 * late:.3g} us from 20% to 5%, so the step is not first order")
    settled = settling_time(elapsed, error, 0.0, SETTLED)
    if settled is None:
        raise BenchError("the output ends outside 1% of its final value")
    # an output that never passes its final value has no overshoot
    overshoot = max(0.0, -float(error.min()))
    return {"gbw_step_khz": 1 / (2 * math.pi * constant) / 1e3, "settle_us": 1e6 * settled,
            "overshoot_pct": 100 * overshoot}
