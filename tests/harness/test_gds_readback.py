"""Every drawn GDS read back by KLayout must hold what its intent file says, and nothing more."""

import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from gds_compare import CompareError, compare

REPOSITORY = Path(__file__).resolve().parents[2]


def gds_folder():
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "gds"


def built_cells():
    return sorted(gds_folder().glob("*.gds"))


# With nothing built the one case fails instead of the whole test being skipped
@pytest.mark.parametrize(
    "gds_path", built_cells() or [None], ids=lambda path: path.stem if path else "nothing-built"
)
def test_gds_matches_intent(gds_path):
    if gds_path is None:
        pytest.fail(f"no .gds file in {gds_folder()}; run make first")
    intent_path = gds_path.with_suffix(".json")
    if not intent_path.is_file():
        pytest.fail(f"{gds_path} has no intent file {intent_path.name}")
    differences = compare(gds_path, intent_path)
    assert not differences, f"{gds_path}:\n" + "\n".join(differences)


def test_every_intent_has_its_gds():
    folder = gds_folder()
    intents = sorted(folder.glob("*.json"))
    if not intents:
        pytest.fail(f"no intent file in {folder}; run make first")
    orphans = [path.name for path in intents if not path.with_suffix(".gds").is_file()]
    assert not orphans, f"intent files in {folder} without a GDS: {', '.join(orphans)}"


# The comparison itself, on small files made here

BOXES = {(8, 0): [(0, 0, 480, 3360), (960, 0, 1440, 3360)], (1, 0): [(100, 200, 400, 800)]}
LABELS = [("A", 240, 1680, 8, 25), ("VDD", 720, 3360, 8, 25)]


def write_gds(path, name="probe", boxes=BOXES, labels=LABELS, dbu=0.001, subcell=False):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for (number, datatype), layer_boxes in boxes.items():
        shapes = cell.shapes(layout.layer(number, datatype))
        for left, bottom, right, top in layer_boxes:
            shapes.insert(db.Box(left, bottom, right, top))
    for text, x, y, number, datatype in labels:
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(db.Point(x, y))))
    if subcell:
        child = layout.create_cell("child")
        child.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 480, 3360))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def write_intent(path, name="probe", boxes=BOXES, labels=LABELS):
    layers = {
        f"{number}/{datatype}": [[[l, b], [r, b], [r, t], [l, t]] for l, b, r, t in layer_boxes]
        for (number, datatype), layer_boxes in boxes.items()
    }
    entries = [{"layer": f"{n}/{d}", "x": x, "y": y, "text": text} for text, x, y, n, d in labels]
    path.write_text(json.dumps({"cell": name, "outline": [0, 0, 1440, 3360], "layers": layers, "labels": entries}))
    return path


def differences(tmp_path, gds=None, intent=None):
    gds_path = write_gds(tmp_path / "probe.gds", **(gds or {}))
    intent_path = write_intent(tmp_path / "probe.json", **(intent or {}))
    return compare(gds_path, intent_path)


def test_compare_accepts_equal_files(tmp_path):
    assert differences(tmp_path) == []


def test_compare_merges_before_xor(tmp_path):
    split = dict(BOXES)
    split[(1, 0)] = [(100, 200, 400, 500), (100, 500, 400, 800), (150, 300, 350, 700)]
    assert differences(tmp_path, intent={"boxes": split}) == []


def test_compare_reports_a_box_one_grid_step_off(tmp_path):
    wider = dict(BOXES)
    wider[(1, 0)] = [(100, 200, 405, 800)]
    found = differences(tmp_path, intent={"boxes": wider})
    assert len(found) == 1
    assert "layer 1/0" in found[0] and "3000 dbu2" in found[0]


def test_compare_reports_a_missing_box(tmp_path):
    fewer = dict(BOXES)
    fewer[(8, 0)] = [(0, 0, 480, 3360)]
    found = differences(tmp_path, gds={"boxes": fewer})
    assert len(found) == 1 and "layer 8/0" in found[0]


