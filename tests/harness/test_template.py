"""Every built GDS must keep to the numbers of the template document, as tests/cases/template.toml holds them."""

import math
import os
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
TEMPLATE_CASE = REPOSITORY / "tests" / "cases" / "template.toml"
LEF_FOLDER = REPOSITORY / "lef"


class TemplateError(Exception):
    """An input that cannot be read or understood."""


# Case file


@dataclass
class Kind:
    name: str
    psd_bands: list
    sites: int | None = None
    absent_layers: list = field(default_factory=list)


@dataclass
class Template:
    layers: dict
    site_width: float
    site_height: float
    vss: tuple
    vdd: tuple
    free_metal1: tuple
    nwell: tuple
    nwell_past_side: float
    kinds: dict  # by LEF CLASS


def layer_of(text, where):
    try:
        number, datatype = text.split("/")
        return int(number), int(datatype)
    except (AttributeError, ValueError):
        raise TemplateError(f"{where}: layer {text!r} is not of the form N/D") from None


def table_of(parent, key, where):
    value = parent.get(key)
    if not isinstance(value, dict):
        raise TemplateError(f"{where} lacks the table {key!r}")
    return value


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def number_of(table, key, where):
    value = table.get(key)
    if not is_number(value):
        raise TemplateError(f"{where}: {key} is missing or not a number")
    return float(value)


def span_of(value, name, where):
    if not (isinstance(value, list) and len(value) == 2 and all(map(is_number, value)) and value[0] < value[1]):
        raise TemplateError(f"{where}: {name} is not two numbers, the lower first")
    return float(value[0]), float(value[1])


def load_kind(name, table, where):
    where = f"{where}, kind {name}"
    classes = table.get("classes")
    if not (isinstance(classes, list) and classes and all(isinstance(text, str) for text in classes)):
        raise TemplateError(f"{where}: classes is missing or not a list of LEF classes")
    bands = table.get("psd_bands")
    if not isinstance(bands, list):
        raise TemplateError(f"{where}: psd_bands is missing or not a list")
    kind = Kind(name, [span_of(band, "a pSD band", where) for band in bands])
    if "sites" in table:
        if not (isinstance(table["sites"], int) and not isinstance(table["sites"], bool) and table["sites"] > 0):
            raise TemplateError(f"{where}: sites is not a whole number above zero")
        kind.sites = table["sites"]
    absent = table.get("absent_layers", [])
    if not isinstance(absent, list):
        raise TemplateError(f"{where}: absent_layers is not a list")
    kind.absent_layers = [layer_of(text, where) for text in absent]
    return classes, kind


def load_template(path):
    path = Path(path)
    where = f"case file {path}"
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise TemplateError(f"cannot read {where}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{where} is not valid TOML: {error}") from None

    layers_table = table_of(data, "layers", where)
    layers = {}
    for name in ("boundary", "metal1", "nwell", "psd"):
        if name not in layers_table:
            raise TemplateError(f"{where}: layers lacks {name}")
        layers[name] = layer_of(layers_table[name], where)
    site = table_of(data, "site", where)
    rails = table_of(data, "rails", where)
    nwell = table_of(data, "nwell", where)
    kinds = {}
    for name, table in table_of(data, "kinds", where).items():
        if not isinstance(table, dict):
            raise TemplateError(f"{where}: kind {name} is not a table")
        classes, kind = load_kind(name, table, where)
        for lef_class in classes:
            if lef_class in kinds:
                raise TemplateError(
                    f"{where}: LEF CLASS {lef_class} is given to kinds {kinds[lef_class].name} and {name}"
                )
            kinds[lef_class] = kind
    if not kinds:
        raise TemplateError(f"{where} gives no kind of cell")
    return Template(
        layers=layers,
        site_width=number_of(site, "width", f"{where}, site"),
        site_height=number_of(site, "height", f"{where}, site"),
        vss=span_of(rails.get("vss"), "rails.vss", where),
        vdd=span_of(rails.get("vdd"), "rails.vdd", where),
        free_metal1=span_of(rails.get("free_metal1"), "rails.free_metal1", where),
        nwell=span_of(nwell.get("y"), "nwell.y", where),
        nwell_past_side=number_of(nwell, "past_each_side", f"{where}, nwell"),
        kinds=kinds,
    )


