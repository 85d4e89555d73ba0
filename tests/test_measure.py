import math

import numpy as np
import pytest

from joltune import bench, spice
from joltune.measure import (BenchError, crossing, loop_margin, open_loop, return_ratio, settling_time,
                             step_response)

FREQUENCY = np.logspace(0, 9, bench.LOOP_POINTS)


# the return ratio from both injections

def injections(gain, driver_impedance, load_impedance):
    """The three readings of a loop whose driver is -gain v(load) behind driver_impedance into load_impedance."""
    # voltage run: load = driver + 1
    load = 1 / (1 + gain + driver_impedance / load_impedance)
    driver = load - 1
    # current run: 1 A into the driver's node, shared between the load and the driver's impedance
    node = 1 / (1 / load_impedance + (1 + gain) / driver_impedance)
    current = -node / load_impedance
    return driver, load, current


@pytest.mark.parametrize("driver_impedance, load_impedance", [(1e3, 1e9), (1e9, 1e3), (1e6, 1e6)])
def test_return_ratio_hand_calculation(driver_impedance, load_impedance):
    # the loop gain is gain ZL / (ZL + ZD) whichever side is the stiffer, where -v(driver)/v(load)
    # alone gives gain + ZD / ZL
    gain = 1000 / (1 + 1j * FREQUENCY / 1e3)
    loop = return_ratio(*injections(gain, driver_impedance, load_impedance))
    expected = gain * load_impedance / (load_impedance + driver_impedance)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_a_load_as_stiff_as_the_driver_halves_the_loop_gain():
    # equal impedances: the loop gain is 500 / (1 + jf / 1 kHz), so unity falls at 500 kHz with 90 deg of
    # margin, where -v(driver)/v(load) alone, gain + 1, never falls below unity
    gain = 1000 / (1 + 1j * FREQUENCY / 1e3)
    found = loop_margin(FREQUENCY, return_ratio(*injections(gain, 1e6, 1e6)))
    assert found["gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert found["ugf_khz"] == pytest.approx(500, rel=0.01)
    assert found["pm_deg"] == pytest.approx(90, abs=0.5)


def two_poles(gain=1000.0, first=100.0, second=1e6):
    return gain / (1 + 1j * FREQUENCY / first) / (1 + 1j * FREQUENCY / second)


def test_loop_margin_hand_calculation():
    # 60 dB with poles at 100 Hz and 1 MHz: unity near 100 kHz, where the second pole takes atan(0.1)
    found = loop_margin(FREQUENCY, two_poles())
    unity = 1e3 * found["ugf_khz"]
    assert found["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert unity == pytest.approx(99.5e3, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 1e6)), abs=0.3)


def test_loop_margin_of_a_lower_second_pole_is_less():
    # poles at 100 Hz and 100 kHz: two loops of unequal margin, each judged on its own
    near, far = loop_margin(FREQUENCY, two_poles(second=1e5)), loop_margin(FREQUENCY, two_poles())
    assert near["pm_deg"] < far["pm_deg"] - 30


@pytest.mark.parametrize("loop, message", [
    (two_poles(gain=0.1), "never crosses 0 dB"),
    (-two_poles(), "not negative feedback"),
    # a resonance at 300 kHz with a Q of 50 lifts the loop gain above 0 dB again after unity
    (two_poles() / (1 - (FREQUENCY / 3e5) ** 2 + 1j * FREQUENCY / 3e5 / 50), "comes back above"),
    (two_poles() * np.where(FREQUENCY > 1e8, np.nan, 1), "not finite"),
])
def test_a_loop_without_a_margin_fails(loop, message):
    with pytest.raises(BenchError, match=message):
        loop_margin(FREQUENCY, loop)


# the step

def first_order(constant=25e-6, delay=100e-6, step=10e-3, end=3.1e-3, points=4000):
    time = np.linspace(0, end, points)
    vin = 0.245 + step * (time >= delay)
    vout = 0.245 + step * np.where(time >= delay, 1 - np.exp(-(time - delay) / constant), 0)
    return time, vin, vout


def test_step_of_a_first_order_buffer_hand_calculation():
    # error exp(-t/tau): GBW 1/(2 pi tau), 1% reached at tau ln(100), no overshoot
    found = step_response(*first_order(), delay=100e-6, step=10e-3)
    assert found["gbw_step_khz"] == pytest.approx(1 / (2 * math.pi * 25e-6) / 1e3, rel=0.01)
    assert found["settle_us"] == pytest.approx(25 * math.log(100), rel=0.01)
    assert found["overshoot_pct"] == pytest.approx(0, abs=1e-9)


def test_step_overshoot_hand_calculation():
    # a first-order step with a 3% bump 10 tau after the edge: the output passes its final value by
    # 3% - exp(-10) = 2.995% there
    time, vin, vout = first_order()
    bump = 0.03 * np.exp(-((time - 100e-6 - 250e-6) / 20e-6) ** 2)
    found = step_response(time, vin, vout + 10e-3 * bump, delay=100e-6, step=10e-3)
    assert found["overshoot_pct"] == pytest.approx(100 * (0.03 - math.exp(-10)), rel=0.01)
    assert found["gbw_step_khz"] == pytest.approx(1 / (2 * math.pi * 25e-6) / 1e3, rel=0.01)


def test_twice_the_time_constant_halves_the_gbw():
    fast, slow = (step_response(*first_order(constant), delay=100e-6, step=10e-3) for constant in (20e-6, 40e-6))
    assert fast["gbw_step_khz"] == pytest.approx(2 * slow["gbw_step_khz"], rel=0.01)
    assert slow["settle_us"] == pytest.approx(2 * fast["settle_us"], rel=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda t, i, o: (t, i * 0 + 0.245, o), "input stepped by"),
    (lambda t, i, o: (t, i, o * 0 + 0.245), "does not follow"),
    (lambda t, i, o: (t, i, 2 * o[0] - o), "does not follow"),
    (lambda t, i, o: (t, i, o + 1e-4 * (t > 3e-3)), "still moves"),
    (lambda t, i, o: (t[:100], i[:100], o[:100]), "too soon"),
])
def test_a_garbled_step_fails(change, message):
    with pytest.raises(BenchError, match=message):
        step_response(*change(*first_order()), delay=100e-6, step=10e-3)


