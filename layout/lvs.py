"""LVS of a drawn cell with the kit's KLayout deck.

Usage: $PYTHON_EXE layout/lvs.py [--kit KIT] LAYOUT.gds CELL SCHEMATIC.spice FOLDER

Exit status 0 on a match, 1 on a mismatch and 2 when the check could not run.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

NBULAY, NWELL, DIODE, TEXT = (32, 0), (31, 0), (99, 31), (63, 0)
TIMEOUT = 1800
LISTED = 20


class CheckError(Exception):
    pass


def kit_prefixes(kit):
    globals_deck = kit / "libs.tech/klayout/tech/lvs/rule_decks/globals.lvs"
    table = re.search(r"PREFIX_MAP\s*=\s*\{(.*?)\}", globals_deck.read_text(), re.S)
    if table is None:
        raise CheckError(f"no PREFIX_MAP in {globals_deck}")
    return {model.lower(): letter for model, letter in re.findall(r"'(\w+)'\s*=>\s*'([A-Z])'", table.group(1))}


def spice_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise CheckError(f"missing netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += spice_lines(path.parent / words[1].strip("'\""), seen)
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def schematic(source, prefixes):
    """The schematic as the deck reads it, and the isolbox instances whose I terminal is left out."""
    lines = spice_lines(source)
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    isolboxes = []
    out = []
    circuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            circuit = words[1]
        if words and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop().lower()
            if model in prefixes:
                # the deck never joins nBuLay to the n-well and extracts the I terminal as a net of its own,
                # so the schematic gets one as well
                if model == "isolbox":
                    nodes[1] = f"{words[0]}_nbulay"
                    isolboxes.append(f"{circuit}/{words[0]}")
                params = [word for word in words[1:] if "=" in word]
                line = " ".join([prefixes[model] + words[0], *nodes, model, *params])
            elif model not in defined:
                raise CheckError(f"{words[0]} uses {model}, neither a subcircuit of {source} nor a device of the kit")
        out.append(line)
    return "\n".join(out) + "\n", isolboxes


def marked_copy(source, top, target):
    """Copy of the layout with the isolbox recognition that Magic cannot write: 99/31 over the n-ring
    of every nBuLay and the isolbox text on 63/0, both in the cell of the nBuLay."""
    layout = db.Layout()
    layout.read(str(source))
    if layout.cell(top) is None:
        raise CheckError(f"{source} has no cell {top}")

    # a flat extraction names a net after every label on it, and the deck's port check then fails on
    # names such as S,vdd, so only the top cell keeps its labels
    for cell in layout.each_cell():
        if cell.name == top:
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    nbulay, nwell = layout.layer(*NBULAY), layout.layer(*NWELL)
    diode, text = layout.layer(*DIODE), layout.layer(*TEXT)
    marks = []
    for cell in layout.each_cell():
        wells = db.Region(cell.shapes(nwell)).merged()
        for polygon in db.Region(cell.shapes(nbulay)).merged().each():
            marks.append((cell.cell_index(), polygon, wells.interacting(db.Region(polygon))))
    for index, polygon, ring in marks:
        if ring.is_empty():
            raise CheckError(f"nBuLay {polygon.bbox()} in {layout.cell(index).name} has no n-well ring")
        cell = layout.cell(index)
        cell.shapes(diode).insert(ring)
        pieces = ring.decompose_convex()
        spot = [shape.bbox().center() for shape in pieces.each()][0]
        cell.shapes(text).insert(db.Text("isolbox", db.Trans(spot)))
    layout.write(str(target))
    return len(marks)


def run_deck(kit, gds, cell, netlist, folder):
    deck = kit / "libs.tech/klayout/tech/lvs/run_lvs.py"
    if not deck.is_file():
        raise CheckError(f"missing {deck}")
    # flat: in deep mode the deck extracts every isolbox in the top cell, away from the cell that holds it
    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
               f"--run_dir={folder}", "--run_mode=flat"]
    log = folder / "run_lvs.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"the kit's deck took more than {TIMEOUT} s, see {log}")
    text = log.read_text()
    if "Netlists match" in text and "Comparison mode: PASS" in text:
        return True
    if "Netlists don't match" in text:
        return False
    raise CheckError(f"the kit's deck gave no comparison (exit {result.returncode}), see {log}")


def name(item):
    return item.expanded_name() if item is not None else "-"


def kind(device):
    values = " ".join(f"{definition.name}={device.parameter(definition.id()):.4g}"
                      for definition in device.device_class().parameter_definitions() if definition.is_primary)
    return f"{device.device_class().name.lower()} {values}"


def count(names):
    return f"{len(names)} ({' '.join(names[:4])})" if names else "0"


def describe(device):
    terminals = " ".join(f"{definition.name}={name(device.net_for_terminal(definition.id()))}"
                         for definition in device.device_class().terminal_definitions())
    return f"{kind(device)} {terminals}"


def report(lvsdb, cell):
    if not lvsdb.is_file():
        raise CheckError(f"missing report {lvsdb}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    layout, reference, xref = lvs.netlist(), lvs.reference, lvs.xref()
    if layout is None or reference is None or xref is None:
        raise CheckError(f"{lvsdb} has no layout netlist, schematic or cross reference")
    top = next((circuit for circuit in layout.each_circuit() if circuit.name.lower() == cell.lower()), None)
    schematic_top = next((circuit for circuit in reference.each_circuit() if circuit.name.lower() == cell.lower()), None)
    if top is None or schematic_top is None:
        raise CheckError(f"{lvsdb} has no circuit {cell} on both sides")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise CheckError(f"{lvsdb} compares no circuit")
    problems = []
    unmatched = {}
    for pair in pairs:
        for device in xref.each_device_pair(pair):
            if device.status() not in good:
                first, second = device.first(), device.second()
                for side, item in ((0, first), (1, second)):
                    if item is not None:
                        unmatched.setdefault(kind(item), [[], []])[side].append(name(item))
                if first and second:
                    problems.append(f"device {name(first)} / {name(second)}: {describe(first)} / {describe(second)}")
                else:
                    side = "layout" if first else "schematic"
                    problems.append(f"{side} device {name(first or second)} has no partner: {describe(first or second)}")
        for net in xref.each_net_pair(pair):
            if net.status() not in good:
                problems.append(f"net {name(net.first())} / {name(net.second())}")
        for pin in xref.each_pin_pair(pair):
            if pin.status() not in good:
                problems.append(f"pin {name(pin.first())} / {name(pin.second())}")

    # the comparison's own errors, the deck's port check among them, are kept only in the report's text
    quoted = re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", lvsdb.read_text())
    errors = [re.sub(r"\\(.)", r"\1", message) for message in quoted]

    # devices of a kind and size that differ in number point at the cause, the rest follow from them
    causes = [f"{device}: {count(layout_side)} in the layout, {count(schematic_side)} in the schematic"
              for device, (layout_side, schematic_side) in sorted(unmatched.items())
              if len(layout_side) != len(schematic_side)]
    matched = all(pair.status() in good for pair in pairs) and not problems and not errors
    counts = [(sum(1 for _ in circuit.each_device()), sum(1 for _ in circuit.each_net())) for circuit in (top, schematic_top)]
    return matched, counts, causes + errors + problems


def check(kit, gds, cell, source, folder):
    for path in (gds, source):
        if not path.is_file():
            raise CheckError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in (f"{cell}.*", f"{cell}_extracted.cir", "*.log"):
        for old in folder.glob(pattern):
            old.unlink()

    text, isolboxes = schematic(source, kit_prefixes(kit))
    netlist = folder / f"{cell}.cdl"
    netlist.write_text(text)
    marked = marked_copy(gds, cell, folder / f"{cell}.gds")

    deck_match = run_deck(kit, folder / f"{cell}.gds", cell, netlist, folder)
    matched, counts, problems = report(folder / f"{cell}.lvsdb", cell)
    if deck_match != matched:
        raise CheckError(f"the deck's log and {folder / cell}.lvsdb disagree")
    return matched, counts, problems, marked, isolboxes


def main(argv):
    parser = argparse.ArgumentParser(usage=__doc__.strip().splitlines()[2].removeprefix("Usage: "))
    parser.add_argument("--kit", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv[1:])
    try:
        matched, counts, problems, marked, isolboxes = check(
            args.kit, args.gds, args.cell, args.schematic, args.folder)
    except Exception as error:
        print(f"lvs {args.cell}: ERROR {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    (layout_devices, layout_nets), (schematic_devices, schematic_nets) = counts
    print(f"lvs {args.cell}: {'match' if matched else 'MISMATCH'}, layout {layout_devices} devices {layout_nets} nets, "
          f"schematic {schematic_devices} devices {schematic_nets} nets, isolbox marks on {marked} nBuLay, "
          f"I terminal not compared for {' '.join(isolboxes) or 'none'}, report {args.folder / args.cell}.lvsdb")
    for problem in problems[:LISTED]:
        print(f"  {problem}")
    if len(problems) > LISTED:
        print(f"  and {len(problems) - LISTED} more")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
