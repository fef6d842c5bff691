"""Layout rule checks"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from goodwake import rules

PROJECT = Path(__file__).resolve().parent.parent
DBU = 0.001


def draw(path, shapes, cell="top"):
    """Write a GDS of boxes given as (layer name, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for name, *corners in shapes:
        index = layout.layer(*rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def block_of(tmp_path, shapes):
    return rules.Block(draw(tmp_path / "case.gds", shapes), "top")


def run_script(*args):
    print("running python3 -m goodwake.rules", *args)
    result = subprocess.run([sys.executable, "-m", "goodwake.rules", *map(str, args)],
                            cwd=PROJECT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


# LU.b cases

def tie(left, bottom, size=1.0):
    return [("Activ", left, bottom, left + size, bottom + size), ("pSD", left - 0.2, bottom - 0.2,
                                                                   left + size + 0.2, bottom + size + 0.2)]


def nplus(left, bottom, width=0.3, height=1.0):
    return [("Activ", left, bottom, left + width, bottom + height)]


def latchup(tmp_path, shapes):
    violations = rules.check_latchup(block_of(tmp_path, shapes))
    for violation in violations:
        print(violation)
    return violations


def test_nplus_at_19_um_passes(tmp_path):
    assert latchup(tmp_path, tie(0, 0) + nplus(1 + 19, 0)) == []


def test_nplus_at_21_um_fails(tmp_path):
    violations = latchup(tmp_path, tie(0, 0) + nplus(1 + 21, 0))
    assert len(violations) == 1
    assert violations[0].rule == "LU.b"
    assert violations[0].x == pytest.approx(22.15, abs=0.01)


def test_far_part_of_long_nplus_fails(tmp_path):
    # Place an N+ strip from 15 um to 25 um off the tie, so only its last 5 um are out of reach.
    violations = latchup(tmp_path, tie(0, 0) + nplus(1 + 15, 0, width=10.0))
    assert len(violations) == 1
    assert violations[0].x == pytest.approx(1 + 22.5, abs=0.01)


def test_reach_is_euclidean(tmp_path):
    # Offset 14.5 um in x and y: 20.5 um away, although each offset alone is within 20 um.
    violations = latchup(tmp_path, tie(0, 0) + nplus(1 + 14.5, 1 + 14.5, width=0.3, height=0.3))
    assert len(violations) == 1


def test_nplus_in_nwell_is_ignored(tmp_path):
    shapes = tie(0, 0) + nplus(1 + 21, 0) + [("NWell", 1 + 20, -2, 1 + 24, 3)]
    assert latchup(tmp_path, shapes) == []


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + nplus(1 + 30, 0) + tie(1 + 20, 0) + [("NWell", 1 + 18, -2, 1 + 23, 3)]
    assert len(latchup(tmp_path, shapes)) == 1


def test_isolated_pwell_needs_own_tie(tmp_path):
    ring = [("NWell", 5, -5, 30, -3), ("NWell", 5, 4, 30, 6), ("NWell", 5, -5, 7, 6), ("NWell", 28, -5, 30, 6),
            ("nBuLay", 5, -5, 30, 6)]
    assert len(latchup(tmp_path, tie(0, 0) + nplus(10, 0) + ring)) == 1
    assert latchup(tmp_path, tie(0, 0) + nplus(10, 0) + tie(20, 0) + ring) == []


def test_no_activ_cannot_be_checked(tmp_path):
    with pytest.raises(rules.RuleError, match="Activ"):
        latchup(tmp_path, [("Metal1", 0, 0, 1, 1)])


# Wide-metal cases, each class drawn with a wide line of width between the limit and
# twice the limit, and runs between the limit and twice the limit

METAL_CLASSES = [
    ("M1.e", "Metal1", 0.22, 0.3),
    ("M2.e", "Metal2", 0.24, 0.39),
    ("M3.e", "Metal3", 0.24, 0.39),
    ("M4.e", "Metal4", 0.24, 0.39),
    ("M5.e", "Metal5", 0.24, 0.39),
]


def pair(layer, wide, space, run=1.5, narrow=0.2, offset=0.0):
    """A wide line with a narrow line beside it, the narrow one shifted up by `offset`."""
    right = wide + space
    return [(layer, 0, 0, wide, run), (layer, right, offset, right + narrow, offset + run)]


def spacing(tmp_path, shapes):
    violations = rules.check_wide_spacing(block_of(tmp_path, shapes))
    for violation in violations:
        print(violation)
    return violations


@pytest.mark.parametrize("name, layer, space, width", METAL_CLASSES)
def test_space_at_limit_passes(tmp_path, name, layer, space, width):
    assert spacing(tmp_path, pair(layer, 1.5 * width, space)) == []


@pytest.mark.parametrize("name, layer, space, width", METAL_CLASSES)
def test_space_under_limit_fails(tmp_path, name, layer, space, width):
    violations = spacing(tmp_path, pair(layer, 1.5 * width, space - 0.01))
    assert [violation.rule for violation in violations] == [name]
    assert f"space {space - 0.01:.3f} um" in violations[0].text


@pytest.mark.parametrize("name, layer, space, width", METAL_CLASSES)
def test_narrow_lines_are_exempt(tmp_path, name, layer, space, width):
    assert spacing(tmp_path, pair(layer, width, space - 0.01, narrow=width)) == []


@pytest.mark.parametrize("name, layer, space, width", METAL_CLASSES)
def test_run_of_1_um_is_exempt(tmp_path, name, layer, space, width):
    # Stagger two 3 um lines so that they face each other over exactly 1 um, then 1.5 um.
    assert spacing(tmp_path, pair(layer, 1.5 * width, space - 0.01, run=3.0, offset=2.0)) == []
    violations = spacing(tmp_path, pair(layer, 1.5 * width, space - 0.01, run=3.0, offset=1.5))
    assert [violation.rule for violation in violations] == [name]


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal5"])
def test_wide_and_long_needs_0_6_um(tmp_path, layer):
    level = layer[-1]
    assert spacing(tmp_path, pair(layer, 12.0, 0.6, run=15.0)) == []
    violations = spacing(tmp_path, pair(layer, 12.0, 0.59, run=15.0))
    assert [violation.rule for violation in violations] == [f"M{level}.f"]

    # Keep 0.5 um beside a line of exactly 10 um, and beside a 15 um line over exactly 10 um
    assert spacing(tmp_path, pair(layer, 10.0, 0.5, run=15.0)) == []
    assert spacing(tmp_path, pair(layer, 12.0, 0.5, run=15.0, offset=5.0)) == []
    violations = spacing(tmp_path, pair(layer, 12.0, 0.5, run=15.0, offset=4.0))
    assert [violation.rule for violation in violations] == [f"M{level}.f"]


def test_notch_of_wide_shape_fails(tmp_path):
    shapes = [("Metal1", 0, 0, 0.5, 3), ("Metal1", 0.71, 0, 1.21, 3), ("Metal1", 0, 0, 1.21, 0.5)]
    assert [violation.rule for violation in spacing(tmp_path, shapes)] == ["M1.e"]


def test_wide_stubs_do_not_add_up(tmp_path):
    # Widen a narrow line to 0.5 um in two places, 0.8 um long each, 0.21 um from a neighbour.
    line = [("Metal1", 0, 0, 6, 0.2), ("Metal1", 0, 0.41, 6, 0.61)]
    stubs = [("Metal1", 1, -0.3, 1.8, 0.2), ("Metal1", 3, -0.3, 3.8, 0.2)]
    assert spacing(tmp_path, line + stubs) == []
    longer = [("Metal1", 1, -0.3, 2.5, 0.2)]
    assert [violation.rule for violation in spacing(tmp_path, line + longer)] == ["M1.e"]


def test_topmetal2(tmp_path):
    assert spacing(tmp_path, pair("TopMetal2", 8.0, 5.0, run=70.0, narrow=2.0)) == []
    violations = spacing(tmp_path, pair("TopMetal2", 8.0, 4.99, run=70.0, narrow=2.0))
    assert [violation.rule for violation in violations] == ["TM2.bR"]

    # Leave 3 um beside a run of exactly 50 um, beside a line of exactly 5 um, and under IND
    assert spacing(tmp_path, pair("TopMetal2", 8.0, 3.0, run=50.0, narrow=2.0)) == []
    assert spacing(tmp_path, pair("TopMetal2", 5.0, 3.0, run=70.0, narrow=2.0)) == []
    covered = pair("TopMetal2", 8.0, 3.0, run=70.0, narrow=2.0) + [("IND", -1, -1, 14, 71)]
    assert spacing(tmp_path, covered) == []


def test_topmetal1_is_not_held_to_wide_rules(tmp_path):
    shapes = pair("TopMetal1", 8.0, 1.64, run=70.0, narrow=2.0) + [("Metal1", 0, 0, 1, 1)]
    assert spacing(tmp_path, shapes) == []


def test_no_metal_cannot_be_checked(tmp_path):
    with pytest.raises(rules.RuleError, match="no shapes"):
        spacing(tmp_path, nplus(0, 0))


# Command line

def test_script_passes_clean_block(tmp_path):
    path = draw(tmp_path / "clean.gds", tie(0, 0) + nplus(10, 0) + pair("Metal1", 0.5, 0.22))
    result = run_script(path, "top")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "RULES PASS"


def test_script_fails_on_violations(tmp_path):
    # Metal1 is drawn too, because a block that draws Metal2 draws the metal under it.
    shapes = tie(0, 0) + nplus(1 + 21, 0) + pair("Metal2", 0.5, 0.23) + [("Metal1", 0, 5, 1, 6)]
    path = draw(tmp_path / "dirty.gds", shapes)
    result = run_script(path, "top")
    assert result.returncode == 1
    assert "lu_b: 1 violations" in result.stdout
    assert "wide_spacing: 1 violations" in result.stdout
    assert "M2.e  space 0.230 um under 0.24 um" in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds", "top")
    assert result.returncode == 2
    assert "no such file" in result.stdout
    assert "PASS" not in result.stdout


def test_script_fails_on_missing_cell(tmp_path):
    path = draw(tmp_path / "other.gds", tie(0, 0) + pair("Metal1", 0.5, 0.22))
    result = run_script(path, "lna_input")
    assert result.returncode == 2
    assert "no cell lna_input" in result.stdout


def test_script_fails_on_missing_layer(tmp_path):
    path = draw(tmp_path / "metal.gds", pair("Metal1", 0.5, 0.22))
    result = run_script(path, "top")
    assert result.returncode == 2
    assert "Activ (1/0) has no shapes" in result.stdout


def test_rule_values_match_kit(tmp_path):
    deck = rules.kit_rule_values()
    for rule in rules.SPACING_RULES:
        key = re.sub(r"^M[2-5]\.", "Mn.", rule.name).replace(".", "_")
        print(rule.name, key, deck[key], deck[f"{key}_w"], deck[f"{key}_cr"])
        assert (rule.space, rule.width, rule.run) == (deck[key], deck[f"{key}_w"], deck[f"{key}_cr"])
    assert rules.TIE_REACH == deck["LU_b"]


# Layer table

def kit_layer_definitions():
    """Layer and datatype of each drawing, from the layer definitions of the kit's KLayout DRC deck."""
    path = rules.Path(rules.os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    assert path.is_file(), f"{path}: no such file (set PDK_ROOT)"
    found = re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", path.read_text(), re.MULTILINE)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in found}


def test_layer_table_matches_kit():
    kit = kit_layer_definitions()
    for name, layer in rules.LAYERS.items():
        key = name.lower().replace(".", "_") if "." in name else f"{name.lower()}_drw"
        print(f"{name}: {layer}, kit {key} {kit.get(key)}")
        assert kit.get(key) == layer


def test_wrong_metal_number_fails_a_drawn_block(tmp_path, monkeypatch):
    # A block that draws Metal1 to Metal4 reads as one with no Metal3 once Metal3 has a wrong number.
    shapes = tie(0, 0) + nplus(10, 0) + [(f"Metal{level}", 0, 0, 1, 1) for level in range(1, 5)]
    path = draw(tmp_path / "stack.gds", shapes)
    assert rules.main([str(path), "top"]) == 0
    monkeypatch.setitem(rules.LAYERS, "Metal3", (33, 0))
    assert rules.main([str(path), "top"]) == 2
    with pytest.raises(AssertionError):
        test_layer_table_matches_kit()


def test_top_metal_without_the_metal_below_fails(tmp_path):
    shapes = tie(0, 0) + nplus(10, 0) + [("Metal1", 0, 0, 1, 1), ("Metal2", 0, 0, 1, 1), ("Metal4", 0, 0, 1, 1)]
    result = run_script(draw(tmp_path / "gap.gds", shapes), "top")
    assert result.returncode == 2
    assert "Metal3 (30/0) has no shapes" in result.stdout