# settling and crossings

def test_settling_takes_the_last_excursion_in_both_orders():
    time = np.linspace(0, 10, 1001)
    early, late = np.zeros_like(time), np.zeros_like(time)
    early[(time > 2) & (time < 3)] = 1
    late[(time > 6) & (time < 7)] = 1
    both = early + late
    assert settling_time(time, both, 0, 0.5) == pytest.approx(7, abs=0.02)
    assert settling_time(time, both[::-1], 0, 0.5) == pytest.approx(8, abs=0.02)
    assert settling_time(time, early, 0, 0.5) == pytest.approx(3, abs=0.02)


def test_a_value_that_ends_outside_its_band_never_settles():
    time = np.linspace(0, 1, 11)
    assert settling_time(time, time, 0, 0.5) is None


def test_a_value_within_its_band_throughout_settles_at_the_start():
    time = np.linspace(0, 1, 11)
    assert settling_time(time, 0.1 * time, 0, 0.5) == 0


def test_crossing_is_the_first_between_samples():
    time = np.arange(5.0)
    assert crossing(time, np.array([1.0, 0.6, 0.2, 0.6, 0.2]), 0.4) == pytest.approx(1.5)
    assert crossing(time, np.ones(5), 0.4) is None


# the start ramp

RAMP = 10e-6


def ramp(end=1e-3, reach=RAMP, points=2001):
    time = np.linspace(0, end, points)
    return time, 0.5 * np.minimum(time / reach, 1)


def test_a_full_ramp_passes():
    bench.check_ramp(*ramp(), 0.5, RAMP)


@pytest.mark.parametrize("time_supply, message", [
    (ramp(end=5e-6), "ends before VDD reaches"),
    (ramp(reach=20e-6), "after the ramp"),
    ((lambda t, v: (t, v + 0.1))(*ramp()), "starts at"),
    ((lambda t, v: (t, v - 0.01 * (t > 5e-4)))(*ramp()), "ends before VDD reaches"),
])
def test_a_ramp_that_misses_vdd_fails(time_supply, message):
    with pytest.raises(BenchError, match=message):
        bench.check_ramp(*time_supply, 0.5, RAMP)


def test_a_run_that_ends_early_fails():
    with pytest.raises(BenchError, match="before its stop time"):
        bench.check_end(np.linspace(0, 1e-3, 11), 2e-3)


def test_a_transient_table_of_one_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time vin vout\n 0 0.2 0.2\n")
    with pytest.raises(spice.SpiceError, match="at least 2"):
        spice.read_table(path, ("vin", "vout"), None, scale=True)


# the loop break in the netlist

LOOP = {"name": "n", "device": "mn5a", "net": "x", "terminal": "body", "instances": ["xmn5a_0", "xmn5a_1"]}
LINES = ["xmn5a_0 gn vgn mid x sg13_lv_nmos w=0.15u l=10u", "xmn5a_1 mid vgn sn x sg13_lv_nmos w=0.15u l=10u",
         "xmn4 out gn x x sg13_lv_nmos w=1u l=1u"]


