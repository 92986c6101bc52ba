import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402

# layer numbers of the kit's layer table, typed in so that a wrong lookup shows
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

PAD = [(METAL["Metal1"], -300, -300, -299, -299)]


def tie(x, y):
    """substrate tie whose Activ spans (x, y) to (x + 2, y + 2)"""
    return [(ACTIV, x, y, x + 2, y + 2), (PSD, x - 0.5, y - 0.5, x + 2.5, y + 2.5)]


# a tied N+ area far from the shapes under test, so that LU.b can run
DEVICE = tie(-200, -200) + [(ACTIV, -197, -200, -195, -198)]


def write(folder, shapes, name="case", cells=("top",)):
    library = gdstk.Library()
    for cell_name in cells:
        cell = library.new_cell(cell_name)
        for (layer, datatype), x0, y0, x1, y1 in shapes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def run(folder, shapes, *options):
    path = write(folder, shapes)
    return check(path, *options)


def check(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr
    found = {}
    for line in lines[:-1]:
        if line.startswith("Warning:"):
            continue
        match = re.match(r"(LU\.b|wide-metal spacing): (?:(\d+) violations?|not checked), (.*)", line)
        assert match, f"unparsed line: {line}"
        count = match.group(2)
        found[match.group(1)] = (None if count is None else int(count), match.group(3))
    return result.returncode, found, lines[-1]


def distance(text):
    return float(re.search(r"N\+ ([\d.]+) um", text).group(1))


def where(text):
    x, y = re.search(r"at \(([-\d.]+), ([-\d.]+)\)", text).groups()
    return float(x), float(y)


def space(text):
    rule, metal, value = re.search(r"worst (\S+) on (\S+) space ([\d.]+) um", text).groups()
    return rule, metal, float(value)


def lines(metal, width, gap, run=5.0, other=None, y=0.0):
    """two parallel lines, the upper one `other` wide, shifted right so that they overlap by `run`"""
    other = width if other is None else other
    layer = METAL[metal]
    length = max(run, 5.0) + 5
    shift = length - run
    return [(layer, 0, y, length, y + width), (layer, shift, y + width + gap, shift + length, y + width + gap + other)]


# LU.b

@pytest.mark.parametrize("reach, violations", [(19.0, 0), (21.0, 1)])
def test_tie_reach(tmp_path, reach, violations):
    shapes = PAD + tie(0, 0) + [(ACTIV, 2 + reach - 0.5, 0, 2 + reach, 2)]
    code, found, _ = run(tmp_path, shapes)
    count, text = found["LU.b"]
    assert (code, count) == (1 if violations else 0, violations)
    assert distance(text) == pytest.approx(reach, abs=0.01)


@pytest.mark.parametrize("offset, violations", [(13.0, 0), (14.5, 1)])
def test_reach_is_round(tmp_path, offset, violations):
    corner = 2 + offset
    shapes = PAD + tie(0, 0) + [(ACTIV, corner, corner, corner + 0.2, corner + 0.2)]
    code, found, _ = run(tmp_path, shapes)
    assert found["LU.b"][0] == violations
    assert distance(found["LU.b"][1]) == pytest.approx((offset + 0.2) * math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_n_area_in_well(tmp_path, well):
    n_area = [(ACTIV, 50, 0, 52, 2)]
    code, found, last = run(tmp_path, PAD + tie(0, 0) + n_area + [(well, 49, -1, 53, 3)])
    assert (code, found["LU.b"][0]) == (0, 0)
    assert last.endswith("PASS")

    code, found, _ = run(tmp_path, PAD + tie(0, 0) + n_area)
    assert (code, found["LU.b"][0]) == (1, 1)


def test_blocked_activ_is_no_n_area(tmp_path):
    shapes = PAD + tie(0, 0) + [(ACTIV, 50, 0, 52, 2), (NSD_BLOCK, 49.5, -0.5, 52.5, 2.5)]
    code, found, _ = run(tmp_path, shapes)
    assert (code, found["LU.b"][0]) == (0, 0)


def test_long_strip(tmp_path):
    shapes = PAD + tie(0, 0) + [(ACTIV, 3, 0.5, 43, 1.5)]
    code, found, _ = run(tmp_path, shapes)
    count, text = found["LU.b"]
    assert (code, count) == (1, 1)
    assert distance(text) == pytest.approx(41.0, abs=0.01)
    assert where(text)[0] == pytest.approx(43.0, abs=0.05)


@pytest.mark.parametrize("left, right", [(25.0, 30.0), (30.0, 25.0)])
def test_worst_reach_both_orders(tmp_path, left, right):
    shapes = PAD + tie(0, 0) + [(ACTIV, -left, 0, -left + 1, 2), (ACTIV, 2 + right - 1, 0, 2 + right, 2)]
    code, found, _ = run(tmp_path, shapes)
    count, text = found["LU.b"]
    assert (code, count) == (1, 2)
    assert distance(text) == pytest.approx(30.0, abs=0.01)
    assert (where(text)[0] < 0) == (left > right)


def test_tie_in_well_is_no_tie(tmp_path):
    shapes = PAD + tie(0, 0) + [(NWELL, -1, -1, 3, 3), (ACTIV, 5, 0, 6, 2)]
    code, found, last = run(tmp_path, shapes)
    assert code == 2
    assert found["LU.b"] == (None, "N+ area outside a well but no substrate tie")
    assert "NOT CHECKED" in last


def test_no_activ(tmp_path):
    code, found, last = run(tmp_path, PAD)
    assert code == 2
    assert found["LU.b"][0] is None and found["wide-metal spacing"][0] == 0


# wide-metal spacing

@pytest.mark.parametrize("metal, gap, violations", [
    ("Metal1", 0.21, 1), ("Metal1", 0.23, 0),
    ("Metal2", 0.23, 1), ("Metal2", 0.25, 0),
    ("Metal3", 0.23, 1), ("Metal4", 0.23, 1), ("Metal5", 0.23, 1), ("Metal5", 0.25, 0),
])
def test_wide_pair(tmp_path, metal, gap, violations):
    code, found, _ = run(tmp_path, DEVICE + lines(metal, 0.5, gap))
    count, text = found["wide-metal spacing"]
    assert (code, count) == (1 if violations else 0, violations)
    if violations:
        assert space(text)[1:] == (metal, pytest.approx(gap, abs=1e-6))


@pytest.mark.parametrize("metal, width, gap, violations", [
    ("Metal1", 0.30, 0.20, 0), ("Metal1", 0.31, 0.20, 1),
    ("Metal3", 0.39, 0.22, 0), ("Metal3", 0.40, 0.22, 1),
])
def test_width_threshold(tmp_path, metal, width, gap, violations):
    code, found, _ = run(tmp_path, DEVICE + lines(metal, width, gap))
    assert found["wide-metal spacing"][0] == violations


@pytest.mark.parametrize("narrow_first", [True, False])
def test_narrow_beside_wide(tmp_path, narrow_first):
    widths = (0.2, 0.5) if narrow_first else (0.5, 0.2)
    code, found, _ = run(tmp_path, DEVICE + lines("Metal1", widths[0], 0.20, other=widths[1]))
    assert (code, found["wide-metal spacing"][0]) == (1, 1)

    code, found, _ = run(tmp_path, DEVICE + lines("Metal1", 0.2, 0.20))
    assert (code, found["wide-metal spacing"][0]) == (0, 0)


@pytest.mark.parametrize("run_length, violations", [(0.99, 0), (1.01, 1)])
def test_parallel_run(tmp_path, run_length, violations):
    code, found, _ = run(tmp_path, DEVICE + lines("Metal2", 0.5, 0.20, run=run_length))
    assert found["wide-metal spacing"][0] == violations


@pytest.mark.parametrize("metal, width, gap, run_length, violations", [
    ("Metal1", 10.5, 0.59, 12, 1), ("Metal1", 10.5, 0.61, 12, 0),
    ("Metal4", 10.5, 0.59, 12, 1), ("Metal4", 10.5, 0.61, 12, 0),
    ("Metal4", 9.9, 0.5, 12, 0), ("Metal4", 10.5, 0.5, 9.9, 0), ("Metal4", 10.5, 0.5, 10.1, 1),
])
def test_ten_micron_class(tmp_path, metal, width, gap, run_length, violations):
    code, found, _ = run(tmp_path, DEVICE + lines(metal, width, gap, run=run_length))
    count, text = found["wide-metal spacing"]
    assert count == violations
    if violations:
        assert space(text)[0].endswith(".f")


def test_both_classes_count_once(tmp_path):
    code, found, _ = run(tmp_path, DEVICE + lines("Metal2", 12, 0.2, run=15))
    count, text = found["wide-metal spacing"]
    assert count == 1
    assert space(text)[0] == "M2.f"


@pytest.mark.parametrize("width, gap, run_length, violations", [
    (5.5, 4.9, 60, 1), (5.5, 5.1, 60, 0), (5.5, 4.9, 49, 0), (4.9, 4.9, 60, 0),
])
def test_topmetal2(tmp_path, width, gap, run_length, violations):
    code, found, _ = run(tmp_path, DEVICE + lines("TopMetal2", width, gap, run=run_length))
    count, text = found["wide-metal spacing"]
    assert count == violations
    if violations:
        assert space(text)[:2] == ("TM2.bR", "TopMetal2")


def test_topmetal2_inductor_exempt(tmp_path):
    shapes = DEVICE + lines("TopMetal2", 5.5, 4.9, run=60) + [(IND, -10, -10, 80, 30)]
    code, found, _ = run(tmp_path, shapes)
    assert found["wide-metal spacing"][0] == 0


def test_notch(tmp_path):
    layer = METAL["Metal2"]
    shapes = DEVICE + [(layer, 0, 0, 0.5, 5), (layer, 0.7, 0, 1.2, 5), (layer, 0, 0, 1.2, 0.5)]
    code, found, _ = run(tmp_path, shapes)
    assert found["wide-metal spacing"][0] == 1


@pytest.mark.parametrize("lower, upper", [(0.20, 0.23), (0.23, 0.20)])
def test_worst_space_both_orders(tmp_path, lower, upper):
    shapes = DEVICE + lines("Metal2", 0.5, lower) + lines("Metal2", 0.5, upper, y=20)
    code, found, _ = run(tmp_path, shapes)
    count, text = found["wide-metal spacing"]
    assert (code, count) == (1, 2)
    assert space(text)[2] == pytest.approx(0.20, abs=1e-6)
    assert (where(text)[1] > 10) == (upper < lower)


@pytest.mark.parametrize("metal1_gap, metal2_gap, worst", [(0.12, 0.20, "M1.e"), (0.20, 0.12, "M2.e")])
def test_worst_across_layers(tmp_path, metal1_gap, metal2_gap, worst):
    shapes = DEVICE + lines("Metal1", 0.5, metal1_gap) + lines("Metal2", 0.5, metal2_gap, y=20)
    code, found, last = run(tmp_path, shapes)
    count, text = found["wide-metal spacing"]
    assert count == 2
    assert space(text)[0] == worst
    assert last.endswith("FAIL, 2 violations")


def test_no_metal(tmp_path):
    code, found, _ = run(tmp_path, DEVICE)
    assert code == 2
    assert found["wide-metal spacing"][0] is None and found["LU.b"][0] == 0


# inputs that cannot be checked

def test_missing_file(tmp_path):
    assert check(tmp_path / "absent.gds")[0] == 2


def test_garbled(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream " * 20)
    assert check(garbled)[0] == 2

    whole = write(tmp_path, DEVICE + PAD).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    assert check(truncated)[0] == 2


def test_top_cell(tmp_path):
    path = write(tmp_path, DEVICE + PAD, cells=("top", "other"))
    assert check(path)[0] == 2
    assert check(path, "--top", "absent")[0] == 2
    assert check(path, "--top", "other")[0] == 0


def test_layer_map(tmp_path):
    path = write(tmp_path, DEVICE + PAD)
    assert check(path, "--layers", str(tmp_path / "absent.lyp"))[0] == 2

    short = tmp_path / "short.lyp"
    text = layout_rules.LAYER_MAP.read_text()
    short.write_text(text.replace("<name>Metal1.drawing</name>", "<name>Metal1.other</name>"))
    assert check(path, "--layers", str(short))[0] == 2

    garbled = tmp_path / "garbled.lyp"
    garbled.write_text(text[: len(text) // 2])
    assert check(path, "--layers", str(garbled))[0] == 2


def test_kit_layer_numbers():
    found = layout_rules.read_layer_map(layout_rules.LAYER_MAP)
    assert (found["activ"], found["psd"], found["nsd_block"], found["nwell"]) == (ACTIV, PSD, NSD_BLOCK, NWELL)
    assert (found["pwell_block"], found["ind"]) == (PWELL_BLOCK, IND)
    assert {metal: found[metal] for metal in METAL} == METAL