# LEF and GDS


@dataclass
class Macro:
    name: str
    lef_class: str
    width: float
    height: float


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"cannot read LEF file {path}: {error.strerror}") from None
    name = lef_class = size = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if name is None:
            if words[0] == "MACRO" and len(words) == 2:
                name = words[1]
        elif words[0] in ("PIN", "OBS", "END"):
            break
        elif words[0] == "CLASS":
            lef_class = " ".join(words[1:])
        elif words[0] == "SIZE":
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                size = float(words[1]), float(words[3])
            except ValueError:
                raise TemplateError(f"LEF file {path}: cannot read {line.strip()!r}") from None
    if name is None:
        raise TemplateError(f"LEF file {path} holds no MACRO")
    if not lef_class:
        raise TemplateError(f"LEF file {path}: MACRO {name} has no CLASS")
    if size is None:
        raise TemplateError(f"LEF file {path}: MACRO {name} has no SIZE")
    return Macro(name, lef_class, *size)


def read_top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"KLayout cannot read GDS file {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TemplateError(f"GDS file {path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def layer_polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    polygons = []
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygons.append(shape.polygon.transformed(item.trans()))
    return polygons


def layer_region(layout, cell, layer):
    region = db.Region()
    for polygon in layer_polygons(layout, cell, layer):
        region.insert(polygon)
    return region.merged()


class Grid:
    """Lengths in um as whole database units, and back."""

    def __init__(self, dbu):
        self.dbu = dbu
        self.digits = max(3, math.ceil(-math.log10(dbu)))

    def steps(self, um):
        count = round(um / self.dbu)
        if abs(count * self.dbu - um) > self.dbu * 1e-3:
            raise TemplateError(f"{um} um is not on the GDS grid of {self.dbu} um")
        return count

    def um(self, count):
        return f"{count * self.dbu:.{self.digits}f}"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)})"

    def shape(self, polygon):
        if polygon.is_box():
            return f"a box {self.box(polygon.bbox())}"
        return f"a shape within {self.box(polygon.bbox())}"


# Judgement

EDGES = (("left", "left"), ("lower", "bottom"), ("right", "right"), ("upper", "top"))


def compare_boxes(what, found, expected, grid):
    """Differences between a merged region and the boxes it should be, edge by edge where they pair."""
    wanted = db.Region()
    for box in expected:
        wanted.insert(box)
    if (found ^ wanted).is_empty():
        return []
    drawn = sorted(found.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    expected = sorted(expected, key=lambda box: (box.bottom, box.left))
    if drawn and len(drawn) == len(expected) and all(polygon.is_box() for polygon in drawn):
        differences = []
        for box, polygon in zip(expected, drawn):
            prefix = f"{what}, box {grid.box(box)}" if len(expected) > 1 else what
            for edge, attribute in EDGES:
                stated, seen = getattr(box, attribute), getattr(polygon.bbox(), attribute)
                if stated != seen:
                    differences.append(
                        f"{prefix}: {edge} edge expected at {grid.um(stated)} um, found at {grid.um(seen)} um"
                    )
        return differences
    stated = "; ".join(f"a box {grid.box(box)}" for box in expected) or "nothing"
    seen = "; ".join(grid.shape(polygon) for polygon in drawn) or "nothing"
    return [f"{what}: expected {stated}, found {seen}"]


def full_width_bands(metal, left, right):
    """The y intervals over which metal covers the whole of left to right."""
    if metal.is_empty():
        return []
    bottom, top = metal.bbox().bottom - 1, metal.bbox().top + 1
    uncovered = (db.Region(db.Box(left, bottom, right, top)) - metal).merged()
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in uncovered.each())
    bands = []
    reached = bottom
    for lower, upper in gaps:
        if lower > reached:
            bands.append((reached, lower))
        reached = max(reached, upper)
    return bands


