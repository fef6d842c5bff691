"""Measurement code on known-answer signals"""

import math
from pathlib import Path

import numpy as np
import pytest

from goodwake import measure
from goodwake.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TONE = 4e9
SUPPLY = 1.2


def write_real(path, scale, *vectors):
    with open(path, "w") as file:
        for index, point in enumerate(scale):
            file.write(" ".join(f"{point:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


def write_complex(path, frequency, *vectors):
    with open(path, "w") as file:
        for index, point in enumerate(frequency):
            file.write(" ".join(f"{point:.12e} {vector[index].real:.12e} {vector[index].imag:.12e}" for vector in vectors) + "\n")


def enable_wave(time, edge, rise=200e-12, falling=False):
    ramp = np.clip((time - edge) / rise, 0, 1)
    return SUPPLY * (1 - ramp if falling else ramp)


def settling_tone(time, edge, final, tau, start_fraction=0.0):
    """A 4 GHz tone whose amplitude rises from start_fraction of final with time constant tau after edge."""
    grow = np.where(time < edge, start_fraction, 1 - (1 - start_fraction) * np.exp(-np.maximum(time - edge, 0) / tau))
    return final * grow * np.sin(2 * math.pi * TONE * time)


# small-signal figures

def test_sparam_figures_pick_band_worst_in_both_orders():
    frequency = np.linspace(0.1e9, 20e9, 200)
    low, high = 10 ** (12 / 20), 10 ** (15 / 20)
    rising = np.where(frequency < 4e9, low, high).astype(complex)
    falling = rising[::-1].copy()
    flat = np.full(frequency.size, 0.1 + 0j)
    for s21 in (rising, falling):
        figures = measure.sparam_figures(frequency, flat, s21, flat * 0.01, flat)
        assert figures["s21_min_db"] == pytest.approx(20 * math.log10(np.abs(s21[(frequency >= 3e9) & (frequency <= 5e9)]).min()), abs=1e-9)
    s11 = np.where(frequency < 4.5e9, 0.1, 0.4).astype(complex)
    assert measure.sparam_figures(frequency, s11, rising, flat * 0.01, flat)["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-9)
    assert measure.sparam_figures(frequency, s11[::-1].copy(), rising, flat * 0.01, flat)["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-9)


def test_s11_outside_band_is_ignored():
    frequency = np.linspace(0.1e9, 20e9, 200)
    s11 = np.where((frequency >= 3e9) & (frequency <= 5e9), 0.2, 0.9).astype(complex)
    flat = np.full(frequency.size, 0.1 + 0j)
    assert measure.sparam_figures(frequency, s11, flat * 10, flat * 0.01, flat)["s11_max_db"] == pytest.approx(20 * math.log10(0.2))


def test_mu_of_matched_unilateral_amplifier_is_one_over_s22():
    # With S12 = 0 and S11 = 0, mu = 1 / |S22|.
    one = np.ones(3, dtype=complex)
    assert measure.mu_factor(0 * one, 0 * one, 5 * one, 0.5 * one) == pytest.approx(2.0 * np.ones(3))


def test_mu_below_one_for_potentially_unstable_case_and_minimum_taken():
    frequency = np.array([1e9, 3e9, 4e9, 5e9, 10e9])
    s11 = np.array([0.1, 0.1, 0.1, 0.1, 0.1], dtype=complex)
    s22 = np.array([0.5, 0.5, 0.5, 0.5, 1.25], dtype=complex)
    zero = np.zeros(5, dtype=complex)
    for order in (slice(None), slice(None, None, -1)):
        figures = measure.sparam_figures(frequency, s11, s11 * 30, zero, s22[order].copy())
        # With S12 = 0, mu = 1 / |S22| at each point, so the least is 1 / 1.25.
        assert figures["mu_min"] == pytest.approx(1 / 1.25)


def test_band_must_be_covered():
    frequency = np.linspace(3.5e9, 5e9, 10)
    flat = np.ones(10, dtype=complex)
    with pytest.raises(MeasureError):
        measure.sparam_figures(frequency, flat, flat, flat, flat)


def test_noise_figure_of_matched_resistive_attenuator():
    # A noiseless source of 50 ohm into a circuit whose input noise equals the source's own gives 3.01 dB.
    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50)
    assert measure.noise_figure_db(source, 50) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert measure.noise_figure_db(2 * source, 50) == pytest.approx(10 * math.log10(5), abs=1e-9)


# waveforms

def test_amplitude_of_known_tone_with_offset():
    time = np.linspace(0, 20e-9, 40001)
    wave = 0.3 + 0.0125 * np.sin(2 * math.pi * TONE * time + 0.7)
    assert measure.amplitude(time, wave, TONE, 5e-9, 15e-9) == pytest.approx(0.0125, rel=1e-3)


def test_transducer_gain_counts_emf():
    # An output of half the source EMF is 0 dB into a matched load.
    assert measure.transducer_gain_db(0.5, 1.0) == pytest.approx(0.0)
    assert measure.transducer_gain_db(1.0, 1.0) == pytest.approx(20 * math.log10(2))


def test_rising_edge_found_and_swapped_edge_fails():
    time = np.linspace(0, 100e-9, 10001)
    assert measure.rising_edge(time, enable_wave(time, 5e-9), SUPPLY) == pytest.approx(5.1e-9, abs=2e-11)
    with pytest.raises(MeasureError, match="starts high"):
        measure.rising_edge(time, enable_wave(time, 5e-9, falling=True), SUPPLY)


def test_wake_time_of_exponential_envelope():
    # Within 1 dB means amplitude above 10^(-1/20) of final: t = -tau ln(1 - 0.8913) = 2.219 tau.
    time = np.linspace(0, 210e-9, 210 * 1000 + 1)
    edge, tau = 5e-9, 8e-9
    enable = enable_wave(time, edge)
    output = settling_tone(time, edge + 0.1e-9, 0.02, tau)
    expected = 0.1e-9 + tau * -math.log(1 - 10 ** (-1 / 20))
    assert measure.wake_time(time, enable, output, TONE, SUPPLY) == pytest.approx(expected, abs=0.6e-9)


def test_wake_time_doubles_with_tau():
    time = np.linspace(0, 210e-9, 210 * 1000 + 1)
    enable = enable_wave(time, 5e-9)
    short = measure.wake_time(time, enable, settling_tone(time, 5e-9, 0.02, 5e-9), TONE, SUPPLY)
    long = measure.wake_time(time, enable, settling_tone(time, 5e-9, 0.02, 10e-9), TONE, SUPPLY)
    assert long / short == pytest.approx(2.0, rel=0.1)


def test_wake_with_overshooting_envelope_counts_last_exit():
    # The envelope starts 2 dB high and decays to final: it is inside 1 dB once 10^(1/20) - 1 of excess is left.
    time = np.linspace(0, 210e-9, 210 * 1000 + 1)
    edge, tau = 5e-9, 6e-9
    enable = enable_wave(time, edge)
    start = 10 ** (2 / 20)
    output = settling_tone(time, edge, 0.02, tau, start_fraction=start)
    expected = tau * math.log((start - 1) / (10 ** (1 / 20) - 1))
    assert measure.wake_time(time, enable, output, TONE, SUPPLY) == pytest.approx(expected, abs=0.6e-9)


def test_wake_fails_on_slowly_settling_envelope():
    # A 75 ns recharge leaves the envelope moving between 100 and 200 ns after the edge.
    time = np.linspace(0, 210e-9, 210 * 1000 + 1)
    enable = enable_wave(time, 5e-9)
    output = settling_tone(time, 5e-9, 0.02, 75e-9, start_fraction=0.8)
    with pytest.raises(MeasureError, match="not settled"):
        measure.wake_time(time, enable, output, TONE, SUPPLY)


def test_wake_fails_on_swapped_enable_edge():
    time = np.linspace(0, 210e-9, 210 * 1000 + 1)
    output = settling_tone(time, 5e-9, 0.02, 5e-9)
    with pytest.raises(MeasureError):
        measure.wake_time(time, enable_wave(time, 5e-9, falling=True), output, TONE, SUPPLY)


def test_settle_time_takes_slowest_line_in_both_orders():
    time = np.linspace(0, 115e-9, 11501)
    edge = 10e-9
    enable = enable_wave(time, edge)
    after = np.maximum(time - edge, 0)
    fast = 0.6 * (1 - np.exp(-after / 1e-9))
    slow = 0.8 * (1 - np.exp(-after / 4e-9))
    expected = 4e-9 * math.log(0.8 / 0.010)
    for lines in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
        assert measure.settle_time(time, enable, lines, SUPPLY) == pytest.approx(expected, abs=0.2e-9)


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_single_pole_loop():
    frequency = np.logspace(3, 10, 701)
    crossing, margin = measure.phase_margin(frequency, two_pole_loop(frequency, 100.0, 1e5, 1e12))
    assert crossing == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(180.0 - math.degrees(math.atan(100.0)), abs=0.2)


def test_phase_margin_of_two_pole_loop():
    # Put the second pole at the unity-gain frequency of a loop of 1000, so the margin is 45 degrees.
    frequency = np.logspace(3, 10, 1401)
    gain, first = 1000.0, 1e4
    second = gain * first
    crossing, margin = measure.phase_margin(frequency, two_pole_loop(frequency, gain, first, second))
    expected = 180.0 - math.degrees(math.atan(crossing / first)) - math.degrees(math.atan(crossing / second))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45.0 < margin < 55.0


def test_phase_margin_fails_on_positive_feedback_and_dead_loop():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 100.0, 1e5, 1e12))
    with pytest.raises(MeasureError, match="dead"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e5, 1e12))
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e9, 1e12, 1e13))


