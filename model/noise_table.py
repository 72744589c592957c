#!/usr/bin/env python3
"""Noise split page"""

import argparse
import os
import re
import sys
import tomllib

import blocks
from channel import ModelError
from noise_split import EDGES, GROUPS, SOURCE_IMPEDANCE, level_name
from provenance import ProvenanceError, merge_views, read_stamp, views_text
from simulate import FIGURE, ROOT, read_figure

CONFIG = "signoff/whelkmux.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
HEADING = re.compile(r"^noise: corner (\S+), (\S+) C, core from its (\w+)$", re.MULTILINE)
SMALL = 0.1
DEVICE_FLOOR = 1.0

DEVICES = {
    "xota.xm1": "OTA M1, input pair on inn",
    "xota.xm2": "OTA M2, input pair on inp",
    "xota.xm3": "OTA M3, mirror diode",
    "xota.xm4": "OTA M4, mirror output",
    "xota.xm5": "OTA M5, tail",
    "xota.xm6": "OTA M6, second stage",
    "xota.xm7": "OTA M7, output load",
    "xota.xr1": "OTA R1, Rz (res_high_po)",
    "xbias.xm1": "Bias M1, ibias switch",
    "xbias.xm2": "Bias M2, nbias diode",
    "xbias.xm3": "Bias M3, vbp sink",
    "xbias.xm4": "Bias M4, vbp diode",
}

ROWS = GROUPS + (("added", "All but the sensor, added by the IP"),
                 ("blocks", "IP blocks alone, without the testbench's parts"), ("total", "Total"))