def name_of(layer):
    return f"{layer[0]}/{layer[1]}"


def judge_rails(metal, width, template, grid):
    metal1 = f"Metal1 {name_of(template.layers['metal1'])}"
    differences = []
    bands = full_width_bands(metal, 0, width)
    rail_boxes = db.Region()
    for rail, stated in (("VSS", template.vss), ("VDD", template.vdd)):
        lower, upper = grid.steps(stated[0]), grid.steps(stated[1])
        rail_boxes.insert(db.Box(0, lower, width, upper))
        middle = (lower + upper) // 2
        band = next((band for band in bands if band[0] <= middle <= band[1]), None)
        if band is None:
            differences.append(
                f"{rail} rail, {metal1}: expected across the cell's width from y = {grid.um(lower)} to "
                f"{grid.um(upper)} um, found no Metal1 across the width at y = {grid.um(middle)} um"
            )
            continue
        for edge, stated_edge, seen_edge in (("lower", lower, band[0]), ("upper", upper, band[1])):
            if stated_edge != seen_edge:
                differences.append(
                    f"{rail} rail, {metal1}: {edge} edge expected at {grid.um(stated_edge)} um, "
                    f"found at {grid.um(seen_edge)} um"
                )

    if not metal.is_empty():
        extent = metal.bbox()
        lowest, highest = grid.steps(template.vss[0]), grid.steps(template.vdd[1])
        below = metal & db.Region(db.Box(extent.left, extent.bottom, extent.right, lowest))
        above = metal & db.Region(db.Box(extent.left, highest, extent.right, extent.top))
        if not below.is_empty():
            differences.append(
                f"{metal1} reaches below the VSS rail's lower edge at {grid.um(lowest)} um, "
                f"within {grid.box(below.bbox())}"
            )
        if not above.is_empty():
            differences.append(
                f"{metal1} reaches above the VDD rail's upper edge at {grid.um(highest)} um, "
                f"within {grid.box(above.bbox())}"
            )

    free_lower, free_upper = (grid.steps(value) for value in template.free_metal1)
    for polygon in metal.not_interacting(rail_boxes).each():
        extent = polygon.bbox()
        if extent.bottom < free_lower:
            differences.append(
                f"{metal1}: {grid.shape(polygon)} joins no rail and reaches below {grid.um(free_lower)} um"
            )
        if extent.top > free_upper:
            differences.append(
                f"{metal1}: {grid.shape(polygon)} joins no rail and reaches above {grid.um(free_upper)} um"
            )
    return differences