def test_well_bias_fails_on_rail_and_clamp_in_both_wells():
    idle = {"nwell": 0.01, "pwell": 0.02}
    forward = measure.well_bias(1.2, 1.0, 0.15, idle)
    assert forward["nwell"] == pytest.approx(0.2)
    assert forward["pwell"] == pytest.approx(0.15)
    for nwell, pwell in ((1.2, 0.2), (1.0, 0.0), (0.7, 0.2), (1.0, 0.46)):
        with pytest.raises(MeasureError):
            measure.well_bias(1.2, nwell, pwell, idle)


def test_hot_clamp_is_caught_below_the_cold_clamp_voltage():
    # At 105 C the clamps hold the wells near 0.32 V, where a voltage bound of 0.42 V sees nothing.
    for held in ({"nwell": 0.8, "pwell": 0.02}, {"nwell": 0.02, "pwell": 0.8}):
        with pytest.raises(MeasureError, match="clamp"):
            measure.well_bias(1.2, 0.88, 0.32, held)
    forward = measure.well_bias(1.2, 0.88, 0.32, {"nwell": 0.3, "pwell": 0.45})
    assert forward["nwell"] == pytest.approx(0.32)
    with pytest.raises(MeasureError, match="no well"):
        measure.well_bias(1.2, 1.0, 0.15, {"nwell": 3.0, "pwell": 0.0})


