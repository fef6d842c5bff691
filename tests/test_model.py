"""Model fitting on known answers"""

import math

import numpy as np
import pytest

from goodwake import measure, model
from goodwake.model import ModelError

BAND = np.linspace(3e9, 5e9, 41)


def two_poles(frequency, first, second):
    return 1 / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))


@pytest.mark.parametrize("first, second", [(2.5e9, 9e9), (9e9, 2.5e9)])
def test_poles_of_known_cascade_in_both_orders(first, second):
    found = model.fit_poles(BAND, 7.0 * two_poles(BAND, first, second))
    print(f"poles {first:.3g} and {second:.3g} Hz found as {found[0]:.3g} and {found[1]:.3g} Hz")
    assert found[0] == pytest.approx(min(first, second), rel=0.05)
    assert found[1] == pytest.approx(max(first, second), rel=0.05)


def test_gain_below_pole_keeps_centre_gain():
    gain = model.dc_gain(3.0, 4e9)
    assert gain == pytest.approx(3.0 * math.sqrt(2))
    assert gain / math.hypot(1, 1) == pytest.approx(3.0)


def test_cubic_of_known_transfer():
    volts = np.linspace(0.5, 0.7, 81)
    output = 0.9 - 4.0 * (volts - 0.6) + 0.3 * (volts - 0.6) ** 2 + 10.0 * (volts - 0.6) ** 3
    slope, cubic = model.fit_cubic(volts, output, 0.6)
    print(f"slope {slope:.4f}, cubic {cubic:.4f} 1/V^2")
    assert slope == pytest.approx(-4.0, rel=1e-6)
    assert cubic == pytest.approx(-2.5, rel=1e-6)


def test_cubic_fails_on_short_or_garbled_sweep():
    with pytest.raises(ModelError):
        model.fit_cubic(np.linspace(0, 1, 4), np.zeros(4), 0.5)
    volts = np.linspace(0, 1, 20)
    output = volts.copy()
    output[3] = np.nan
    with pytest.raises(ModelError):
        model.fit_cubic(volts, output, 0.5)


def stage_tones(cubic, delay=0.0, products_at_input=0.0):
    time = np.linspace(0, model.STAGE_TONE_WINDOW_S[1], 120001)
    low, high = model.STAGE_TONES_HZ
    drive = 0.05 * np.cos(2 * np.pi * low * time + 0.3) + 0.05 * np.cos(2 * np.pi * high * time + 1.1)
    drive += products_at_input * np.cos(2 * np.pi * (2 * low - high) * time)
    shifted = np.interp(time - delay, time, drive)
    output = 1.1 - 1.7 * (shifted + cubic * shifted ** 3)
    return time, 0.6 + drive, output


@pytest.mark.parametrize("cubic", [-4.0, 3.0])
def test_cubic_from_two_tones_keeps_its_sign(cubic):
    time, drive, output = stage_tones(cubic, delay=30e-12)
    found = model.fit_tone_cubic(time, drive, output)
    print(f"cubic {cubic:.2f} 1/V^2 read from two tones as {found:.3f}")
    assert found == pytest.approx(cubic, rel=0.05)


def test_cubic_from_two_tones_leaves_out_products_at_its_input():
    time, drive, output = stage_tones(-4.0, products_at_input=2e-4)
    found = model.fit_tone_cubic(time, drive, output)
    print(f"with 0.2 mV of product at the input, the cubic reads {found:.3f} 1/V^2")
    assert found == pytest.approx(-4.0, rel=0.05)


def test_two_tone_window_must_hold_whole_periods():
    time = np.linspace(0, 60e-9, 60001)
    with pytest.raises(ModelError, match="whole number"):
        model.tone_phasors(time, np.cos(2 * np.pi * 4e9 * time), [3.98e9], 35e-9, 60e-9)


def enable_and_line(tau, falling=False):
    time = np.linspace(0, 100e-9, 5001)
    ramp = np.clip((time - 5e-9) / 200e-12, 0, 1)
    enable = 1.2 * (1 - ramp if falling else ramp)
    line = 0.6 * (1 - np.exp(-np.maximum(time - 5.1e-9, 0) / tau))
    return time, enable, line


def test_settling_time_constant_of_exponential():
    for tau in (3e-9, 6e-9):
        time, enable, line = enable_and_line(tau)
        found = model.settle_tau(time, enable, line, 1.2)
        print(f"tau {tau:.3g} s found as {found:.3g} s")
        assert found == pytest.approx(tau, rel=0.03)


def test_settling_fails_on_swapped_edge_and_still_line():
    time, enable, line = enable_and_line(3e-9, falling=True)
    with pytest.raises((ModelError, measure.MeasureError)):
        model.settle_tau(time, enable, line, 1.2)
    time, enable, _ = enable_and_line(3e-9)
    with pytest.raises(ModelError):
        model.settle_tau(time, enable, np.full_like(time, 0.6), 1.2)