def judge(gds_path, lef_path, template):
    """Departures of one built cell from the template, as sentences; an empty list when it keeps to it."""
    macro = read_lef(lef_path)
    kind = template.kinds.get(macro.lef_class)
    if kind is None:
        raise TemplateError(f"LEF file {lef_path}: the case file has no kind for CLASS {macro.lef_class}")
    layout, cell = read_top_cell(gds_path)
    grid = Grid(layout.dbu)
    width, height = grid.steps(macro.width), grid.steps(macro.height)
    site_width, site_height = grid.steps(template.site_width), grid.steps(template.site_height)
    differences = []

    if cell.name != macro.name:
        differences.append(f"the GDS top cell is {cell.name}, the LEF macro {macro.name}")
    if height != site_height:
        differences.append(f"outline: LEF SIZE height is {grid.um(height)} um, expected {grid.um(site_height)} um")
    if width <= 0 or width % site_width:
        differences.append(
            f"outline: LEF SIZE width {grid.um(width)} um is not a whole number of {grid.um(site_width)} um sites"
        )
    if kind.sites is not None and width != kind.sites * site_width:
        differences.append(
            f"outline: a {kind.name} cell is {kind.sites} sites, {grid.um(kind.sites * site_width)} um, "
            f"wide, but LEF SIZE gives {grid.um(width)} um"
        )

    layers = template.layers
    outline = db.Box(0, 0, width, height)
    boundary = layer_polygons(layout, cell, layers["boundary"])
    what = f"boundary {name_of(layers['boundary'])}"
    if len(boundary) > 1:
        shapes = "; ".join(grid.shape(polygon) for polygon in boundary)
        differences.append(f"{what}: expected one box {grid.box(outline)}, found {len(boundary)} shapes: {shapes}")
    else:
        found = db.Region()
        for polygon in boundary:
            found.insert(polygon)
        differences += compare_boxes(what, found, [outline], grid)

    differences += judge_rails(layer_region(layout, cell, layers["metal1"]), width, template, grid)

    past = grid.steps(template.nwell_past_side)
    nwell = db.Box(-past, grid.steps(template.nwell[0]), width + past, grid.steps(template.nwell[1]))
    differences += compare_boxes(
        f"NWell {name_of(layers['nwell'])}", layer_region(layout, cell, layers["nwell"]), [nwell], grid
    )

    bands = [db.Box(0, grid.steps(lower), width, grid.steps(upper)) for lower, upper in kind.psd_bands]
    differences += compare_boxes(
        f"pSD {name_of(layers['psd'])}", layer_region(layout, cell, layers["psd"]), bands, grid
    )

    for layer in kind.absent_layers:
        region = layer_region(layout, cell, layer)
        if not region.is_empty():
            differences.append(
                f"layer {name_of(layer)} is drawn within {grid.box(region.bbox())}, "
                f"but a {kind.name} cell has no device"
            )
    return differences


# The built cells


def gds_folder():
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "gds"


def built_cells():
    return sorted(gds_folder().glob("*.gds"))


def judged(gds_path):
    try:
        return judge(gds_path, LEF_FOLDER / f"{gds_path.stem}.lef", load_template(TEMPLATE_CASE))
    except TemplateError as error:
        pytest.fail(str(error))


# With nothing built the one case fails instead of the whole test being skipped
@pytest.mark.parametrize(
    "gds_path", built_cells() or [None], ids=lambda path: path.stem if path else "nothing-built"
)
def test_built_cell_keeps_to_template(gds_path):
    if gds_path is None:
        pytest.fail(f"no .gds file in {gds_folder()}; run make first")
    differences = judged(gds_path)
    assert not differences, f"{gds_path} departs from the template:\n" + "\n".join(differences)


# Faults of the review's random draw, replayed on copies of built cells


def replay(tmp_path, cell_name, fault):
    """Judgements of an unchanged copy of a built cell and of a copy with the fault applied."""
    original = gds_folder() / f"{cell_name}.gds"
    if not original.is_file():
        pytest.fail(f"{original} is not built; run make cells first")
    clean = tmp_path / "clean" / original.name
    faulty = tmp_path / "faulty" / original.name
    for copy in (clean, faulty):
        copy.parent.mkdir()
        shutil.copyfile(original, copy)
    layout = db.Layout()
    layout.read(str(faulty))
    fault(layout, layout.top_cells()[0])
    layout.write(str(faulty))
    return judged(clean), judged(faulty)


def delete_layer(number, datatype):
    def fault(layout, cell):
        index = layout.find_layer(number, datatype)
        assert index is not None, f"the built cell has no layer {number}/{datatype} to delete"
        cell.shapes(index).clear()

    return fault


def raise_lower_edge(number, datatype, to_um):
    def fault(layout, cell):
        index = layout.find_layer(number, datatype)
        assert index is not None, f"the built cell has no layer {number}/{datatype} to change"
        region = db.Region(cell.shapes(index))
        extent = region.bbox()
        cell.shapes(index).clear()
        kept = db.Box(extent.left, round(to_um / layout.dbu), extent.right, extent.top)
        cell.shapes(index).insert(region & db.Region(kept))

    return fault