def test_compare_reports_a_moved_label(tmp_path):
    moved = [("A", 245, 1680, 8, 25), LABELS[1]]
    found = differences(tmp_path, gds={"labels": moved})
    assert sorted(found) == [
        "label 'A' at (240, 1680) on 8/25 is in the intent but not in the GDS",
        "label 'A' at (245, 1680) on 8/25 is in the GDS but not in the intent",
    ]


def test_compare_reports_a_label_on_another_layer(tmp_path):
    relayered = [("A", 240, 1680, 8, 2), LABELS[1]]
    found = differences(tmp_path, intent={"labels": relayered})
    assert len(found) == 2 and any("on 8/2 is in the intent" in line for line in found)


def test_compare_reports_a_renamed_or_doubled_label(tmp_path):
    renamed = [("B", 240, 1680, 8, 25), LABELS[1]]
    assert len(differences(tmp_path, gds={"labels": renamed})) == 2
    doubled = LABELS + [LABELS[0]]
    found = differences(tmp_path, gds={"labels": doubled})
    assert found == ["label 'A' at (240, 1680) on 8/25 is in the GDS but not in the intent"]


def test_compare_reports_a_layer_only_in_the_gds(tmp_path):
    extra = dict(BOXES)
    extra[(31, 0)] = [(0, 1700, 1440, 3800)]
    assert differences(tmp_path, gds={"boxes": extra}) == ["layer 31/0 is in the GDS but not in the intent"]


def test_compare_reports_a_layer_only_in_the_intent(tmp_path):
    extra = dict(BOXES)
    extra[(31, 0)] = [(0, 1700, 1440, 3800)]
    assert differences(tmp_path, intent={"boxes": extra}) == ["layer 31/0 is in the intent but not in the GDS"]


def test_compare_reports_a_subcell(tmp_path):
    found = differences(tmp_path, gds={"subcell": True})
    assert "the GDS holds 2 cells (child, probe), not one" in found


def test_compare_reports_another_cell_name(tmp_path):
    found = differences(tmp_path, gds={"name": "other"})
    assert found == ["the GDS cell is named other, the intent probe"]


def test_compare_reports_another_database_unit(tmp_path):
    found = differences(tmp_path, gds={"dbu": 0.0005})
    assert found == ["the GDS database unit is 0.0005 um, not 0.001"]


def test_compare_fails_on_a_missing_gds(tmp_path):
    intent_path = write_intent(tmp_path / "probe.json")
    with pytest.raises(CompareError, match="absent.gds"):
        compare(tmp_path / "absent.gds", intent_path)


def test_compare_fails_on_a_garbled_gds(tmp_path):
    gds_path = tmp_path / "probe.gds"
    gds_path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(CompareError, match="probe.gds"):
        compare(gds_path, write_intent(tmp_path / "probe.json"))


def test_compare_fails_on_a_missing_intent(tmp_path):
    gds_path = write_gds(tmp_path / "probe.gds")
    with pytest.raises(CompareError, match="absent.json"):
        compare(gds_path, tmp_path / "absent.json")


@pytest.mark.parametrize(
    "text",
    [
        "{not json",
        "[]",
        '{"cell": "probe", "layers": {}}',
        '{"cell": "probe", "layers": {"8": []}, "labels": []}',
        '{"cell": "probe", "layers": {"8/0": [[[0, 0], [1, 1]]]}, "labels": []}',
        '{"cell": "probe", "layers": {}, "labels": [{"layer": "8/25", "x": 0}]}',
    ],
    ids=["not-json", "not-object", "no-labels", "bad-layer", "short-polygon", "bad-label"],
)
def test_compare_fails_on_a_garbled_intent(tmp_path, text):
    gds_path = write_gds(tmp_path / "probe.gds")
    intent_path = tmp_path / "garbled.json"
    intent_path.write_text(text)
    with pytest.raises(CompareError, match="garbled.json"):
        compare(gds_path, intent_path)