def write_wells(folder, wells, clamps):
    (folder / "wells.txt").write_text(" ".join(f"1.2 {value}" for value in wells) + "\n")
    (folder / "clamps.txt").write_text(" ".join(f"1.2 {value}" for value in clamps) + "\n")


def test_loopgain_bench_file(tmp_path):
    frequency = np.logspace(3, 10, 701)
    # The bench returns the signal at the break as -T for negative feedback.
    write_complex(tmp_path / "loopgain.txt", frequency, -two_pole_loop(frequency, 100.0, 1e5, 1e12))
    write_wells(tmp_path, (1.2, 1.0, 0.15), (1e-7, 2e-5, 3e-7, 4e-5))
    figures = measure.bench_loopgain(tmp_path, measure_options())
    assert figures["phase_margin_deg"] == pytest.approx(180.0 - math.degrees(math.atan(100.0)), abs=0.2)
    assert figures["nwell_forward_mv"] == pytest.approx(200.0)
    assert figures["pwell_clamp_share"] == pytest.approx(3e-7 / 4e-5)
    write_wells(tmp_path, (1.2, 1.2, 0.15), (1e-7, 2e-5, 3e-7, 4e-5))
    with pytest.raises(MeasureError, match="rail"):
        measure.bench_loopgain(tmp_path, measure_options())

    # a hot p-well clamp at 0.32 V, which carries most of the push
    write_wells(tmp_path, (1.2, 1.0, 0.32), (1e-7, 2e-5, 3.5e-5, 4e-5))
    with pytest.raises(MeasureError, match="clamp"):
        measure.bench_loopgain(tmp_path, measure_options())
    (tmp_path / "clamps.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        measure.bench_loopgain(tmp_path, measure_options())


def test_wake_bench_gives_wells_settling(tmp_path):
    time = np.arange(0, 210e-9, 2e-12)
    edge = 5e-9
    after = np.maximum(time - edge, 0)
    output = settling_tone(time, edge, 0.0126, 2e-9)
    nwell = 1.2 - 0.3 * (1 - np.exp(-after / 3e-9))
    pwell = 0.3 * (1 - np.exp(-after / 1e-9))
    write_real(tmp_path / "wake.txt", time, enable_wave(time, edge), output, nwell, pwell)
    figures = measure.bench_wake(tmp_path, measure_options())
    assert figures["wells_ns"] == pytest.approx(3 * math.log(0.3 / 0.010), abs=0.2)


def test_mean_between_window():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, 1.0, 3.0)
    assert measure.mean_between(time, value, 6e-9, 9e-9) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.mean_between(time, value, 6e-9, 12e-9)


