"""Rows of drawn cells with staggered and with aligned taps, for the kit's DRC.

Rows alternate N and FS, so that each pair of rows
shares a rail and its well, as a placer puts them. Each row holds two taps. In the staggered
arrangement the left tap of row r sits one tap width further right than that of row r - 1, and
the right tap one tap width further left, so that both hands of the corner on the shared rails
are drawn. The aligned arrangement keeps both taps in columns.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

CELLS = ("tap", "inv_x1", "nand2_x1", "fill1")
BOUNDARY = db.LayerInfo(189, 4)
PATTERN = ("inv_x1", "nand2_x1")


def fail(message):
    sys.exit(f"tap_stagger: {message}")


def read_cells(folders):
    cells = {}
    for name in CELLS:
        path = folders[name] / f"{name}.gds"
        if not path.is_file():
            fail(f"no GDS for {name}: {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path} holds no cell named {name}")
        boundary = db.Region(cell.begin_shapes_rec(layout.find_layer(BOUNDARY))) \
            if layout.find_layer(BOUNDARY) is not None else db.Region()
        if boundary.count() != 1 or not boundary.is_box() or boundary.bbox().left != 0 \
                or boundary.bbox().bottom != 0:
            fail(f"{path}: {name} needs one boundary box on 189/4 with its corner at the origin")
        cells[name] = (layout, cell, boundary.bbox())
    heights = {box.height() for _, _, box in cells.values()}
    if len(heights) != 1:
        fail(f"cells of unequal height: {sorted(heights)} dbu")
    return cells


def fill_gap(start, end, widths):
    """Cell names that fill [start, end) from the left, logic first, then fill1."""
    names, x, turn = [], start, 0
    while True:
        name = PATTERN[turn % len(PATTERN)]
        if x + widths[name] > end:
            break
        names.append(name)
        x += widths[name]
        turn += 1
    while x + widths["fill1"] <= end:
        names.append("fill1")
        x += widths["fill1"]
    if x != end:
        fail(f"gap from {start} to {end} dbu is not whole sites")
    return names


def tap_columns(rows, sites, site, tap, staggered):
    left_first, right_first = 4 * site, (sites - 6) * site - tap
    columns = []
    for row in range(rows):
        shift = row * tap if staggered else 0
        columns.append((left_first + shift, right_first - shift))
    if columns[-1][0] + tap > columns[-1][1]:
        fail(f"{rows} rows of {sites} sites leave no room for staggered taps")
    return columns


def arrange(cells, rows, sites, staggered, name):
    layout = db.Layout()
    layout.dbu = cells["tap"][0].dbu
    top = layout.create_cell(name)
    placed = {}
    for cell_name, (_, cell, _) in cells.items():
        target = layout.create_cell(cell_name)
        target.copy_tree(cell)
        placed[cell_name] = target.cell_index()
    widths = {cell_name: box.width() for cell_name, (_, _, box) in cells.items()}
    height = cells["tap"][2].height()
    site, tap = widths["fill1"], widths["tap"]
    width = sites * site

    for row, taps in enumerate(tap_columns(rows, sites, site, tap, staggered)):
        # Odd rows are mirrored about x and moved up by two row heights, as DEF's FS places them
        flipped = row % 2 == 1
        base = (row + 1) * height if flipped else row * height
        order, x = [], 0
        for tap_x in taps:
            order += fill_gap(x, tap_x, widths) + ["tap"]
            x = tap_x + tap
        order += fill_gap(x, width, widths)
        x = 0
        for cell_name in order:
            transform = db.Trans(db.Trans.M0 if flipped else db.Trans.R0, x, base)
            top.insert(db.CellInstArray(placed[cell_name], transform))
            x += widths[cell_name]
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", type=Path, required=True, help="folder with tap.gds, inv_x1.gds, ...")
    parser.add_argument("--tap", type=Path, help="folder to take tap.gds from instead")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--rows", type=int, default=4)
    parser.add_argument("--sites", type=int, default=32)
    args = parser.parse_args()
    if args.rows < 3:
        fail("at least three rows are needed so that both rails are shared")

    folders = {name: args.cells for name in CELLS}
    if args.tap is not None:
        folders["tap"] = args.tap
    cells = read_cells(folders)
    args.out.mkdir(parents=True, exist_ok=True)
    for arrangement, staggered in (("staggered", True), ("aligned", False)):
        layout = arrange(cells, args.rows, args.sites, staggered, f"tap_{arrangement}")
        path = args.out / f"{arrangement}.gds"
        layout.write(str(path))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