def assert_reported(before, after, expected):
    assert any(expected in line for line in after), f"{expected!r} not among:\n" + "\n".join(after)
    assert not any(expected in line for line in before), "the copy departs unchanged:\n" + "\n".join(before)


def test_replay_l04_nand2_boundary_deleted(tmp_path):
    """L04: nand2_x1 without its boundary 189/4 is reported."""
    before, after = replay(tmp_path, "nand2_x1", delete_layer(189, 4))
    assert_reported(before, after, "boundary 189/4: expected a box (0.000, 0.000) to (1.920, 3.360), found nothing")


def test_replay_l08_fill1_boundary_deleted(tmp_path):
    """L08: fill1 without its boundary 189/4 is reported."""
    before, after = replay(tmp_path, "fill1", delete_layer(189, 4))
    assert_reported(before, after, "boundary 189/4: expected a box (0.000, 0.000) to (0.480, 3.360), found nothing")


def test_replay_l09_fill1_psd_band_deleted(tmp_path):
    """L09: fill1 without its pSD band is reported."""
    before, after = replay(tmp_path, "fill1", delete_layer(14, 0))
    assert_reported(before, after, "pSD 14/0: expected a box (0.000, 1.620) to (0.480, 3.360), found nothing")


def test_replay_l12_tap_nwell_lower_edge_raised(tmp_path):
    """L12: the tap's NWell lower edge raised from 1.62 to 1.82 um is reported."""
    before, after = replay(tmp_path, "tap", raise_lower_edge(31, 0, 1.82))
    assert_reported(before, after, "NWell 31/0: lower edge expected at 1.620 um, found at 1.820 um")


# The judgement itself, on small cells made here

BOUNDARY, METAL1, NWELL, PSD, ACTIVE = (189, 4), (8, 0), (31, 0), (14, 0), (1, 0)
CLASSES = {"device": "CORE", "fill": "CORE SPACER", "tap": "CORE WELLTAP"}
WIDTHS = {"device": 1440, "fill": 480, "tap": 960}


def conforming(kind):
    """Boxes in nm of a cell of the kind that keeps to the template."""
    width = WIDTHS[kind]
    boxes = {
        BOUNDARY: [(0, 0, width, 3360)],
        METAL1: [(0, -150, width, 150), (0, 3210, width, 3510)],
        NWELL: [(-135, 1620, width + 135, 3370)],
        PSD: [(0, 1620, width, 3360)],
    }
    if kind == "device":
        # A wire joined to VSS, and a free one from 0.33 to 3.03 um
        boxes[METAL1] += [(300, 150, 500, 600), (700, 330, 900, 3030)]
        boxes[ACTIVE] = [(180, 300, 1260, 950), (180, 2060, 1260, 3060)]
    if kind == "tap":
        boxes[PSD] = [(0, 270, width, 630), (0, 3050, width, 3360)]
        boxes[ACTIVE] = [(105, 300, 855, 600), (105, 2720, 855, 3020)]
    return boxes


def write_probe(folder, kind, boxes=None, lef_size=None, lef_class=None, name="probe", cell_name=None):
    boxes = conforming(kind) if boxes is None else boxes
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name or name)
    for (number, datatype), layer_boxes in boxes.items():
        shapes = cell.shapes(layout.layer(number, datatype))
        for box in layer_boxes:
            shapes.insert(db.Box(*box))
    gds_path = folder / f"{name}.gds"
    layout.write(str(gds_path))
    width, height = lef_size or (WIDTHS[kind] / 1000, 3.36)
    lef_path = folder / f"{name}.lef"
    lef_path.write_text(
        f"VERSION 5.8 ;\nMACRO {name}\n  CLASS {lef_class or CLASSES[kind]} ;\n  ORIGIN 0 0 ;\n"
        f"  SIZE {width:.3f} BY {height:.3f} ;\n  SITE amber_a8t ;\n"
        f"  PIN VDD\n  END VDD\nEND {name}\nEND LIBRARY\n"
    )
    return gds_path, lef_path


