"""Sizing equations and script checks"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from goodwake import sizing, spice
from goodwake import sizing_equations as equations

PROJECT = Path(__file__).resolve().parent.parent
BLOCKS = ("lna_input", "lna_gain", "lna_buffer", "lna_bias", "lna_wellbias")
FIGURES = ("vnw_forward_mv", "vpw_forward_mv", "trip_tables_v", "trip_ngspice_v", "inverter_tables_ma",
           "inverter_ngspice_ma", "gm_tables_ms", "gm_ngspice_ms", "rin_closed_ohm", "rin_ngspice_ohm",
           "gain_closed_db", "gain_ngspice_db", "nf_stage_closed_db", "nf_stage_ngspice_db", "nf_core_ngspice_db",
           "cin_closed_ff", "cin_ngspice_ff", "iip3_dbm")


# shunt-feedback inverter

def test_input_resistance_and_gain():
    print("Rin and gain of gm 60 mS, RL 150 ohm, Rf 400 ohm")
    assert equations.tia_input_resistance(0.06, 150, 400) == pytest.approx(55.0, rel=1e-12)
    assert equations.tia_gain(0.06, 150, 400) == pytest.approx(150 * 23 / 550, rel=1e-12)
    assert equations.tia_gain(0.06, 150, 400) == pytest.approx(400 / 55 - 1, rel=1e-12)
    assert equations.intrinsic_gain(0.06, 150) == pytest.approx(9.0)


def test_feedback_for_input_gives_that_input():
    rf = equations.feedback_for_input(50, 0.06, 10)
    print(f"Rf for 50 ohm at A0 10 and 60 mS: {rf:.2f} ohm")
    assert rf == pytest.approx(550 - 10 / 0.06, rel=1e-12)
    assert equations.tia_input_resistance(0.06, 10 / 0.06, rf) == pytest.approx(50.0, rel=1e-12)
    assert equations.load_conductance(0.06, 10, 0.004) == pytest.approx(0.002, rel=1e-12)


def test_degeneration():
    assert equations.degenerated(0.06, 0.06, 5) == pytest.approx(0.06 / 1.3, rel=1e-12)
    assert equations.degenerated(0.06, 0.06, 0) == 0.06


# noise

def test_noise_of_rf_and_channel():
    print("F - 1 of Rf and of a gamma of 1, 50 ohm source at T0")
    rf = equations.rf_excess_noise(0.06, 400, 50, 50, equations.T0)
    assert rf == pytest.approx(16 / (400 * 50 * 0.0575 ** 2), rel=1e-12)
    assert equations.rf_excess_noise(0.06, 400, 50, 50, 2 * equations.T0) == pytest.approx(2 * rf, rel=1e-12)
    drain_psd = 4 * equations.BOLTZMANN * equations.T0 * 0.06
    channel = equations.channel_excess_noise(drain_psd, 0.06, 400, 50, 50)
    assert channel == pytest.approx(0.06 * 1.125 ** 2 / (50 * 0.0575 ** 2), rel=1e-12)
    assert equations.noise_figure_db(0.5, 0.5) == pytest.approx(10 * math.log10(2), rel=1e-12)


def test_noise_with_a_dc_block_in_the_source():
    # A series reactance in the source changes |1 + gm Zs|, so Rf's share must move with it.
    plain = equations.rf_excess_noise(0.06, 400, 50, 50, equations.T0)
    blocked = equations.rf_excess_noise(0.06, 400, 50 - 80j, 50, equations.T0)
    assert blocked == pytest.approx(abs(1 + 0.06 * (50 - 80j)) ** 2 / 16 * plain, rel=1e-12)


def test_gamma():
    drain_psd = 4 * equations.BOLTZMANN * 300 * 0.8 * 0.05
    assert equations.drain_noise_gamma(drain_psd, 0.05, 300) == pytest.approx(0.8, rel=1e-12)


# input capacitance

def test_miller_capacitance():
    # pytest.approx allows 1e-12 absolute by default, which would pass any femtofarad figure.
    assert equations.miller_capacitance(100e-15, 20e-15, 7) == pytest.approx(260e-15, rel=1e-12, abs=0)


def test_two_node_model_limits():
    print("two-node model against its limits")
    hertz = 1e8
    # With no capacitance but the gate's, Cin is that capacitance and Rin the closed form.
    admittance = equations.input_admittance(0.06, 150, 400, 100e-15, 0, 0, hertz)
    assert admittance.imag / (2 * math.pi * hertz) == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert 1 / admittance.real == pytest.approx(equations.tia_input_resistance(0.06, 150, 400), rel=1e-9)
    # With Rf open, Cgd is multiplied by 1 + gm RL.
    cin = equations.input_capacitance(0.06, 150, 1e12, 100e-15, 20e-15, 0, hertz)
    assert cin == pytest.approx(equations.miller_capacitance(100e-15, 20e-15, 9), rel=0.01, abs=0)
    # A load at the output lowers the gain and so the Miller part.
    loaded = equations.input_capacitance(0.06, 150, 1e12, 100e-15, 20e-15, 2e-12, 1e9)
    assert loaded < cin


def test_coil_into_a_gate():
    hertz, inductance, farad = 5e9, 1.4e-9, 336e-15
    omega = 2 * math.pi * hertz
    load = equations.series_load(1e-9 + 1j * omega * inductance, farad, hertz)
    assert load.imag / omega == pytest.approx(farad / (1 - omega ** 2 * inductance * farad), rel=1e-6, abs=0)


# intercepts

def test_intercepts():
    assert equations.intercept_amplitude(10, -1) == pytest.approx(math.sqrt(40 / 3), rel=1e-12)
    assert equations.intercept_amplitude(10, 1) == equations.intercept_amplitude(10, -1)
    assert equations.cascade_intercept([0.3], []) == pytest.approx(0.3)
    assert equations.dbm_at_source(0.1) == pytest.approx(-10.0, abs=1e-9)


def test_cascade_in_both_orders():
    forward = equations.cascade_intercept([1.0, 2.0], [4.0])
    reverse = equations.cascade_intercept([2.0, 1.0], [4.0])
    print(f"cascade of 1 V then 2 V behind a gain of 4: {forward:.4f} V, the other order {reverse:.4f} V")
    assert forward == pytest.approx(1 / math.sqrt(1 + 16 / 4), rel=1e-12)
    assert reverse == pytest.approx(1 / math.sqrt(1 / 4 + 16), rel=1e-12)


# wells

def test_well_forward_bias_and_worst_in_both_orders():
    nwell, pwell = equations.well_forward_bias(1.2, 0.0, 1.1, 0.15)
    assert (nwell, pwell) == (pytest.approx(0.1), pytest.approx(0.15))
    assert equations.worst_well(0.1, 0.3) == ("VPW", 0.3)
    assert equations.worst_well(0.3, 0.1) == ("VNW", 0.3)


# missing and garbled inputs

GARBLED = {
    "missing gm": lambda: equations.tia_input_resistance(None, 150, 400),
    "gm as text": lambda: equations.tia_input_resistance("0.06", 150, 400),
    "RL not a number": lambda: equations.tia_gain(0.06, float("nan"), 400),
    "negative Rf": lambda: equations.tia_gain(0.06, 150, -400),
    "source with a negative real part": lambda: equations.rf_excess_noise(0.06, 400, -50 + 10j, 50, 290),
    "missing drain noise": lambda: equations.channel_excess_noise(None, 0.06, 400, 50, 50),
    "load not a number": lambda: equations.input_capacitance(0.06, 150, 400, 1e-13, 2e-14, 1e-13, 5e9, complex("nan")),
    "no cubic term": lambda: equations.intercept_amplitude(1, 0),
    "a gain short": lambda: equations.cascade_intercept([1.0, 2.0], []),
    "intercept as text": lambda: equations.cascade_intercept([1.0, "x"], [4.0]),
    "no contributions": lambda: equations.noise_figure_db(),
    "well bias as a flag": lambda: equations.worst_well(True, 0.1),
}


@pytest.mark.parametrize("call", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_fails(call):
    print("a missing or garbled input")
    with pytest.raises(ValueError):
        call()


# script parts

def test_input_stage_of_the_schematic():
    stage = sizing.read_input_stage(PROJECT / "circuits" / "lna_input.sp")
    widths = [round(group.width * 1e6, 3) for group in stage.inverter + stage.load + stage.switches]
    print(f"lna_input widths (um): {widths}, gate net {stage.gate}")
    assert widths == [180, 270, 5.0, 10.0, 170, 520]
    assert stage.gate == "gate" and stage.output == "vx"
    assert stage.inverter[0].source == "vss_switched" and stage.inverter[0].bulk == "vpw"
    assert stage.feedback.number("l") == pytest.approx(2.8e-6)
    assert len(stage.dcblock) == 8 and stage.layout_params == ""


def test_unreadable_netlist_line_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(".subckt broken A B\n?what A B\n.ends broken\n")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_subckt(deck, "broken")
    with pytest.raises(sizing.SizingError, match="no complete subcircuit"):
        sizing.read_subckt(deck, "lna_input")


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                   "\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n\tnot-a-number\n")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.read_raw(raw)
    raw.write_text("Title: x\n")
    with pytest.raises(sizing.SizingError, match="not an ascii raw file"):
        sizing.read_raw(raw)


def test_run_outside_signoff_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.signoff_run({"SIGNOFF_CORNER": "tt"})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2 V", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.signoff_run(settings)


def test_noise_groups():
    totals = {"n.xcore.xinput.x207.nr1": 2.0, "n.xcore.xinput.x23.nsg13_lv_nmos": 3.0,
              "n.xcore.xinput.x2.nsg13_lv_pmos": 5.0, "n.xcore.xgain.x1.nsg13_lv_nmos": 7.0}
    groups = sizing.noise_groups(totals, {"Rf": ["xcore.xinput.x207"], "inverter channel": ["xcore.xinput.x23"],
                                          "gain stage": ["xcore.xgain"]}, 2.0)
    assert groups == {"Rf": 1.0, "inverter channel": 1.5, "rest": 2.5, "gain stage": 3.5}


# the sizing bench at tt

def read_figures(output, bench, corner):
    """Figures of `signoff sim` from its line 'BENCH CORNER: name=value, ...'"""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise AssertionError(f"expected one line of {bench} at {corner}, found {len(lines)}")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", item.strip())
        if not match:
            raise AssertionError(f"cannot read the figure {item!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_figure_line_reading():
    assert read_figures("sizing tt: a=1.5, b_db=-2e-3\nNot a sign-off.", "sizing", "tt") == {"a": 1.5, "b_db": -0.002}
    with pytest.raises(AssertionError, match="cannot read"):
        read_figures("sizing tt: a=none", "sizing", "tt")
    with pytest.raises(AssertionError, match="expected one line"):
        read_figures("sizing tt: the command of bench sizing exited with 1", "sizing", "fast_hot")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    gds = PROJECT / "build" / "gds"
    if not all((gds / f"{block}.gds").is_file() for block in BLOCKS):
        print("drawing the blocks into build/gds, as make layout does")
        subprocess.run([sys.executable, "-m", "goodwake.layout", str(gds)], cwd=PROJECT, check=True)
    out = tmp_path_factory.mktemp("sizing")
    print("running the sizing bench at tt")
    result = subprocess.run(["signoff", "sim", "signoff/goodwake_lna.toml", "sizing", "--corner", "tt",
                             "--samples", "0", "-j", "1", "--out", str(out)], cwd=PROJECT, capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(PROJECT)})
    log = out / "spec" / "sizing" / "tt" / "command.log"
    print(log.read_text() if log.is_file() else "no command.log")
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "signoff sim failed"
    figures = read_figures(result.stdout, "sizing", "tt")
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"figures not printed: {missing}"
    return figures


def compare(figures, name, tolerance, relative=True):
    closed_key = next(key for key in figures if key.startswith(f"{name}_closed_"))
    closed, simulated = figures[closed_key], figures[closed_key.replace("_closed_", "_ngspice_")]
    print(f"{name}: closed form {closed:.4g}, ngspice {simulated:.4g}")
    assert abs(closed - simulated) <= (tolerance * abs(simulated) if relative else tolerance)


# The closed forms degenerate the inverter by its enable switches and leave out the gate-induced noise and the
# transit delay of gm, so they are held to ngspice within these bounds at 0.25 GHz and, for Cin, at 5 GHz.

def test_tables_match_the_operating_point(typical):
    for name in ("trip", "inverter", "gm"):
        key = next(key for key in typical if key.startswith(f"{name}_tables_"))
        tabled, simulated = typical[key], typical[key.replace("_tables_", "_ngspice_")]
        print(f"{name}: tables {tabled:.4g}, ngspice {simulated:.4g}")
        assert tabled == pytest.approx(simulated, rel=0.03)


def test_input_resistance_and_gain_beside_ngspice(typical):
    compare(typical, "rin", 0.15)
    compare(typical, "gain", 1.0, relative=False)


def test_noise_figure_beside_ngspice(typical):
    compare(typical, "nf_stage", 1.0, relative=False)


# Listed miss (signoff/pending, sizing_cin_closed_form): with the 2.4 nH gate coil, whose resonance with the
# gain stage's gate now lies near 6 GHz, the two-node model reads Cin about 31% below ngspice at tt.
@pytest.mark.xfail(strict=True, reason="listed miss sizing_cin_closed_form in signoff/pending")
def test_input_capacitance_beside_ngspice(typical):
    compare(typical, "cin", 0.3)


def test_wells_are_read_from_the_loop(typical):
    wells = (typical["vnw_forward_mv"], typical["vpw_forward_mv"])
    print(f"forward bias at tt: VNW {wells[0]:.0f} mV, VPW {wells[1]:.0f} mV")
    assert all(20 <= value <= 1e3 * sizing.WELL_BIAS_MAX for value in wells)