# bench files

def test_tone_bench_file(tmp_path):
    time = np.arange(0, 75e-9, 2e-12)
    enable = enable_wave(time, 5e-9)
    output = settling_tone(time, 5e-9, 0.0126, 3e-9)
    write_real(tmp_path / "tone.txt", time, enable, output)
    assert measure.main(["tone", str(tmp_path)]) == 0
    figures = measure.bench_tone(tmp_path, measure_options())
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 0.0126 / 6.3246e-3), abs=0.01)


def test_power_bench_adds_reference(tmp_path):
    time = np.linspace(0, 75e-9, 7501)
    enable = enable_wave(time, 5e-9)
    supply = np.where(time > 6e-9, 8e-3, 1e-6)
    reference = np.full(time.size, 100e-6)
    write_real(tmp_path / "power.txt", time, enable, supply, reference)
    assert measure.bench_power(tmp_path, measure_options())["active_mw"] == pytest.approx(1.2 * 8.1, rel=1e-6)


def test_powerdown_bench_waits_for_falling_edge(tmp_path):
    time = np.linspace(0, 265e-9, 26501)
    enable = np.where((time > 5e-9) & (time < 50e-9), SUPPLY, 0.0)
    supply = np.where(time < 60e-9, 5e-3, 1.5e-6)
    write_real(tmp_path / "powerdown.txt", time, enable, supply)
    assert measure.bench_powerdown(tmp_path, measure_options())["idd_ua"] == pytest.approx(1.5, rel=1e-6)