def judge_probe(tmp_path, kind, **options):
    gds_path, lef_path = write_probe(tmp_path, kind, **options)
    return judge(gds_path, lef_path, load_template(TEMPLATE_CASE))


def changed(kind, layer, index, box):
    boxes = conforming(kind)
    boxes[layer] = list(boxes[layer])
    if index is None:
        boxes[layer].append(box)
    elif box is None:
        del boxes[layer][index]
    else:
        boxes[layer][index] = box
    return boxes


@pytest.mark.parametrize("kind", sorted(CLASSES))
def test_judge_passes_a_conforming_cell(tmp_path, kind):
    assert judge_probe(tmp_path, kind) == []


def moved_edge_cases():
    cases = []
    for name, kind, layer, index, what in (
        ("fill-boundary", "fill", BOUNDARY, 0, "boundary 189/4: "),
        ("fill-nwell", "fill", NWELL, 0, "NWell 31/0: "),
        ("device-band", "device", PSD, 0, "pSD 14/0: "),
        ("tap-tie-psd", "tap", PSD, 0, "pSD 14/0, box (0.000, 0.270) to (0.960, 0.630): "),
        ("tap-strip", "tap", PSD, 1, "pSD 14/0, box (0.000, 3.050) to (0.960, 3.360): "),
    ):
        for position, (edge, _) in enumerate(EDGES):
            for step in (-5, 5):
                case = pytest.param(kind, layer, index, position, step, what, id=f"{name}-{edge}{step:+d}")
                cases.append(case)
    return cases


@pytest.mark.parametrize("kind, layer, index, position, step, what", moved_edge_cases())
def test_judge_reports_an_edge_moved_by_5_nm(tmp_path, kind, layer, index, position, step, what):
    box = list(conforming(kind)[layer][index])
    stated = box[position]
    box[position] += step
    found = judge_probe(tmp_path, kind, boxes=changed(kind, layer, index, tuple(box)))
    edge = EDGES[position][0]
    expected = f"{what}{edge} edge expected at {stated / 1000:.3f} um, found at {box[position] / 1000:.3f} um"
    assert expected in found, "\n".join(found)


@pytest.mark.parametrize("rail, index, position", [("VSS", 0, 1), ("VSS", 0, 3), ("VDD", 1, 1), ("VDD", 1, 3)])
@pytest.mark.parametrize("step", [-5, 5])
def test_judge_reports_a_rail_edge_moved_by_5_nm(tmp_path, rail, index, position, step):
    box = list(conforming("fill")[METAL1][index])
    stated = box[position]
    box[position] += step
    found = judge_probe(tmp_path, "fill", boxes=changed("fill", METAL1, index, tuple(box)))
    edge = "lower" if position == 1 else "upper"
    expected = (
        f"{rail} rail, Metal1 8/0: {edge} edge expected at {stated / 1000:.3f} um, "
        f"found at {box[position] / 1000:.3f} um"
    )
    assert expected in found, "\n".join(found)


