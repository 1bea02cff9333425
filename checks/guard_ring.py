# Guard-ring check of a generated layout, run as
#   klayout -b -r checks/guard_ring.py -rd gds=PATH.gds -rd blocks=PATH.blocks
#
# Every block listed in the blocks file must sit inside a substrate ring of its own. A ring is
# where Activ, pSD and Metal1 overlap, and each block takes the innermost ring that closes around
# its box. The block passes when no ring crosses its box, its ring's contacts form one unbroken
# chain along the ring, no other block takes the same ring, and the ring's Metal1 carries a vss
# label.

import math
import os
import sys

import pya

STACK = (("Activ", (1, 0)), ("pSD", (14, 0)), ("Metal1", (8, 0)))
CONT = (6, 0)
METAL1_LABELS = ((8, 2), (8, 25))
GROUND = "vss"

# Each contact is grown by 225 nm, so gaps up to 450 nm close. The ptap1 PCell draws its contacts
# at a pitch of 340 nm, which leaves 180 nm within a row and at most 380 nm across the joint of
# two abutting strips, while one missing contact leaves 520 nm. In the kit's 0.78 um strips the
# second row bridges a single missing contact, so there it takes a missing pair to break the chain.
GROW_UM = 0.225

GDS_HEADER = b"\x00\x06\x00\x02"


class Refusal(Exception):
    pass


class Block:
    def __init__(self, name, values, text):
        self.name = name
        self.values = values
        self.text = text
        self.loop = None
        self.reasons = []

    def box(self, dbu):
        x0, y0, x1, y1 = (round(value / dbu) for value in self.values)
        return pya.Box(x0, y0, x1, y1)

    def where(self):
        return "(" + ", ".join(self.text) + ")"


class Loop:
    def __init__(self, key, polygon, hole):
        self.key = key
        self.polygon = polygon
        self.hole = hole


# Inputs

def argument(name):
    value = globals().get(name)
    if not isinstance(value, str) or not value:
        raise Refusal(f"no -rd {name}=PATH given")
    return value


def read_blocks(path):
    if not os.path.isfile(path):
        raise Refusal(f"blocks file {path} is missing")
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Refusal(f"cannot read blocks file {path}: {error}")

    blocks = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path} line {number}"
        fields = text.split()
        if len(fields) != 5:
            raise Refusal(f"{where} is not NAME X0 Y0 X1 Y1: {text}")
        name = fields[0]
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise Refusal(f"{where} has a coordinate that is not a number: {text}")
        if not all(math.isfinite(value) for value in values):
            raise Refusal(f"{where} has a coordinate that is not finite: {text}")
        x0, y0, x1, y1 = values
        if x1 <= x0 or y1 <= y0:
            raise Refusal(f"{where} gives {name} an empty box: {text}")
        if any(block.name == name for block in blocks):
            raise Refusal(f"{where} lists {name} a second time")
        blocks.append(Block(name, values, fields[1:]))
    if not blocks:
        raise Refusal(f"blocks file {path} lists no block")
    return blocks


