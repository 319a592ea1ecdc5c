import json
import os
import random
import re
import subprocess

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "ihp_rules.py")

# GDS layer and datatype of the kit's drawing layers
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}

NAMES = ["lu_b", "m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br"]

BUILDER = """
import json, sys
import klayout.db as db
spec = json.load(open(sys.argv[1]))
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(spec["cell"])
for layer, datatype, x1, y1, x2, y2 in spec["boxes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    assert os.access(path, os.X_OK), "PYTHON_EXE must name a Python with the klayout module"
    return path


def build(folder, boxes, cell="top"):
    spec = folder / "spec.json"
    path = folder / "layout.gds"
    spec.write_text(json.dumps({
        "cell": cell,
        "boxes": [[*LAYERS[layer], *corners] for layer, *corners in boxes],
    }))
    subprocess.run([python_exe(), "-c", BUILDER, str(spec), str(path)], check=True, timeout=60)
    return path


def run(path, cell="top", environment=None):
    return subprocess.run([python_exe(), SCRIPT, str(path), cell], capture_output=True, text=True,
                          timeout=120, env=environment)


def check(folder, boxes):
    result = run(build(folder, boxes))
    assert result.returncode == 0, result.stderr
    lines = re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)
    assert sorted(name for name, _ in lines) == sorted([f"{name}_violations" for name in NAMES] + ["rule_violations"])
    counts = {name: int(value) for name, value in lines}
    assert counts.pop("rule_violations") == sum(counts.values())
    return {name[:-len("_violations")]: value for name, value in counts.items() if value}, result.stdout


def mirrored(boxes, side):
    return [(layer, min(side * x1, side * x2), y1, max(side * x1, side * x2), y2)
            for layer, x1, y1, x2, y2 in boxes]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


# CLEAN LAYOUT

def test_clean_layout(tmp_path):
    boxes = tie(0, 0, 1, 10) + [
        ("Activ", 3, 0, 20.9, 10),
        ("NWell", 25, 0, 60, 10),
        ("Activ", 26, 0, 59, 10),
        ("pSD", 26, 0, 59, 10),
        ("Metal1", 0, 0, 0.31, 5),
        ("Metal1", 0.53, 0, 0.69, 5),
        ("Metal2", 0, 0, 0.4, 5),
        ("Metal2", 0.64, 0, 0.84, 5),
        ("TopMetal2", 0, 0, 5.01, 60),
        ("TopMetal2", 10.01, 0, 12.01, 60),
    ]
    assert check(tmp_path, boxes)[0] == {}


# LU.b

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("reach, expected", [(19.99, {}), (20.01, {"lu_b": 1})])
def test_latchup_reach_along_an_axis(tmp_path, side, reach, expected):
    boxes = tie(0, 0, 1, 10) + [("Activ", 3, 0, 1 + reach, 10)]
    assert check(tmp_path, mirrored(boxes, side))[0] == expected


def test_latchup_marks_the_far_part_of_a_long_area(tmp_path):
    found, output = check(tmp_path, tie(0, 0, 1, 10) + [("Activ", 2, 0, 30, 10)])
    assert found == {"lu_b": 1}
    assert "LU.b violation in top at (21.000, 0.000) to (30.000, 10.000) um" in output


@pytest.mark.parametrize("offset, expected", [(14.13, {}), (14.15, {"lu_b": 1})])
def test_latchup_reach_is_euclidean(tmp_path, offset, expected):
    # 14.15 um on both axes is 20.01 um away, which a square sizing would still cover
    far = 1 + offset
    boxes = tie(0, 0, 1, 1) + [("Activ", far - 0.5, far - 0.5, far, far)]
    assert check(tmp_path, boxes)[0] == expected


def test_latchup_needs_a_tie(tmp_path):
    assert check(tmp_path, [("Activ", 0, 0, 2, 2)])[0] == {"lu_b": 1}


@pytest.mark.parametrize("well, expected", [(True, {}), (False, {"lu_b": 1})])
def test_latchup_ignores_n_plus_in_nwell(tmp_path, well, expected):
    boxes = tie(0, 0, 1, 10) + [("Activ", 30, 0, 55, 10)] + [("NWell", 25, 0, 60, 10)] * well
    assert check(tmp_path, boxes)[0] == expected


@pytest.mark.parametrize("well, expected", [(True, {"lu_b": 1}), (False, {})])
def test_latchup_tie_in_nwell_does_not_count(tmp_path, well, expected):
    boxes = tie(0, 0, 1, 10) + tie(42, 0, 43, 10) + [("Activ", 36, 0, 40, 10)] + [("NWell", 41, 0, 44, 10)] * well
    assert check(tmp_path, boxes)[0] == expected


# METAL1 AND METAL3 BESIDE A WIDE LINE

def pair(layer, wide, narrow, space, run=5.0):
    return [(layer, 0, 0, wide, 5), (layer, wide + space, 5 - run, wide + space + narrow, 10 - run)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("space, expected", [(0.21, {"m1_e": 1}), (0.22, {})])
def test_metal1_space(tmp_path, side, space, expected):
    assert check(tmp_path, mirrored(pair("Metal1", 0.31, 0.16, space), side))[0] == expected


def test_metal1_line_of_the_width_is_not_wide(tmp_path):
    assert check(tmp_path, pair("Metal1", 0.30, 0.16, 0.21))[0] == {}


@pytest.mark.parametrize("run, expected", [(0.99, {}), (1.01, {"m1_e": 1})])
def test_metal1_parallel_run(tmp_path, run, expected):
    assert check(tmp_path, pair("Metal1", 0.31, 0.16, 0.21, run))[0] == expected


def test_metal1_two_wide_lines(tmp_path):
    assert check(tmp_path, pair("Metal1", 0.31, 0.31, 0.21))[0] == {"m1_e": 1}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("wide, space, expected", [
    (0.40, 0.23, {"m3_e": 1}),
    (0.40, 0.24, {}),
    (0.39, 0.23, {}),
])
def test_metal3_space(tmp_path, side, wide, space, expected):
    assert check(tmp_path, mirrored(pair("Metal3", wide, 0.2, space), side))[0] == expected


# LINES WIDER THAN 10 UM

def broad(layer, wide, narrow, space, run):
    return [(layer, 0, 0, wide, 20), (layer, wide + space, 20 - run, wide + space + narrow, 40 - run)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("layer, name", [("Metal1", "m1_f"), ("Metal2", "m2_f")])
@pytest.mark.parametrize("wide, space, run, expected", [
    (10.01, 0.59, 10.01, 1),
    (10.01, 0.60, 10.01, 0),
    (10.00, 0.59, 10.01, 0),
    (10.01, 0.59, 9.99, 0),
])
def test_broad_line_space(tmp_path, side, layer, name, wide, space, run, expected):
    found = check(tmp_path, mirrored(broad(layer, wide, 0.2, space, run), side))[0]
    assert found == ({name: 1} if expected else {})


# TOPMETAL2

def top_pair(wide, space, run):
    return [("TopMetal2", 0, 0, wide, 60), ("TopMetal2", wide + space, 60 - run, wide + space + 2, 120 - run)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("wide, space, run, expected", [
    (5.01, 4.99, 50.01, {"tm2_br": 1}),
    (5.01, 5.00, 50.01, {}),
    (5.00, 4.99, 50.01, {}),
    (5.01, 4.99, 49.99, {}),
])
def test_topmetal2_space(tmp_path, side, wide, space, run, expected):
    assert check(tmp_path, mirrored(top_pair(wide, space, run), side))[0] == expected


def test_topmetal2_inside_inductor(tmp_path):
    boxes = top_pair(5.01, 4.99, 50.01) + [("IND", -1, -1, 6, 61)]
    assert check(tmp_path, boxes)[0] == {}


# TOTAL

def test_total_adds_every_rule(tmp_path):
    boxes = pair("Metal1", 0.31, 0.16, 0.21) + [("Activ", 40, 0, 42, 2)] + top_pair(5.01, 4.99, 50.01)
    assert check(tmp_path, boxes)[0] == {"m1_e": 1, "lu_b": 1, "tm2_br": 1}


# SEVERAL BLOCKS

def test_blocks_add_up(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    clean = build(tmp_path / "one", tie(0, 0, 1, 1))
    broken = build(tmp_path / "two", pair("Metal1", 0.31, 0.16, 0.21) + [("Activ", 40, 0, 42, 2)])
    for order in ([clean, "top", broken, "top"], [broken, "top", clean, "top"]):
        result = subprocess.run([python_exe(), SCRIPT] + [str(item) for item in order], capture_output=True,
                                text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        assert "rule_violations = 2" in result.stdout.splitlines()
        assert "m1_e_violations = 1" in result.stdout.splitlines()
        assert "lu_b_violations = 1" in result.stdout.splitlines()


def test_missing_second_block(tmp_path):
    path = build(tmp_path, tie(0, 0, 1, 1))
    result = subprocess.run([python_exe(), SCRIPT, str(path), "top", str(tmp_path / "absent.gds"), "top"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_odd_arguments(tmp_path):
    path = build(tmp_path, tie(0, 0, 1, 1))
    result = subprocess.run([python_exe(), SCRIPT, str(path), "top", str(path)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert "_violations" not in result.stdout


# BAD INPUT

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(random.Random(7).randrange(256) for _ in range(4096)))
    result = run(path)
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_truncated_file(tmp_path):
    path = build(tmp_path, [("Metal1", x, 0, x + 0.2, 5) for x in range(200)])
    path.write_bytes(path.read_bytes()[:-200])
    result = run(path)
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_missing_top_cell(tmp_path):
    assert run(build(tmp_path, tie(0, 0, 1, 1)), cell="cusp_ota").returncode != 0


def test_unknown_kit(tmp_path):
    path = build(tmp_path, tie(0, 0, 1, 1))
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert run(path, environment=environment).returncode != 0


def test_layer_missing_from_the_map(tmp_path):
    kit_properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    with open(kit_properties) as handle:
        text = handle.read()
    assert "<name>Metal4.drawing</name>" in text
    copy = tmp_path / "kit" / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    copy.parent.mkdir(parents=True)
    copy.write_text(text.replace("<name>Metal4.drawing</name>", "<name>Metal4.unused</name>"))
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "kit"))
    result = run(build(tmp_path, tie(0, 0, 1, 1)), environment=environment)
    assert result.returncode != 0
    assert "Metal4.drawing" in result.stderr