@pytest.mark.parametrize("rail, index", [("VSS", 0), ("VDD", 1)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_judge_reports_a_rail_5_nm_short_of_a_side(tmp_path, rail, index, side):
    left, bottom, right, top = conforming("fill")[METAL1][index]
    box = (left + 5, bottom, right, top) if side == "left" else (left, bottom, right - 5, top)
    found = judge_probe(tmp_path, "fill", boxes=changed("fill", METAL1, index, box))
    expected = f"{rail} rail, Metal1 8/0: expected across the cell's width"
    assert any(line.startswith(expected) for line in found), found


@pytest.mark.parametrize(
    "box, expected",
    [
        ((700, 325, 900, 3030), "joins no rail and reaches below 0.330 um"),
        ((700, 330, 900, 3035), "joins no rail and reaches above 3.030 um"),
    ],
    ids=["below", "above"],
)
def test_judge_reports_free_metal1_5_nm_past_its_band(tmp_path, box, expected):
    found = judge_probe(tmp_path, "device", boxes=changed("device", METAL1, 3, box))
    assert any(expected in line for line in found), found


def test_judge_reports_metal1_past_a_rail(tmp_path):
    found = judge_probe(tmp_path, "fill", boxes=changed("fill", METAL1, None, (100, -155, 200, 0)))
    assert found == [
        "Metal1 8/0 reaches below the VSS rail's lower edge at -0.150 um, within (0.100, -0.155) to (0.200, -0.150)"
    ]


def test_judge_reports_a_missing_boundary(tmp_path):
    found = judge_probe(tmp_path, "fill", boxes=changed("fill", BOUNDARY, 0, None))
    assert found == ["boundary 189/4: expected a box (0.000, 0.000) to (0.480, 3.360), found nothing"]


def test_judge_reports_a_doubled_boundary(tmp_path):
    found = judge_probe(tmp_path, "fill", boxes=changed("fill", BOUNDARY, None, (0, 0, 480, 3360)))
    assert found == [
        "boundary 189/4: expected one box (0.000, 0.000) to (0.480, 3.360), found 2 shapes: "
        "a box (0.000, 0.000) to (0.480, 3.360); a box (0.000, 0.000) to (0.480, 3.360)"
    ]


def test_judge_reports_a_band_over_the_tap_p_band(tmp_path):
    found = judge_probe(tmp_path, "tap", boxes=changed("tap", PSD, None, (0, 1620, 960, 3360)))
    # The band merges with the upper strip
    assert found == [
        "pSD 14/0, box (0.000, 3.050) to (0.960, 3.360): lower edge expected at 3.050 um, found at 1.620 um"
    ]


def test_judge_reports_a_device_cell_without_band(tmp_path):
    found = judge_probe(tmp_path, "device", boxes=changed("device", PSD, 0, None))
    assert found == ["pSD 14/0: expected a box (0.000, 1.620) to (1.440, 3.360), found nothing"]


def test_judge_reports_active_in_a_fill_cell(tmp_path):
    boxes = conforming("fill")
    boxes[ACTIVE] = [(180, 300, 300, 950)]
    found = judge_probe(tmp_path, "fill", boxes=boxes)
    assert found == ["layer 1/0 is drawn within (0.180, 0.300) to (0.300, 0.950), but a fill cell has no device"]


def test_judge_reports_a_one_site_tap(tmp_path):
    boxes = {
        BOUNDARY: [(0, 0, 480, 3360)],
        METAL1: [(0, -150, 480, 150), (0, 3210, 480, 3510)],
        NWELL: [(-135, 1620, 615, 3370)],
        PSD: [(0, 270, 480, 630), (0, 3050, 480, 3360)],
    }
    found = judge_probe(tmp_path, "tap", boxes=boxes, lef_size=(0.48, 3.36))
    assert found == ["outline: a tap cell is 2 sites, 0.960 um, wide, but LEF SIZE gives 0.480 um"]


@pytest.mark.parametrize(
    "size, expected",
    [
        ((0.485, 3.36), "outline: LEF SIZE width 0.485 um is not a whole number of 0.480 um sites"),
        ((0.48, 3.365), "outline: LEF SIZE height is 3.365 um, expected 3.360 um"),
    ],
    ids=["width", "height"],
)
def test_judge_reports_an_outline_off_the_site(tmp_path, size, expected):
    assert expected in judge_probe(tmp_path, "fill", lef_size=size)


def test_judge_reports_another_cell_name(tmp_path):
    found = judge_probe(tmp_path, "fill", cell_name="other")
    assert found == ["the GDS top cell is other, the LEF macro probe"]


# Inputs that cannot be judged


def test_judge_fails_on_a_missing_case_file(tmp_path):
    with pytest.raises(TemplateError, match="absent.toml"):
        load_template(tmp_path / "absent.toml")


def edited_case(tmp_path, old, new):
    text = TEMPLATE_CASE.read_text()
    assert old in text, f"the case file no longer holds {old!r}"
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[nwell]", "[nwell", "not valid TOML"),
        ("[nwell]", "[well]", "lacks the table 'nwell'"),
        ("past_each_side = 0.135", 'past_each_side = "0.135"', "past_each_side is missing or not a number"),
        ("vss = [-0.15, 0.15]", "vss = [0.15, -0.15]", "rails.vss is not two numbers"),
        ('psd = "14/0"', 'psd = "14"', "layer '14' is not of the form N/D"),
        ('classes = ["CORE SPACER"]', 'classes = ["CORE"]', "CLASS CORE is given to kinds device and fill"),
        ("sites = 2", "sites = 2.0", "sites is not a whole number"),
        ("psd_bands = [[1.62, 3.36]]", "psd_bands = [[1.62]]", "a pSD band is not two numbers"),
    ],
    ids=["garbled", "no-table", "not-number", "reversed", "bad-layer", "class-twice", "sites", "short-band"],
)
def test_judge_fails_on_a_garbled_case_file(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        load_template(edited_case(tmp_path, old, new))


def test_judge_fails_on_a_missing_lef(tmp_path):
    gds_path, _ = write_probe(tmp_path, "fill")
    with pytest.raises(TemplateError, match="absent.lef"):
        judge(gds_path, tmp_path / "absent.lef", load_template(TEMPLATE_CASE))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("  CLASS CORE SPACER ;\n", "", "has no CLASS"),
        ("  SIZE 0.480 BY 3.360 ;\n", "", "has no SIZE"),
        ("SIZE 0.480 BY 3.360", "SIZE 0.480 3.360", "cannot read 'SIZE 0.480 3.360 ;'"),
        ("MACRO probe", "MACROS probe", "holds no MACRO"),
        ("CLASS CORE SPACER", "CLASS CORE ANTENNACELL", "no kind for CLASS CORE ANTENNACELL"),
    ],
    ids=["no-class", "no-size", "bad-size", "no-macro", "unknown-class"],
)
def test_judge_fails_on_a_garbled_lef(tmp_path, old, new, message):
    gds_path, lef_path = write_probe(tmp_path, "fill")
    text = lef_path.read_text()
    assert old in text
    lef_path.write_text(text.replace(old, new, 1))
    with pytest.raises(TemplateError, match=message):
        judge(gds_path, lef_path, load_template(TEMPLATE_CASE))


