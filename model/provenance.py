"""Run stamps and cell views"""

import os
import re

# signoff heads each cell of a run's netlist with its name, and with the source of an extraction
HEADING = re.compile(r"^\* ([A-Za-z_][A-Za-z0-9_]*)(?:, (.+))?$")
SOURCES = {None: "netlist", "extracted by Magic": "extraction"}
KIT_PREFIX = "sky130_fd_"


class ProvenanceError(Exception):
    pass


def read_stamp(path):
    """Commit and date of a run, from the two lines that make wrote before it."""
    if not os.path.isfile(path):
        raise ProvenanceError(f"{path}: no such stamp")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) != 2 or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", lines[1]):
        raise ProvenanceError(f"{path}: expected a commit line and a date line")
    return lines[0], lines[1]


def cell_views(path):
    """View of each cell in a netlist that signoff wrote for one run."""
    if not os.path.isfile(path):
        raise ProvenanceError(f"{path}: no such netlist")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]

    # read each heading that stands right above a subcircuit
    views = {}
    subcircuits = set()
    for line, following in zip(lines, lines[1:] + [""]):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            subcircuits.add(words[1])
        if not following.lower().startswith(".subckt"):
            continue
        found = HEADING.match(line)
        if not found:
            continue
        if found.group(2) not in SOURCES:
            raise ProvenanceError(f"{path}: unknown source of {found.group(1)}: {found.group(2)}")
        views[found.group(1)] = SOURCES[found.group(2)]

    if not views:
        raise ProvenanceError(f"{path}: no cell headings")
    for cell in views:
        if cell not in subcircuits:
            raise ProvenanceError(f"{path}: the heading of {cell} stands over no such subcircuit")
    return views


def merge_views(paths, drawn=()):
    """Views of every cell over many runs; a cell with two views, or a drawn cell not extracted, fails."""
    merged = {}
    for path in paths:
        for cell, view in cell_views(path).items():
            if merged.setdefault(cell, view) != view:
                raise ProvenanceError(f"{cell} ran from its {merged[cell]} and, in {path}, from its {view}")
    if not merged:
        raise ProvenanceError("no run netlists")
    for cell in drawn:
        if cell not in merged:
            raise ProvenanceError(f"drawn cell {cell} is in no run")
        if merged[cell] != "extraction":
            raise ProvenanceError(f"drawn cell {cell} ran from its {merged[cell]}, not its extraction")
    return merged


def quoted_list(names):
    names = [f"``{name}``" for name in names]
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def views_text(views, order=()):
    """A sentence part naming the source of every cell, such as one page states."""
    ranked = sorted(views, key=lambda cell: (list(order).index(cell) if cell in order else len(order), cell))
    extracted = [cell for cell in ranked if views[cell] == "extraction"]
    schematic = [cell for cell in ranked if views[cell] == "netlist" and not cell.startswith(KIT_PREFIX)]
    kit = [cell for cell in ranked if views[cell] == "netlist" and cell.startswith(KIT_PREFIX)]
    parts = []
    if extracted:
        parts.append(f"{quoted_list(extracted)} from Magic's capacitance-only extraction of "
                     f"{'their layouts' if len(extracted) > 1 else 'its layout'}")
    if schematic:
        parts.append(f"{quoted_list(schematic)} from {'their schematics' if len(schematic) > 1 else 'its schematic'}")
    if kit:
        parts.append(f"the kit's {quoted_list(kit)} from {'their netlists' if len(kit) > 1 else 'its netlist'}")
    if len(parts) > 1:
        return ", ".join(parts[:-1]) + " and " + parts[-1]
    return parts[0]