def test_the_break_moves_only_the_sense_device():
    lines = bench.broken(LINES, [LOOP])
    assert [line.split()[4] for line in lines] == ["brk_n", "brk_n", "x"]


def test_the_break_moves_the_sense_device_well_only():
    wells = [{"name": "w_mn5a", "net": "x"}, {"name": "w_mn4", "net": "x"}]
    moved, lines = bench.loop_breaks([LOOP], wells)
    assert [well["net"] for well in moved] == ["brk_n", "x"]
    assert lines == ["vbrk_n brk_n x dc 0 ac 0", "iinj_n 0 x dc 0 ac 0"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "0 instances named xmn5a_0"),
    (lambda lines: lines + lines[:1], "2 instances named xmn5a_0"),
    (lambda lines: [lines[0].replace(" x sg13", " vss sg13"), *lines[1:]], "is not on x"),
])
def test_a_break_that_cannot_be_made_fails(change, message):
    with pytest.raises(BenchError, match=message):
        bench.broken(change(LINES), [LOOP])


@pytest.mark.parametrize("loops, message", [
    (None, "no booster loop"),
    ([], "no booster loop"),
    ([{k: v for k, v in LOOP.items() if k != "net"}], "lacks 'net'"),
    ([LOOP | {"terminal": "well"}], "not one of"),
    ([LOOP | {"instances": []}], "not a list"),
    ([LOOP | {"net": "x y"}], "not a net"),
    ([LOOP, LOOP], "twice"),
])
def test_garbled_loops_fail(loops, message):
    with pytest.raises(BenchError, match=message):
        bench.check_loops({"loops": loops} if loops is not None else {})


# limits, a case on each side

@pytest.mark.parametrize("offset, target", [(49.9, 0.2999), (-49.9, 0.2001), (50.1, 0.25), (-50.1, 0.25)])
def test_start_target_is_the_buffer_state_within_50_mv(offset, target):
    assert bench.start_target({"vout_mv": 250 + offset, "vos_mv": offset}, 0.5) == pytest.approx(target)


@pytest.mark.parametrize("distance, settled", [(0.999e-3, True), (1.001e-3, False)])
def test_start_band_is_1_mv(distance, settled):
    time = np.linspace(0, 1, 11)
    found = settling_time(time, np.full(11, 0.25 + distance), 0.25, bench.START_BAND)
    assert (found is not None) == settled


@pytest.mark.parametrize("short, fails", [(0.9e-4, False), (1.1e-4, True)])
def test_vdd_within_0_1_mv_of_its_corner(short, fails):
    time, supply = ramp()
    if fails:
        with pytest.raises(BenchError, match="ends before VDD reaches"):
            bench.check_ramp(time, supply - short * (time > RAMP), 0.5, RAMP)
    else:
        bench.check_ramp(time, supply - short * (time > RAMP), 0.5, RAMP)


@pytest.mark.parametrize("applied, fails", [(10.09e-3, False), (10.11e-3, True)])
def test_input_step_within_1_percent(applied, fails):
    time, vin, vout = first_order()
    vin = 0.245 + applied * (time >= 100e-6)
    if fails:
        with pytest.raises(BenchError, match="input stepped by"):
            step_response(time, vin, vout, delay=100e-6, step=10e-3)
    else:
        step_response(time, vin, vout, delay=100e-6, step=10e-3)


@pytest.mark.parametrize("drift, fails", [(0.9e-5, False), (1.1e-5, True)])
def test_output_still_within_a_thousandth_of_the_step(drift, fails):
    time, vin, vout = first_order()
    vout = vout + drift * (time > 3e-3)
    if fails:
        with pytest.raises(BenchError, match="still moves"):
            step_response(time, vin, vout, delay=100e-6, step=10e-3)
    else:
        step_response(time, vin, vout, delay=100e-6, step=10e-3)


