"""Layout script checks"""

import shutil

import gdstk
import pytest

from goodwake import layout, rules

# lna_core comes last, so that it is drawn from the blocks drawn before it
BLOCKS = {
    "lna_input": (layout.build_input, {"RFI", "VX", "ENI", "ENB", "VNW", "VPW", "VDD", "VSS", "SENSED"}),
    "lna_gain": (layout.build_gain, {"VG", "GOUT", "PEAK", "VCAS", "ENI", "ENB", "NBIAS", "VPW", "VNW", "VDD", "VSS"}),
    "lna_buffer": (layout.build_buffer, {"GOUT", "RFOUT", "NBIAS", "ENB", "VDD", "VSS"}),
    "lna_bias": (layout.build_bias, {"EN", "IREF", "NBIAS", "VCAS", "ENB", "ENI", "VDD", "VSS"}),
    "lna_wellbias": (layout.build_wellbias, {"NBIAS", "ENI", "ENB", "COMPARE", "DRIVE", "SENSED", "VNW", "VPW",
                                             "VDD", "VSS"}),
    "lna_core": (layout.build_core, {"RFI", "RFOUT", "PEAK", "VX", "VG", "EN", "IREF", "VDD", "VSS", "VNW",
                                     "VPW"}),
}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("gds")


@pytest.fixture(scope="module", params=list(BLOCKS))
def drawn(request, folder):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")
    name = request.param
    print(f"drawing {name}")
    return name, BLOCKS[name][0](folder)


def test_ports_are_labelled(drawn):
    name, path = drawn
    top = gdstk.read_gds(str(path)).top_level()
    assert len(top) == 1
    names = {label.text for label in top[0].labels if label.texttype == layout.PIN_DATATYPE}
    print(f"{name} port labels: {sorted(names)}")
    assert names == BLOCKS[name][1]


def test_rules_of_the_specification_hold(drawn):
    name, path = drawn
    assert rules.main([str(path), name]) == 0
