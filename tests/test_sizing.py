"""Sizing script checks"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from goodwake import sizing

PROJECT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    print("running the sizing script at tt")
    kit = sizing.kit_folder(sizing.DEFAULT_KIT)
    return sizing.run_corner("tt", kit, tmp_path_factory.mktemp("sizing"))


# The closed forms are low-frequency models that leave out Cin, Cgd and the capacitance at VX,
# so they are held against ngspice at 0.25 GHz. There the load capacitance already lifts Rin by
# about a tenth and costs about 0.5 dB of gain, which sets the 15 percent and 1 dB tolerances.

def test_input_resistance(typical):
    closed, simulated = typical["closed"]["rin"], typical["spice"]["rin"][0]
    print(f"Rin closed form {closed:.1f} ohm, ngspice {simulated:.1f} ohm")
    assert abs(closed - simulated) <= 0.15 * simulated


def test_gain(typical):
    closed, simulated = sizing.db(typical["closed"]["gain"]), sizing.db(typical["spice"]["gain"][0])
    print(f"|Av| closed form {closed:.2f} dB, ngspice {simulated:.2f} dB")
    assert abs(closed - simulated) <= 1.0


# gm and RL come from the same tables as the op point, so only the switch drops and the
# unit-finger scaling separate them.

def test_loop_gain_and_gm(typical):
    print(f"gm*RL closed form {typical['closed']['a0']:.2f}, ngspice {typical['spice']['a0']:.2f}")
    assert typical["closed"]["a0"] == pytest.approx(typical["spice"]["a0"], rel=0.10)
    assert typical["point"]["gm"] == pytest.approx(typical["spice"]["gm"], rel=0.10)


# The closed form models Rf, the inverter channels and the gain stage only, so the header,
# footer, bias and buffer noise that ngspice adds is left out of both sides. Gate-induced noise
# and the load inverter's own gamma are not modelled, so the sum may differ by 1 dB.

def test_noise_figure(typical):
    groups = ("Rf", "inverter channel", "gain stage")
    closed = 1 + sum(typical["closed_noise"][group] for group in groups)
    simulated = 1 + sum(typical["spice_noise"][group][0] for group in groups)
    print(f"NF of Rf, channel and gain stage: closed form {10 * math.log10(closed):.2f} dB, "
          f"ngspice {10 * math.log10(simulated):.2f} dB")
    assert abs(10 * math.log10(closed / simulated)) <= 1.0


def test_wrong_kit_fails(tmp_path):
    print("running the sizing script with the kit nokit")
    result = subprocess.run([sys.executable, "-m", "goodwake.sizing", "--corner", "tt", "--kit", "nokit",
                             "--out", str(tmp_path)], cwd=PROJECT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(PROJECT)})
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "nokit" in result.stderr and "kit folder" in result.stderr


def test_unreadable_line_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(".subckt broken A B\n?what A B\n.ends broken\n")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_subckts([deck])