@pytest.mark.parametrize("poles, margin", [(4, -139.0), (5, -197.0)])
def test_a_loop_lagging_past_a_turn_keeps_its_negative_margin(poles, margin):
    # 60 dB with n equal poles at 1 kHz: unity where (1 + f^2/1e6)^(n/2) = 1000, lag n atan(f/1 kHz)
    loop = 1000 / (1 + 1j * FREQUENCY / 1e3) ** poles
    unity = 1e3 * math.sqrt(1000 ** (2 / poles) - 1)
    expected = 180 - poles * math.degrees(math.atan(unity / 1e3))
    assert expected == pytest.approx(margin, abs=1)
    assert loop_margin(FREQUENCY, loop)["pm_deg"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("order", [("inp", "inn"), ("inn", "inp")])
def test_the_worse_input_path_in_both_orders(order):
    paths = {"inp": {"gain_db": 80.0, "gbw_khz": 9.0, "pm_deg": 75.0},
             "inn": {"gain_db": 81.0, "gbw_khz": 8.0, "pm_deg": 91.0}}
    found = bench.worse_path({path: paths[path] for path in order})
    assert (found["gain_db"], found["gbw_khz"], found["pm_deg"]) == (80.0, 8.0, 75.0)
    assert found["pm_inn_deg"] == 91.0 and found["gain_inp_db"] == 80.0


def two_pole_step(margin, unity=5e3):
    """A buffer whose loop is unity / s with a second pole placed for the margin."""
    time = np.linspace(0, 3.1e-3, 31001)
    vin = 0.245 + 10e-3 * (time >= 100e-6)
    crossover = 2 * math.pi * unity
    second = crossover * math.tan(math.radians(margin))
    roots = np.roots([1, second, crossover * second])
    elapsed = np.maximum(time - 100e-6, 0)
    response = 1 + sum(crossover * second / (a * (a - b)) * np.exp(a * elapsed)
                       for a, b in ((roots[0], roots[1]), (roots[1], roots[0]))).real
    return time, vin, 0.245 + 10e-3 * response


@pytest.mark.parametrize("margin", [60, 75])
def test_a_step_that_is_not_first_order_is_refused(margin):
    # at 60 deg the 50% to 5% time reads 11.3 kHz for a 5 kHz loop, and at 75 deg 7.8 kHz
    with pytest.raises(BenchError, match="not first order"):
        step_response(*two_pole_step(margin), delay=100e-6, step=10e-3)


def test_a_step_with_a_far_second_pole_reads_its_gbw():
    found = step_response(*two_pole_step(87), delay=100e-6, step=10e-3)
    assert found["gbw_step_khz"] == pytest.approx(5.0, rel=0.1)


@pytest.mark.parametrize("ratio, fails", [(1.09, False), (1.11, True), (0.8, False)])
def test_early_decay_at_most_10_percent_slower(ratio, fails):
    # error exp(-t/a) down to 20%, exp(-t/b) after, with a / b = ratio
    time = np.linspace(0, 3.1e-3, 31001)
    vin = 0.245 + 10e-3 * (time >= 100e-6)
    late = 25e-6
    early = ratio * late
    elapsed = np.maximum(time - 100e-6, 0)
    knee = early * math.log(5)
    error = np.where(elapsed < knee, np.exp(-elapsed / early), 0.2 * np.exp(-(elapsed - knee) / late))
    vout = 0.245 + 10e-3 * (1 - error)
    if fails:
        with pytest.raises(BenchError, match="not first order"):
            step_response(time, vin, vout, delay=100e-6, step=10e-3)
    else:
        found = step_response(time, vin, vout, delay=100e-6, step=10e-3)
        expected = math.log(10) / (early * math.log(2.5) + late * math.log(4))
        assert found["gbw_step_khz"] == pytest.approx(expected / (2 * math.pi) / 1e3, rel=1e-3)


@pytest.mark.parametrize("shift, fails", [(89.9, False), (90.1, True), (-89.9, False), (-90.1, True)])
def test_phase_at_the_first_frequency_within_90_deg(shift, fails):
    frequency = np.logspace(-3, 9, bench.CURVE_POINTS)
    response = 1000 / (1 + 1j * frequency / 10)
    magnitude, phase = 20 * np.log10(np.abs(response)), np.degrees(np.angle(response)) + shift
    if fails:
        with pytest.raises(BenchError, match="does not follow"):
            open_loop(frequency, magnitude, phase)
    else:
        assert open_loop(frequency, magnitude, phase)["pm_deg"] == pytest.approx(90 + shift, abs=0.2)


@pytest.mark.parametrize("share, fails", [(0.499, True), (0.501, False), (1.499, False), (1.501, True)])
def test_output_moves_between_half_and_one_and_a_half_steps(share, fails):
    time, vin, vout = first_order()
    vout = 0.245 + share * (vout - 0.245)
    if fails:
        with pytest.raises(BenchError, match="does not follow"):
            step_response(time, vin, vout, delay=100e-6, step=10e-3)
    else:
        found = step_response(time, vin, vout, delay=100e-6, step=10e-3)
        assert found["gbw_step_khz"] == pytest.approx(1 / (2 * math.pi * 25e-6) / 1e3, rel=0.01)