def test_judge_fails_on_a_gds_without_top_cell(tmp_path):
    _, lef_path = write_probe(tmp_path, "fill")
    gds_path = tmp_path / "empty.gds"
    db.Layout().write(str(gds_path))
    with pytest.raises(TemplateError, match="holds 0 top cells"):
        judge(gds_path, lef_path, load_template(TEMPLATE_CASE))


def test_judge_fails_on_a_gds_with_two_top_cells(tmp_path):
    _, lef_path = write_probe(tmp_path, "fill")
    layout = db.Layout()
    layout.create_cell("probe")
    layout.create_cell("other")
    gds_path = tmp_path / "two.gds"
    layout.write(str(gds_path))
    with pytest.raises(TemplateError, match="holds 2 top cells"):
        judge(gds_path, lef_path, load_template(TEMPLATE_CASE))


def test_judge_fails_on_a_garbled_or_missing_gds(tmp_path):
    _, lef_path = write_probe(tmp_path, "fill")
    gds_path = tmp_path / "garbled.gds"
    gds_path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(TemplateError, match="cannot read GDS file .*garbled.gds"):
        judge(gds_path, lef_path, load_template(TEMPLATE_CASE))
    with pytest.raises(TemplateError, match="absent.gds does not exist"):
        judge(tmp_path / "absent.gds", lef_path, load_template(TEMPLATE_CASE))