def read_layout(path):
    if not os.path.isfile(path):
        raise Refusal(f"GDS {path} is missing")

    # KLayout reads any format it recognises, so a text file could pass as one of them.
    with open(path, "rb") as file:
        if file.read(4) != GDS_HEADER:
            raise Refusal(f"{path} is not a GDS stream")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refusal(f"cannot read GDS {path}: {error}")

    tops = layout.top_cells()
    if not tops:
        raise Refusal(f"GDS {path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise Refusal(f"GDS {path} has {len(tops)} top cells ({names}), not one")
    top = tops[0]
    if top.bbox().empty():
        raise Refusal(f"top cell {top.name} of {path} has no shapes")
    return layout, top


# Geometry

def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def labels(layout, top, name):
    points = []
    for layer in METAL1_LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for text in pya.Texts(top.begin_shapes_rec(index)).each():
            if text.string == name:
                points.append(pya.Point(text.x, text.y))
    return points


def merged(shapes):
    # Merge with minimum coherence, so that pieces meeting only at a corner point stay apart. The
    # default merge joins them, and a ring whose sides touch at a corner would count as closed.
    return shapes.merged(True, 0)


def loops(shapes):
    found = []
    for number, polygon in enumerate(merged(shapes).each()):
        for index in range(polygon.holes()):
            hole = pya.Polygon(list(polygon.each_point_hole(index)))
            found.append(Loop((number, index), polygon, hole))
    return found


def inside(box, polygon):
    return (pya.Region(box) - pya.Region(polygon)).is_empty()


def listed(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


# Checks

def crossing(box, rings, dbu):
    area = pya.Region(box)
    overlap = pya.Region()
    for ring in rings:
        shape = pya.Region(ring.polygon)
        if not (shape - area).is_empty():
            overlap += shape & area
    if overlap.is_empty():
        return None
    corners = overlap.bbox().to_dtype(dbu)
    values = (corners.left, corners.bottom, corners.right, corners.top)
    text = (f"{value:.3f}".rstrip("0").rstrip(".") for value in values)
    return "the box crosses a ring at (" + ", ".join(text) + ")"


def unclosed(box, layers):
    open_layers = [
        name
        for name, shapes in layers
        if not any(inside(box, ring.hole) for ring in loops(shapes))
    ]
    if len(open_layers) == 1:
        return f"{open_layers[0]} is open"
    if open_layers:
        return f"{listed(open_layers)} are open"
    return "Activ, pSD and Metal1 each close but not over one another"


def chain_closed(box, loop, contacts, grow):
    ring = pya.Region(loop.polygon)
    on_ring = contacts & ring
    if on_ring.is_empty():
        return False, "its ring has no contacts"
    chain = on_ring.sized(grow) & ring
    if any(inside(box, link.hole) for link in loops(chain)):
        return True, ""
    return False, "its contacts break along the ring"


def tied(loop, metal, ties):
    ring = pya.Region(loop.polygon)
    for polygon in metal:
        if (pya.Region(polygon) & ring).is_empty():
            continue
        if any(polygon.inside(point) for point in ties):
            return True
    return False


def check(layout, top, blocks):
    dbu = layout.dbu
    layers = [(name, region(layout, top, layer)) for name, layer in STACK]
    activ, psd, metal = (shapes for _, shapes in layers)
    contacts = region(layout, top, CONT)
    rings = loops(activ & psd & metal)
    metal_polygons = list(merged(metal).each())
    ties = labels(layout, top, GROUND)
    grow = round(GROW_UM / dbu)

    # Innermost ring of each block
    for block in blocks:
        box = block.box(dbu)
        crossed = crossing(box, rings, dbu)
        if crossed:
            block.reasons.append(crossed)
        around = [ring for ring in rings if inside(box, ring.hole)]
        if not around:
            if not crossed:
                block.reasons.append(unclosed(box, layers))
            continue
        block.loop = min(around, key=lambda ring: ring.hole.area())

    # Sharing, contacts and tie
    for block in blocks:
        if block.loop is None:
            continue
        box = block.box(dbu)
        others = [
            other.name
            for other in blocks
            if other is not block and other.loop is not None and other.loop.key == block.loop.key
        ]
        if others:
            block.reasons.append(f"its ring is shared with {listed(others)}")
        closed, reason = chain_closed(box, block.loop, contacts, grow)
        if not closed:
            block.reasons.append(reason)
        if not tied(block.loop, metal_polygons, ties):
            block.reasons.append(f"its ring is not tied to {GROUND}")

    # Report
    for block in blocks:
        if block.reasons:
            print(
                f"guard ring: {block.name} is not guarded around {block.where()}, "
                + " and ".join(block.reasons)
            )
        else:
            print(f"guard ring: {block.name} closed around {block.where()}, tied to {GROUND}")
    return all(not block.reasons for block in blocks)


def main():
    try:
        gds_path = argument("gds")
        blocks_path = argument("blocks")
        blocks = read_blocks(blocks_path)
        layout, top = read_layout(gds_path)
        passed = check(layout, top, blocks)
    except Refusal as error:
        print(f"guard ring: cannot run, {error}")
        passed = False
    except Exception as error:
        print(f"guard ring: cannot run, {type(error).__name__}: {error}")
        passed = False

    print("guard ring: PASS" if passed else "guard ring: FAIL")
    sys.stdout.flush()

    # KLayout in batch mode exits with 0 when sys.exit is given a message, so only a number is
    # passed here.
    sys.exit(0 if passed else 1)


main()
