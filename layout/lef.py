import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ROUTING METALS (LEF name of the kit's sg13g2_tech.lef, GDS layer), bottom up
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING, TEXT = 0, 25    # purposes of a metal's shapes and labels
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
OUTPUTS = {"voutp", "voutm"}


class AbstractError(Exception):
    pass


def read_ports(path, name):
    """Ports of .subckt name in a SPICE file, in order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise AbstractError(f"{path}: no .subckt {name}")


def read_labels(cell):
    """(text, metal, point) of every label on a metal in the cell itself. Labels of the cells below are not ports."""
    layout, found = cell.layout(), []
    for metal, number in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, metal, db.Point(text.x, text.y)))
    return found


def abstract(cell, ports):
    """Pins by port, each a list of (metal, region), and the obstructions by metal, all in database units."""
    layout = cell.layout()
    metal = {}
    for name, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        metal[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    labels = read_labels(cell)
    strays = sorted({text for text, _, _ in labels} - set(ports))
    if strays:
        raise AbstractError(f"{cell.name} labels {', '.join(strays)}, and its schematic has no such port")
    missing = [port for port in ports if port not in {text for text, _, _ in labels}]
    if missing:
        raise AbstractError(f"port {', '.join(missing)} of {cell.name} has no label on a metal in the top cell")

    # PINS
    pins = {port: [] for port in ports}
    taken = {name: db.Region() for name in METALS}
    for text, name, point in labels:
        pieces = db.Region([polygon for polygon in metal[name].each() if polygon.inside(point)])
        if pieces.is_empty():
            where = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
            raise AbstractError(f"the label {text} at {where} lies on no {name}")
        pins[text].append((name, pieces))
        taken[name] += pieces

    # OBSTRUCTIONS
    obstructions = {name: metal[name] - taken[name] for name in METALS}
    return pins, {name: region for name, region in obstructions.items() if not region.is_empty()}


def shapes(region, dbu, indent):
    """RECT and POLYGON lines of a region, in um."""
    lines = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                numbers = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(f'{value * dbu:.3f}' for value in numbers)} ;")
            else:
                points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in piece.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write_lef(cell, ports):
    """The LEF text of cell as a block."""
    pins, obstructions = abstract(cell, ports)
    dbu, box = cell.layout().dbu, cell.bbox()
    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
             "  SYMMETRY X Y ;"]

    for port in ports:
        use = SUPPLIES.get(port, "SIGNAL")
        direction = "INOUT" if port in SUPPLIES else "OUTPUT" if port in OUTPUTS else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for name, region in pins[port]:
            lines += ["    PORT", f"      LAYER {name} ;", *shapes(region, dbu, "        "), "    END"]
        lines.append(f"  END {port}")

    lines.append("  OBS")
    for name, region in obstructions.items():
        lines += [f"    LAYER {name} ;", *shapes(region, dbu, "      ")]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="arudriver")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--spice", type=Path, help="default spice/CELL.spice")
    parser.add_argument("--out", type=Path, help="default build/lef/CELL.lef")
    options = parser.parse_args(arguments)
    options.gds = options.gds or ROOT / f"build/gds/{options.cell}.gds"
    options.spice = options.spice or ROOT / f"spice/{options.cell}.spice"
    options.out = options.out or ROOT / f"build/lef/{options.cell}.lef"

    # A LEF left from an earlier build would pass for this one, so it goes before anything is read.
    options.out.unlink(missing_ok=True)
    try:
        ports = read_ports(options.spice, options.cell)
        layout = db.Layout()
        layout.read(str(options.gds))
        cell = layout.cell(options.cell)
        if cell is None:
            raise AbstractError(f"{options.gds} has no cell {options.cell}")
        text = write_lef(cell, ports)
    except (AbstractError, OSError, RuntimeError) as error:
        sys.exit(f"lef: {error}")

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)


if __name__ == "__main__":
    main()