def read_corner(path, corner):
    """Heading and figures of one corner's log of the noise bench."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such log")
    with open(path) as handle:
        log = handle.read()
    headings = HEADING.findall(log)
    if len(headings) != 1:
        raise ModelError(f"{path}: {len(headings)} headings of the noise bench, expected one")
    name, temperature, view = headings[0]
    if name != corner:
        raise ModelError(f"{path}: the log is of corner {name}, not {corner}")
    names = {found.group(1) for found in map(FIGURE.match, log.splitlines()) if found}
    figures = {name: read_figure(log, name) for name in names}
    for level in blocks.LEVELS:
        for group, _ in ROWS:
            if f"{group}_uv_{level_name(level)}" not in figures:
                raise ModelError(f"{path}: no {group}_uv_{level_name(level)}")
    return {"temperature": float(temperature), "view": view, "figures": figures}


def pair(figures, stem):
    return [figures[f"{stem}_{level_name(level)}"] for level in blocks.LEVELS]


def cell(values):
    if all(value < SMALL for value in values):
        return f"under {SMALL:g}"
    return " / ".join(f"under {SMALL:g}" if value < SMALL else f"{value:.1f}" for value in values)


def core_devices(runs):
    """Core devices of 1 uV or more at some corner, largest first at the first corner."""
    stems = {}
    for run in runs.values():
        for name in run["figures"]:
            found = re.fullmatch(r"core_(x[a-z]+)_(\w+)_uv_\w+", name)
            if found:
                stems[f"{found.group(1)}.{found.group(2)}"] = f"core_{found.group(1)}_{found.group(2)}_uv"
    first = runs[CORNERS[0]]["figures"]
    largest = {device: max(max(pair(run["figures"], stem)) for run in runs.values())
               for device, stem in stems.items()}
    shown = [device for device in stems if largest[device] >= DEVICE_FLOOR]
    rest = sorted(device for device in stems if largest[device] < DEVICE_FLOOR)
    shown.sort(key=lambda device: (-max(pair(first, stems[device])), device))
    return [(device, stems[device]) for device in shown], rest


def table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def drawn_cells(path):
    """Cells that the configuration gives a layout, and its order of the cells."""
    with open(path, "rb") as handle:
        settings = tomllib.load(handle)
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    return drawn, settings["library"]["cells"]


def cell_sources(runs, netlists, config):
    """Source of every cell over the corners' netlists, which must agree with the bench's own heading."""
    drawn, order = drawn_cells(config)
    views = merge_views(netlists, drawn)
    if "core" not in views:
        raise ModelError("no corner's netlist holds the core")
    for corner, run in runs.items():
        if (run["view"] == "extraction") != (views["core"] == "extraction"):
            raise ModelError(f"at {corner} the bench read the core's {run['view']}, and signoff "
                             f"gave its {views['core']}")
    return views_text(views, order)


def page(runs, commit, date, sources):
    figures = [run["figures"] for run in runs.values()]
    below = max(max(pair(run, "below_pct")) for run in figures)
    above = max(max(pair(run, "above_pct")) for run in figures)
    resistances = [value for run in figures for value in pair(run, "protection_ohm")]
    spread = max(abs(spectrum / total - 1) for run in figures
                 for spectrum, total in zip(pair(run, "spectrum_uv"), pair(run, "total_uv")))
    header = ["Source"] + [f"{corner} ({runs[corner]['temperature']:g} C)" for corner in CORNERS]
    levels = " and ".join(f"{level:g}" for level in blocks.LEVELS)

    lines = ["Output noise by source", "======================", "",
             ".. Generated by make noise. Edit model/noise_table.py, not this page.", "",
             f"This page was generated by ``make noise`` at commit {commit} on {date}. It runs "
             f"``signoff sim {CONFIG} noise --corner C`` at each corner, which simulated {sources}. "
             "The wires between the cells, which only the macro draws, keep their estimated loads "
             "(``spice/wire_loads.spice``). The bench ``model/noise_split.py`` runs the channel model's "
             f"``.noise`` deck (``model/decks/noise.sp``) with channel 0 at {levels} V, and adds each device's integrated "
             "output noise into its source in power. ngspice's devices are silent in transient, so every "
             "figure is an estimate from ``.noise``, not a simulated sample.", "",
             "Each cell gives the output noise in uV rms with 0.15 V / 0.6 V in, integrated from 10 Hz to 1 GHz.", ""]
    rows = [[label] + [cell(pair(runs[corner]["figures"], f"{group}_uv")) for corner in CORNERS]
            for group, label in ROWS]
    lines += table(header, rows) + [""]

    shown, rest = core_devices(runs)
    lines += ["The core's devices, each adding its units and fingers, give these parts of the OTA and bias rows.", ""]
    rows = [[DEVICES.get(device, device)] + [cell(pair(runs[corner]["figures"], stem)) for corner in CORNERS]
            for device, stem in shown]
    lines += table(["Device"] + header[1:], rows) + [""]
    if rest:
        lines += [f"Each of the other devices of the core ({', '.join(rest)}) gives under {DEVICE_FLOOR:g} uV.", ""]
    lines += [f"At every corner and level, at most {below:.2g} % of the output noise power lies below "
              f"{EDGES[0] / 1e3:g} kHz and at most {above:.2g} % above {EDGES[1] / 1e6:g} MHz. "
              f"The protection resistor's share is the thermal noise of {min(resistances):.0f} to "
              f"{max(resistances):.0f} Ohm in series with the {SOURCE_IMPEDANCE / 1e3:g} kOhm sensor. "
              f"ngspice's integral, used here, and the channel model's trapezoidal integral of the same "
              f"spectrum differ by at most {spread * 100:.1g} %.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the noise split page from the noise bench's logs.")
    parser.add_argument("folder", help="folder with stamp.txt, and CORNER.log and CORNER.cells.spice of each corner")
    parser.add_argument("output", help="page to write, such as doc/noise.rst")
    args = parser.parse_args()

    # read the runs
    commit, date = read_stamp(os.path.join(args.folder, "stamp.txt"))
    runs = {}
    for corner in CORNERS:
        runs[corner] = read_corner(os.path.join(args.folder, f"{corner}.log"), corner)
        print(f"noise: read {corner}")

    # check the source of every cell
    netlists = [os.path.join(args.folder, f"{corner}.cells.spice") for corner in CORNERS]
    sources = cell_sources(runs, netlists, os.path.join(ROOT, CONFIG))
    print(f"noise: every corner simulated {sources}")

    # write the page
    with open(args.output, "w") as handle:
        handle.write(page(runs, commit, date, sources))
    print(f"noise: wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, ProvenanceError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
