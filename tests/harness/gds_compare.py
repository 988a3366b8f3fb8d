"""Comparison of a GDS file read by KLayout with the intent file written beside it."""

import json
from collections import Counter
from pathlib import Path

import klayout.db as db

DATABASE_UNIT_UM = 0.001


class CompareError(Exception):
    """An input that cannot be read or understood."""


def parse_layer(key, where):
    try:
        number, datatype = key.split("/")
        return int(number), int(datatype)
    except (AttributeError, ValueError):
        raise CompareError(f"{where}: layer {key!r} is not of the form N/D") from None


def load_intent(path):
    path = Path(path)
    try:
        intent = json.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"cannot read intent file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CompareError(f"intent file {path} is not valid JSON: {error}") from None
    if not isinstance(intent, dict):
        raise CompareError(f"intent file {path} does not hold an object")
    for key, kind in (("cell", str), ("layers", dict), ("labels", list)):
        if not isinstance(intent.get(key), kind):
            raise CompareError(f"intent file {path} lacks {key!r} or it is not a {kind.__name__}")
    return intent


def intent_regions(intent, path):
    regions = {}
    for key, polygons in intent["layers"].items():
        layer = parse_layer(key, f"intent file {path}")
        region = db.Region()
        try:
            for points in polygons:
                if len(points) < 3:
                    raise ValueError
                region.insert(db.Polygon([db.Point(int(x), int(y)) for x, y in points]))
        except (TypeError, ValueError):
            raise CompareError(f"intent file {path}: layer {key} holds a garbled polygon") from None
        region = region.merged()
        if not region.is_empty():
            regions[layer] = region
    return regions


def intent_labels(intent, path):
    labels = Counter()
    try:
        for label in intent["labels"]:
            layer = parse_layer(label["layer"], f"intent file {path}")
            labels[(label["text"], int(label["x"]), int(label["y"])) + layer] += 1
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"intent file {path} holds a garbled label") from None
    return labels


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CompareError(f"KLayout cannot read GDS file {path}: {error}") from None
    return layout


def gds_contents(layout):
    """Merged regions and label counts of the layout's first top cell, by (layer, datatype)."""
    regions = {}
    labels = Counter()
    top = layout.top_cells()
    if not top:
        return regions, labels
    cell = top[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        # Texts do not count as area, but an unmerged region of texts alone does not report empty
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[layer] = region
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels[(text.string, text.x, text.y) + layer] += 1
    return regions, labels


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


def label_name(label):
    text, x, y, number, datatype = label
    return f"{text!r} at ({x}, {y}) on {number}/{datatype}"


def compare(gds_path, intent_path):
    """Differences between a GDS file and its intent, as sentences; an empty list when they agree."""
    intent = load_intent(intent_path)
    wanted_regions = intent_regions(intent, intent_path)
    wanted_labels = intent_labels(intent, intent_path)
    layout = read_gds(gds_path)
    differences = []

    names = sorted(cell.name for cell in layout.each_cell())
    if len(names) != 1:
        differences.append(f"the GDS holds {len(names)} cells ({', '.join(names)}), not one")
    top = layout.top_cells()
    if top and top[0].name != intent["cell"]:
        differences.append(f"the GDS cell is named {top[0].name}, the intent {intent['cell']}")
    if abs(layout.dbu - DATABASE_UNIT_UM) > 1e-12:
        differences.append(f"the GDS database unit is {layout.dbu} um, not {DATABASE_UNIT_UM}")

    drawn_regions, drawn_labels = gds_contents(layout)
    for layer in sorted(set(drawn_regions) - set(wanted_regions)):
        differences.append(f"layer {layer_name(layer)} is in the GDS but not in the intent")
    for layer in sorted(set(wanted_regions) - set(drawn_regions)):
        differences.append(f"layer {layer_name(layer)} is in the intent but not in the GDS")
    for layer in sorted(set(drawn_regions) & set(wanted_regions)):
        xor = drawn_regions[layer] ^ wanted_regions[layer]
        if not xor.is_empty():
            differences.append(
                f"layer {layer_name(layer)}: GDS and intent differ over {xor.area()} dbu2 within {xor.bbox()}"
            )

    for label in sorted((drawn_labels - wanted_labels).elements()):
        differences.append(f"label {label_name(label)} is in the GDS but not in the intent")
    for label in sorted((wanted_labels - drawn_labels).elements()):
        differences.append(f"label {label_name(label)} is in the intent but not in the GDS")
    return differences
