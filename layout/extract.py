"""Capacitance extraction of a drawn cell with its isolboxes, which Magic cannot extract.

Usage: $PYTHON_EXE layout/extract.py LAYOUT.gds CELL SCHEMATIC.spice OUTPUT.spice

Magic extracts the flattened cell (devices and wiring capacitance, no resistance). Each drawn isolbox is then added
as an instance of the kit's isolbox subcircuit, with its three nodes taken from a tap inside the isolated p-well,
the n-ring and a substrate tap, and l and w at the outer edge of its n-ring, as the kit defines the device.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, CONT, METAL1, NBULAY, NWELL, GATPOLY = (1, 0), (14, 0), (6, 0), (8, 0), (32, 0), (31, 0), (5, 0)
METAL1_TEXT = (8, 25)
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
TIMEOUT = 600


class ExtractError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def flat_copy(source, name, ports):
    """The cell flattened with the top cell's labels, and each inner label of a child as INSTANCE_LABEL."""
    options = db.LoadLayoutOptions()
    options.properties_enabled = True
    layout = db.Layout()
    layout.read(str(source), options)
    cell = layout.cell(name)
    if cell is None:
        raise ExtractError(f"no cell {name} in {source}")
    kept = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            kept.append((info.layer, info.datatype, shape.text))

    # an instance's name is GDS property 61, as Magic writes it
    for instance in cell.each_inst():
        child, instance_name = instance.cell, instance.property(61)
        if not instance_name:
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in child.shapes(index).each(db.Shapes.STexts):
                label = shape.text.string
                if label.lower() in ports.get(child.name.lower(), ()):
                    continue
                text = shape.text.transformed(instance.cplx_trans)
                text.string = f"{instance_name}_{label}"
                kept.append((info.layer, info.datatype, text))

    cell.flatten(True)
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
        for shape in texts:
            cell.shapes(index).erase(shape)
    for layer, datatype, text in kept:
        cell.shapes(layout.layer(layer, datatype)).insert(text)
    return layout, cell


def contact_point(layout, cell, taps):
    """The centre of one contact on the given tap diffusion, which Metal1 covers."""
    contacts = region(layout, cell, CONT) & taps & region(layout, cell, METAL1)
    if contacts.is_empty():
        return None
    box = next(contacts.each()).bbox()
    return box.center()


def isolboxes(layout, cell):
    """(l, w, well point, ring point) for each drawn isolbox, in um and database points."""
    activ = region(layout, cell, ACTIV) - region(layout, cell, GATPOLY)
    psd, nwell = region(layout, cell, PSD), region(layout, cell, NWELL)
    found = []
    for polygon in region(layout, cell, NBULAY).each():
        buried = db.Region(polygon)
        box = nwell.interacting(buried).bbox()
        inner = buried.bbox()
        if box.empty() or not box.contains(inner.p1) or not box.contains(inner.p2) or box == inner:
            raise ExtractError(f"the nBuLay at {inner} has no n-ring around it")
        well_taps = (activ & psd & buried) - nwell
        ring_taps = (activ & nwell).interacting(buried) - psd
        well, ring = contact_point(layout, cell, well_taps), contact_point(layout, cell, ring_taps)
        if well is None or ring is None:
            raise ExtractError(f"the isolbox at {box} has no contacted p-well tap or n-ring")
        found.append((box.width() * layout.dbu, box.height() * layout.dbu, well, ring))
    return found


def substrate_point(layout, cell):
    activ = region(layout, cell, ACTIV) - region(layout, cell, GATPOLY)
    outside = region(layout, cell, NWELL) + region(layout, cell, NBULAY)
    point = contact_point(layout, cell, (activ & region(layout, cell, PSD)) - outside)
    if point is None:
        raise ExtractError("no contacted substrate tap outside the wells")
    return point


def magic(folder, gds, name):
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        f"gds read {Path(gds).name}", f"load {name}", "select top cell",
        "extract no resistance", "extract all", "ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh infinite",
        "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice format ngspice",
        f"ext2spice -o {name}.magic.spice", "quit -noprompt", ""]))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic timed out after {TIMEOUT} s")
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    ext, spice = folder / f"{name}.ext", folder / f"{name}.magic.spice"
    if not ext.is_file() or not spice.is_file():
        raise ExtractError(f"Magic extracted nothing, see {folder / 'extract.log'}")
    return ext.read_text(errors="replace"), spice.read_text(errors="replace")


def aliases(ext):
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        parent.setdefault(first, first)
        parent.setdefault(second, second)
        parent[find(second)] = find(first)
    nodes = re.findall(r'^(?:node|substrate) "([^"]+)"', ext, re.M)
    for node in nodes:
        parent.setdefault(node, node)
    canonical = {find(node): node for node in nodes}
    return lambda label: canonical.get(find(label))


def subcircuit_ports(path, seen=None):
    """The ports of every .subckt in a netlist and the files it includes, by lower-case name."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include":
            found.update(subcircuit_ports(path.parent / words[1].strip("'\""), seen))
        elif len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return found


def netlist(spice, name, ports, extra):
    text = re.sub(r"\n\+", " ", spice)
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            found = [word for word in words[2:] if "=" not in word]
            missing = [port for port in ports if port not in found]
            if missing:
                raise ExtractError(f"Magic's netlist has no port {' '.join(missing)}")
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and not words[0].startswith("*"):
            body.append(line)
    if not inside:
        raise ExtractError(f"no .subckt {name} in Magic's netlist")
    return "\n".join([f"* {name}, Magic's capacitance extraction with the drawn isolboxes added by layout/extract.py",
                      f".subckt {name} {' '.join(ports)}", *body, *extra, f".ends {name}", ""])


def extract(gds, name, schematic, output):
    known = subcircuit_ports(schematic)
    if name.lower() not in known:
        raise ExtractError(f"no .subckt {name} in {schematic}")
    ports = known[name.lower()]
    folder = Path(output).with_suffix(".work")
    folder.mkdir(parents=True, exist_ok=True)
    layout, cell = flat_copy(gds, name, {key: {port.lower() for port in value} for key, value in known.items()})
    boxes = isolboxes(layout, cell)
    text_layer = layout.layer(*METAL1_TEXT)
    for number, (_, _, well, ring) in enumerate(boxes):
        for tag, point in (("isowell", well), ("isoring", ring)):
            cell.shapes(text_layer).insert(db.Text(f"{tag}{number}x", db.Trans(point)))
    if boxes:
        cell.shapes(text_layer).insert(db.Text("isosubstratex", db.Trans(substrate_point(layout, cell))))
    flat = folder / f"{name}.gds"
    layout.write(str(flat))
    ext, spice = magic(folder, flat, name)
    node = aliases(ext)
    extra = []
    for number, (length, width, _, _) in enumerate(boxes):
        nets = [node(f"isowell{number}x"), node(f"isoring{number}x"), node("isosubstratex")]
        if None in nets:
            raise ExtractError(f"isolbox {number}: a tap is not on any node that Magic extracted")
        extra.append(f"XISO{number} {' '.join(nets)} isolbox l={length:.4g}u w={width:.4g}u")
    Path(output).write_text(netlist(spice, name, ports, extra))
    return len(boxes)


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        count = extract(*argv[1:])
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(f"extract: {argv[4]} with {count} isolbox{'es' * (count != 1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