def test_powerdown_still_rising_fails(tmp_path):
    # A current that still climbs about 2% over the last tenth, as a short run at fast_hot did, is no figure.
    time = np.linspace(0, 2e-6, 20001)
    enable = np.where((time > 5e-9) & (time < 55e-9), SUPPLY, 0.0)
    supply = np.where(time < 60e-9, 5e-3, 2.9e-6 + 0.6e-6 * time / 2e-6)
    write_real(tmp_path / "powerdown.txt", time, enable, supply)
    with pytest.raises(MeasureError, match="not settled"):
        measure.bench_powerdown(tmp_path, measure_options())
    supply = np.where(time < 60e-9, 5e-3, 3.6e-6 + 0.3e-6 * np.exp(-time / 100e-9))
    write_real(tmp_path / "powerdown.txt", time, enable, supply)
    assert measure.bench_powerdown(tmp_path, measure_options())["idd_ua"] == pytest.approx(3.6, rel=1e-4)

    # A leakage of a few nA that still moves by about 1 nA over the last tenth lies under the 10 nA floor.
    supply = np.where(time < 60e-9, 5e-3, 16e-9 * (1 - 0.8 * time / 2e-6))
    write_real(tmp_path / "powerdown.txt", time, enable, supply)
    assert measure.bench_powerdown(tmp_path, measure_options())["idd_ua"] == pytest.approx(0.0032, rel=0.05)


def test_powerdown_with_swapped_edge_fails(tmp_path):
    time = np.linspace(0, 265e-9, 26501)
    enable = np.where(time > 50e-9, SUPPLY, 0.0)
    write_real(tmp_path / "powerdown.txt", time, enable, np.full(time.size, 1e-6))
    with pytest.raises(MeasureError):
        measure.bench_powerdown(tmp_path, measure_options())


def test_sparam_bench_file(tmp_path):
    frequency = np.linspace(0.1e9, 20e9, 200)
    flat = np.full(frequency.size, 0.2 + 0.1j)
    write_complex(tmp_path / "sparam.txt", frequency, flat, flat * 20, flat * 0.01, flat)
    figures = measure.bench_sparam(tmp_path, measure_options())
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(abs(4 + 2j)))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(0.2 + 0.1j)))


def test_noise_bench_needs_point_at_4_ghz(tmp_path):
    write_real(tmp_path / "noise.txt", np.array([3.9e9, 4.1e9]), np.array([1e-9, 1e-9]))
    with pytest.raises(MeasureError, match="no noise point"):
        measure.bench_noise(tmp_path, measure_options())


@pytest.mark.parametrize("case", ["garbled_tone.txt", "short_tone.txt", "columns_tone.txt"])
def test_garbled_inputs_fail(tmp_path, case):
    (tmp_path / "tone.txt").write_text((CASES / case).read_text())
    with pytest.raises(MeasureError):
        measure.bench_tone(tmp_path, measure_options())


