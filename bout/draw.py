"""Grid snapping, via stacks, pins and labels, in klayout.db."""

import math

import klayout.db as db

from bout import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# via size, spacing inside an array, enclosure by either metal (um)
VIA_RULES = {
    "Via1": (0.19, 0.29, 0.05),
    "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.1),
    "TopVia2": (0.9, 1.06, 0.5),
}


class DrawError(ValueError):
    pass


def dbu(value_um):
    """um to database units; a value off the 5 nm grid is an error."""
    if not kit.on_grid(value_um):
        raise DrawError(f"{value_um} um is off the {kit.GRID_UM} um grid")
    return int(round(value_um / kit.DBU_UM))


def um(value_dbu):
    return round(value_dbu * kit.DBU_UM, 6)


def box(left, bottom, right, top):
    return db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))


def box_um(shape_box):
    return (um(shape_box.left), um(shape_box.bottom), um(shape_box.right), um(shape_box.top))


def layer_index(layout, name, purpose="drawing"):
    number, datatype = kit.layer(f"{name}.{purpose}")
    return layout.layer(number, datatype)


def rect(layout, cell, name, shape_box, purpose="drawing"):
    cell.shapes(layer_index(layout, name, purpose)).insert(shape_box)
    return shape_box


def via_array(layout, cell, via, shape_box, enclosure=None):
    """Fill a box (dbu) with as many vias as fit, centred, at the array spacing.

    enclosure is (x, y) in um; the default suits both metals on every side.
    """
    size, space, default = (dbu(value) for value in VIA_RULES[via])
    enclose_x, enclose_y = (dbu(value) for value in enclosure) if enclosure else (default, default)
    width = shape_box.width() - 2 * enclose_x
    height = shape_box.height() - 2 * enclose_y
    columns = (width + space) // (size + space)
    rows = (height + space) // (size + space)
    if columns < 1 or rows < 1:
        raise DrawError(f"{via} does not fit in {shape_box}")
    grid = dbu(kit.GRID_UM)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = shape_box.left + (shape_box.width() - span_x) // 2 // grid * grid
    bottom = shape_box.bottom + (shape_box.height() - span_y) // 2 // grid * grid
    index = layer_index(layout, via)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            cell.shapes(index).insert(db.Box(x, y, x + size, y + size))
    return columns * rows


# TopMetal1 must enclose TopVia1 by 0.42 um, more than Metal5 needs
STACK_ENCLOSURE = {"TopVia1": 0.42}


def via_stack(layout, cell, shape_box, lower, upper):
    """Metal on every level from lower to upper over a box, with via arrays between."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise DrawError(f"via stack from {lower} to {upper}")
    for level in range(first, last + 1):
        rect(layout, cell, METALS[level], shape_box)
    count = 0
    for level in range(first, last):
        enclosure = STACK_ENCLOSURE.get(VIAS[level], VIA_RULES[VIAS[level]][2])
        count += via_array(layout, cell, VIAS[level], shape_box, enclosure=(enclosure, enclosure))
    return count


def pin(layout, cell, metal, shape_box, net):
    """Metal, its pin purpose and one label, so that both LVS readers see the port."""
    rect(layout, cell, metal, shape_box)
    rect(layout, cell, metal, shape_box, "pin")
    text = db.Text(net, db.Trans(shape_box.center().x, shape_box.center().y))
    cell.shapes(layer_index(layout, metal, "pin")).insert(text)
    return {"name": net, "net": net, "layer": metal, "box": box_um(shape_box)}


def ceil_grid(value_um):
    return round(math.ceil(round(value_um / kit.GRID_UM, 6)) * kit.GRID_UM, 6)