def test_intercept_estimate_of_single_stage():
    # A lone cubic stage behind a matched 50 ohm input: A = sqrt(4 / (3 |c|)) at its input, half the EMF.
    # The later stages get cubic terms a million times smaller, which move the answer by about 1e-6 dB.
    parameters = {"rin": 50.0, "ladder": 1.0, "gain1": 1.0, "cubic1": -1.0, "pole1": math.inf,
                  "gain2": 1.0, "cubic2": -1e-6, "pole2": math.inf, "gain3": 1.0, "cubic3": -1e-6}
    amplitude = math.sqrt(4 / 3)
    known = 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)
    assert model.estimated_intercept_dbm(parameters) == pytest.approx(known, abs=1e-4)
    parameters["cubic2"] = 0.0
    with pytest.raises(ModelError):
        model.estimated_intercept_dbm(parameters)
    assert model.two_tone_emf(known) == pytest.approx(2 * amplitude)


def test_rewire_moves_one_net_and_adds_port():
    text = (".subckt top A B C\nX1 A N cell\nX2 N B C other w=1u\n.ends top\n")
    copy = model.rewire(text, "top", "X2", nets={"N": "N_SWEEP"}, extra=("N_SWEEP",), new_name="top_sweep")
    print(copy)
    assert copy.splitlines()[0] == ".subckt top_sweep A B C N_SWEEP"
    assert "X1 A N cell" in copy
    assert "X2 N_SWEEP B C other w=1u" in copy
    moved = model.rewire(text, "top", "X1", cell="cell_sweep", extra=("S",), new_name="top_moved")
    assert "X1 A N S cell_sweep" in moved
    with pytest.raises(ModelError):
        model.rewire(text, "top", "X9", nets={"N": "M"})
    with pytest.raises(ModelError):
        model.rewire(text, "nothing", "X1")


def test_split_net_cuts_a_flat_net_at_one_device():
    # The stopper and its coupling capacitor move to the new net; the cascode drain and load stay.
    text = "\n".join([".subckt lna_core RFI RFOUT VSS", "X1 xgain_mid vcas gout VSS sg13_lv_nmos w=5u",
                      "X2 gout xbuffer_gate VSS rppd w=6u l=0.5u", "X3 PEAK gout VSS rppd w=4u",
                      "Cw1 gout xbuffer_gate 1f", "Cw2 gout VSS 2f", ".ends"]) + "\n"
    copy = model.split_net(text, "lna_core", "gout", "GOUT_SWEEP", "xbuffer_gate", "lna_core_sweep")
    print(copy)
    lines = copy.splitlines()
    assert lines[0] == ".subckt lna_core_sweep RFI RFOUT VSS GOUT_SWEEP"
    assert "X2 GOUT_SWEEP xbuffer_gate VSS rppd w=6u l=0.5u" in lines
    assert "Cw1 GOUT_SWEEP xbuffer_gate 1f" in lines
    assert "X1 xgain_mid vcas gout VSS sg13_lv_nmos w=5u" in lines
    assert "Cw2 gout VSS 2f" in lines
    with pytest.raises(ModelError, match="joins"):
        model.split_net(text, "lna_core", "gout", "G", "xnothing", "copy")
    with pytest.raises(ModelError, match="no subcircuit"):
        model.split_net(text, "lna_input", "gout", "G", "xbuffer_gate", "copy")


def test_two_tone_runs_give_intercept_at_each_corner(tmp_path):
    time = np.linspace(0, 110e-9, 110001)
    cubics = {"tt": 40.0, "fast_hot": 80.0}
    for corner, cubic in cubics.items():
        for power in (-40, -35, -30):
            emf = model.two_tone_emf(power)
            tones = emf / 2 * (np.cos(2 * math.pi * 3.98e9 * time) + np.cos(2 * math.pi * 4.02e9 * time))
            run = tmp_path / f"{corner}_power_{power:.1f}"
            run.mkdir()
            with open(run / "two_tone.txt", "w") as file:
                for point, value in zip(time, 3.0 * tones - cubic * tones ** 3):
                    file.write(f"{point:.12e} {value:.12e}\n")
    figures = measure.bench_two_tone_fit(tmp_path, measure_options())
    for corner, cubic in cubics.items():
        known = measure.dbm(math.sqrt(4 / 3 * 3.0 / cubic), 50.0)
        print(f"{corner}: intercept {figures[f'iip3_{corner}_dbm']:.3f} dBm, known {known:.3f} dBm")
        assert figures[f"iip3_{corner}_dbm"] == pytest.approx(known, abs=0.1)

    # one run's levels, and the power that signoff sets for it
    single = measure.bench_two_tone(tmp_path / "tt_power_-35.0", measure_options(power=-35.0))
    assert single["input_dbm"] == -35.0 and single["low_dbm"] > single["below_dbm"]
    with pytest.raises(measure.MeasureError):
        measure.bench_two_tone(tmp_path / "tt_power_-35.0", measure_options())

    # a garbled record fails the fit
    (tmp_path / "tt_power_-30.0" / "two_tone.txt").write_text("garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_two_tone_fit(tmp_path, measure_options())


def test_two_tone_fit_fails_without_runs(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_two_tone_fit(tmp_path, measure_options())


def measure_options(power=None):
    return measure.argparse.Namespace(source_ohms=50.0, power=power)