def test_missing_file_fails_with_exit_code(tmp_path, capsys):
    assert measure.main(["wake", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().out


def measure_options(**changes):
    values = {"supply": SUPPLY, "frequency": TONE, "source": 6.3246e-3, "source_ohms": 50.0, "window": 10e-9, "branches": []}
    values.update(changes)
    return type("Options", (), values)()


# two-tone intercept

LOW_TONE, HIGH_TONE = 3.98e9, 4.02e9


def two_tone_record(amplitude, gain, cubic, below=None, above=None, points=20000, window=50e-9):
    """A cubic amplifier's output for two tones of `amplitude` volts, or lines of given size at the products."""
    time = np.linspace(0.0, window, points + 1)
    tones = amplitude * (np.cos(2 * math.pi * LOW_TONE * time) + np.cos(2 * math.pi * HIGH_TONE * time))
    if below is None:
        return time, gain * tones + cubic * tones ** 3
    output = gain * tones
    output += below * amplitude ** 3 * np.cos(2 * math.pi * (2 * LOW_TONE - HIGH_TONE) * time)
    output += above * amplitude ** 3 * np.cos(2 * math.pi * (2 * HIGH_TONE - LOW_TONE) * time)
    return time, output


def sweep(amplitudes, tones=(LOW_TONE, HIGH_TONE), **shape):
    powers, levels = [], []
    for amplitude in amplitudes:
        time, output = two_tone_record(amplitude, **shape)
        powers.append(measure.dbm(amplitude, 50.0))
        levels.append(measure.two_tone_levels(time, output, *tones, 0.0, 50e-9, 50.0))
    return powers, levels


def test_intercept_of_cubic_amplifier():
    gain, cubic = 4.0, -8.0
    known = measure.dbm(math.sqrt(4 / 3 * gain / abs(cubic)), 50.0)
    powers, levels = sweep([0.005, 0.01, 0.02], gain=gain, cubic=cubic)
    found = measure.input_intercept_dbm(powers, levels)
    print(f"intercept {found:.3f} dBm, known {known:.3f} dBm")
    assert abs(found - known) <= 0.1


def test_intercept_moves_with_cubic_coefficient():
    powers, levels = sweep([0.005, 0.01, 0.02], gain=4.0, cubic=-16.0)
    halved = measure.input_intercept_dbm(powers, levels)
    powers, levels = sweep([0.005, 0.01, 0.02], gain=4.0, cubic=-8.0)
    assert abs(measure.input_intercept_dbm(powers, levels) - halved - 10 * math.log10(2)) <= 0.1


def test_intercept_with_tones_in_both_orders():
    forward = measure.input_intercept_dbm(*sweep([0.005, 0.01, 0.02], gain=4.0, cubic=-8.0))
    reverse = measure.input_intercept_dbm(*sweep([0.005, 0.01, 0.02], tones=(HIGH_TONE, LOW_TONE), gain=4.0, cubic=-8.0))
    assert forward == pytest.approx(reverse, abs=1e-9)


@pytest.mark.parametrize("below, above", [(6.0, 3.0), (3.0, 6.0)])
def test_intercept_takes_the_worse_side_in_both_orders(below, above):
    gain = 4.0
    powers, levels = sweep([0.005, 0.01, 0.02], gain=gain, cubic=0.0, below=below, above=above)
    worse = 10 * math.log10(gain / max(below, above)) + measure.dbm(1.0, 50.0)
    found = measure.input_intercept_dbm(powers, levels)
    print(f"products {below} and {above}: intercept {found:.3f} dBm, worse side {worse:.3f} dBm")
    assert found == pytest.approx(worse, abs=0.05)
    assert measure.input_intercept_dbm(powers[::-1], levels[::-1]) == pytest.approx(found, abs=1e-9)


def test_intercept_fails_where_slopes_do_not_hold():
    # Drive the cubic far into compression, where the fundamental no longer rises with slope 1.
    powers, levels = sweep([0.4, 0.6, 0.9], gain=4.0, cubic=-8.0)
    with pytest.raises(MeasureError, match="slopes of 1 and 3"):
        measure.input_intercept_dbm(powers, levels)


def test_intercept_fails_on_linear_amplifier():
    # Leave only rounding noise at the products, which never rises with slope 3.
    powers, levels = sweep([0.005, 0.01, 0.02], gain=4.0, cubic=0.0)
    with pytest.raises(MeasureError):
        measure.input_intercept_dbm(powers, levels)


@pytest.mark.parametrize("case", ["too_few", "missing_level", "repeated_power", "nan_power"])
def test_intercept_fails_on_missing_or_garbled_sweep(case):
    powers, levels = sweep([0.005, 0.01, 0.02], gain=4.0, cubic=-8.0)
    if case == "too_few":
        powers, levels = powers[:2], levels[:2]
    elif case == "missing_level":
        del levels[1]["above"]
    elif case == "repeated_power":
        powers[2] = powers[1]
    else:
        powers[0] = float("nan")
    with pytest.raises(MeasureError):
        measure.input_intercept_dbm(powers, levels)


@pytest.mark.parametrize("case", ["partial_window", "not_a_number", "short", "equal_tones"])
def test_two_tone_levels_fail_on_garbled_record(case):
    time, output = two_tone_record(0.01, gain=4.0, cubic=-8.0)
    tones, stop = (LOW_TONE, HIGH_TONE), 50e-9
    if case == "partial_window":
        stop = 37.5e-9
    elif case == "not_a_number":
        output[100] = float("nan")
    elif case == "short":
        time, output = time[:8], output[:8]
    else:
        tones = (LOW_TONE, LOW_TONE)
    with pytest.raises(MeasureError):
        measure.two_tone_levels(time, output, *tones, 0.0, stop, 50.0)
