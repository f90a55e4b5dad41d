import klayout.db as db

from .layout.draw import METALS
from .netlist import HBT_STACK_PORTS

DIRECTIONS = {"OUT": "OUTPUT", "IN": "INPUT"}
USES = {"VSS": "GROUND", "VCC": "POWER"}


class LefError(RuntimeError):
    pass


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            yield piece.bbox()


def rect_line(shape):
    return (f"      RECT {microns(shape.left)} {microns(shape.bottom)} "
            f"{microns(shape.right)} {microns(shape.top)} ;")


def write_lef(canvas, cell_name, path):
    cell = canvas.top
    extent = cell.bbox()
    if extent.left != 0 or extent.bottom != 0:
        raise LefError(f"{cell_name} is not drawn from the origin")

    metal = {}
    for name in METALS:
        index = canvas.layers[name]
        metal[name] = db.Region(cell.begin_shapes_rec(index)).merged()

    pins = {}
    for name in METALS:
        index = canvas.texts[name]
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text_string not in HBT_STACK_PORTS:
                continue
            point = shape.text_trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            hit = metal[name].interacting(probe)
            if hit.is_empty():
                raise LefError(f"label {shape.text_string} on {name} lies on no metal")
            pins.setdefault(shape.text_string, []).append((name, hit))
    missing = [port for port in HBT_STACK_PORTS if port not in pins]
    if missing:
        raise LefError(f"{cell_name} has no label for {', '.join(missing)}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {microns(extent.width())} BY {microns(extent.height())} ;",
             "  SYMMETRY X Y ;"]
    taken = {name: db.Region() for name in METALS}
    for port in HBT_STACK_PORTS:
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS.get(port, 'INOUT')} ;",
                  f"    USE {USES.get(port, 'SIGNAL')} ;", "    PORT"]
        for layer, region in pins[port]:
            lines.append(f"      LAYER {layer} ;")
            lines += [rect_line(shape) for shape in rectangles(region)]
            taken[layer] += region
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name in METALS:
        rest = metal[name] - taken[name]
        if rest.is_empty():
            continue
        lines.append(f"      LAYER {name} ;")
        lines += [rect_line(shape) for shape in rectangles(rest)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
