#!/usr/bin/env python3
# gm/ID sizing of the OTA and bias

import argparse
import io
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

# table grids
# The length and width grids differ in size and values, so a lookup with L and W swapped
# lands off the grid and fails instead of returning a plausible number.
DEVICES = {"pfet_01v8": -1, "nfet_01v8": 1, "pfet_01v8_lvt": -1, "nfet_01v8_lvt": 1}
LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0)
WIDTHS = (1.0, 3.0, 10.0)
VGS_STEP = 0.005
VGS_MAX = 1.8
VDS = 0.6
COLUMNS = ("L", "W", "VGS", "ID", "GM", "GDS", "CGG", "VTH", "VDSAT")
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")

# corners: process, temperature, supply, bias current
CORNERS = {
    "tt": ("tt", 27, 1.8, 5.0e-6),
    "ss_cold": ("ss", -40, 1.62, 4.25e-6),
    "ss_hot": ("ss", 125, 1.62, 4.25e-6),
    "ff_hot": ("ff", 125, 1.98, 5.75e-6),
}
WINDOW_CASES = dict(
    CORNERS,
    ff_hot_1v62=("ff", 125, 1.62, 5.75e-6),
    fs_hot_1v62=("fs", 125, 1.62, 5.0e-6),
    fs_hot_1v98=("fs", 125, 1.98, 5.0e-6),
    sf_hot_1v62=("sf", 125, 1.62, 5.0e-6),
    fs_cold_1v62=("fs", -40, 1.62, 5.0e-6),
    sf_cold_1v62=("sf", -40, 1.62, 5.0e-6),
    sf_cold_1v98=("sf", -40, 1.98, 5.0e-6),
)

# targets
GBW = 10e6
CC = 1e-12
CL = 2e-12
IBIAS = 5e-6
TAIL_RATIO = 2.0
PAIR_AREA = 62.5
PAIR_SELF_GAIN = 150.0
STAGE2_RATIO = 5.0
STAGE2_GM_ID = 23.4
STAGE2_SELF_GAIN = 80.0
MIRROR_VGS_STEP = 0.025
MIRROR_SHARE = 0.75
LOAD_GM_ID = 15.5
LOAD_SELF_GAIN = 300.0
BIAS_GM_ID = 18.0
BIAS_L = 2.0
RZ_RAISE = 1.09
VIN_LOW = 0.15
VIN_HIGH = 0.6
VIN_MARGIN = 0.6

# kit constants typed in from the sky130 models (threshold matching in V um, MIM and res_high_po)
MATCHING = {"pfet_01v8_lvt": 10.89e-3, "nfet_01v8_lvt": 5.456e-3, "nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
POLY_SHEET = 325.0
POLY_HEAD = 345.8
RZ_WIDTH = 1.41

# estimated parasitics of node 1 and the output
WIRE = 2e-15
ROUTE_NODE1 = 2e-15
JUNCTION_PER_UM = 0.5e-15
OUTPUT_EXTRA = 0.05e-12


class SweepError(Exception):
    pass


def device_path(device, name):
    return f"@m.{name}.msky130_fd_pr__{device}"


def junctions(width, fingers=1):
    """Drain and source areas and perimeters as the kit's xschem symbols give them."""
    drain = int((fingers + 1) / 2) * width / fingers * 0.29
    source = int((fingers + 2) / 2) * width / fingers * 0.29
    drain_p = 2 * int((fingers + 1) / 2) * (width / fingers + 0.29)
    source_p = 2 * int((fingers + 2) / 2) * (width / fingers + 0.29)
    return f"ad={drain:.4g} as={source:.4g} pd={drain_p:.4g} ps={source_p:.4g}"


def instance(name, nodes, device, width, length, fingers=1):
    return (f"{name} {nodes} sky130_fd_pr__{device} w={width:.4g} l={length:.4g} nf={fingers} "
            + junctions(width, fingers))


# sweeps

def sweep_deck(device, corner, data_file):
    process, temp, _, _ = CORNERS[corner]
    sign = DEVICES[device]
    lines = [
        f"* gm/ID sweep of {device} at {corner}",
        f".lib {KIT_LIB} {process}",
        f".temp {temp}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
    ]
    saves = []
    index = 0
    for length in LENGTHS:
        for width in WIDTHS:
            name = f"x{index}"
            lines.append(instance(name, "d g 0 0", device, width, length))
            saves += [f"{device_path(device, name)}[{quantity}]" for quantity in QUANTITIES]
            index += 1
    for start in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[start:start + 6]))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(make_deck, what):
    """Run one deck in a scratch folder and return the text of the data file that it wrote."""
    with tempfile.TemporaryDirectory() as work:
        data_file = os.path.join(work, "data.txt")
        deck = os.path.join(work, "deck.sp")
        with open(deck, "w") as handle:
            handle.write(make_deck(data_file))
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(data_file):
            raise SweepError(f"ngspice failed on {what}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        with open(data_file) as handle:
            return handle.read()


def run_sweep(device, corner, target):
    """Simulate one device at one corner and store its table as the sweep file target."""
    text = run_ngspice(lambda data_file: sweep_deck(device, corner, data_file), f"{device} at {corner}")
    header, _, body = text.partition("\n")
    names = header.split()
    values = np.loadtxt(io.StringIO(body), ndmin=2)
    expected = int(round(VGS_MAX / VGS_STEP)) + 1
    if values.shape != (expected, len(names)):
        raise SweepError(f"ngspice wrote {values.shape[0]} points of {expected} for {device} at {corner}")
    column = {name: values[:, position] for position, name in enumerate(names)}
    vgs = np.abs(values[:, 0])
    rows = []
    index = 0
    for length in LENGTHS:
        for width in WIDTHS:
            prefix = device_path(device, f"x{index}")
            curves = [np.abs(column[f"{prefix}[{quantity}]"]) for quantity in QUANTITIES]
            for point in range(len(vgs)):
                rows.append((length, width, vgs[point]) + tuple(curve[point] for curve in curves))
            index += 1
    write_sweep(target, device, corner, rows)


def write_sweep(path, device, corner, rows, generator="sizing/gmid.py"):
    with open(path, "w") as handle:
        handle.write(f"# sweep device={device} corner={corner} vds={VDS} rows={len(rows)} generator={generator}\n")
        handle.write("\t".join(COLUMNS) + "\n")
        for row in rows:
            handle.write("\t".join(f"{value:.7g}" for value in row) + "\n")
        handle.write("# end\n")


# tables

class Table:
    """One device's sweep at one corner, as arrays indexed [length, width, vgs]."""

    def __init__(self, device, corner, lengths, widths, vgs, data):
        self.device = device
        self.corner = corner
        self.lengths = tuple(lengths)
        self.widths = tuple(widths)
        self.vgs = np.asarray(vgs)
        self.data = data

    def point(self, *, L, W):
        if not any(math.isclose(L, value, rel_tol=1e-6) for value in self.lengths):
            raise ValueError(f"L={L} is not on the length grid {self.lengths} of {self.device}")
        if not any(math.isclose(W, value, rel_tol=1e-6) for value in self.widths):
            raise ValueError(f"W={W} is not on the width grid {self.widths} of {self.device}")
        length_index = min(range(len(self.lengths)), key=lambda i: abs(self.lengths[i] - L))
        width_index = min(range(len(self.widths)), key=lambda i: abs(self.widths[i] - W))
        return length_index, width_index

    def curve(self, quantity, *, L, W):
        index = self.point(L=L, W=W)
        data = self.data
        if quantity == "gm_id":
            return data["GM"][index] / data["ID"][index]
        if quantity == "self_gain":
            return data["GM"][index] / data["GDS"][index]
        if quantity == "ft":
            return data["GM"][index] / (2 * math.pi * data["CGG"][index])
        if quantity == "density":
            return data["ID"][index] / W
        if quantity == "VGS":
            return self.vgs
        return data[quantity][index]


def read_sweep(path):
    """Read a sweep file; a missing, short or garbled file raises SweepError."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read sweep file {path}: {error}") from error
    if not lines or not lines[0].startswith("# sweep "):
        raise SweepError(f"{path} is not a sweep file: no '# sweep' title line")
    try:
        fields = dict(item.split("=", 1) for item in lines[0][len("# sweep "):].split())
        expected = int(fields["rows"])
    except (ValueError, KeyError) as error:
        raise SweepError(f"{path} has a garbled title line: {lines[0]}") from error
    if len(lines) < 2 or tuple(lines[1].split("\t")) != COLUMNS:
        raise SweepError(f"{path} has no column line {' '.join(COLUMNS)}")
    body = lines[2:]
    if not body or body[-1] != "# end":
        raise SweepError(f"{path} is truncated: no '# end' line after {len(body)} rows of {expected}")
    body = body[:-1]
    if len(body) != expected:
        raise SweepError(f"{path} is truncated: {len(body)} rows of {expected}")
    try:
        values = np.array([[float(item) for item in line.split("\t")] for line in body])
    except ValueError as error:
        raise SweepError(f"{path} has an unreadable row: {error}") from error
    if values.ndim != 2 or values.shape[1] != len(COLUMNS):
        raise SweepError(f"{path} has rows that are not {len(COLUMNS)} columns wide")
    lengths = sorted(set(values[:, 0].tolist()))
    widths = sorted(set(values[:, 1].tolist()))
    vgs = sorted(set(values[:, 2].tolist()))
    shape = (len(lengths), len(widths), len(vgs))
    if shape[0] * shape[1] * shape[2] != len(values):
        raise SweepError(f"{path} does not fill its grid of {shape[0]} lengths, {shape[1]} widths and {shape[2]} VGS")
    values = values[np.lexsort((values[:, 2], values[:, 1], values[:, 0]))]
    data = {name: values[:, position].reshape(shape) for position, name in enumerate(COLUMNS) if position > 2}
    return Table(fields.get("device", "?"), fields.get("corner", "?"), lengths, widths, vgs, data)


def lookup(table, quantity, *, L, W, gm_id):
    """Value of a quantity at a given gm/ID, on the strong-inversion side of the gm/ID peak."""
    ratio = table.curve("gm_id", L=L, W=W)
    value = table.curve(quantity, L=L, W=W)
    peak = int(np.nanargmax(ratio))
    ratio = ratio[peak:]
    value = value[peak:]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise ValueError(f"gm/ID {gm_id:.3g} is outside {ratio[-1]:.3g} to {ratio[0]:.3g} "
                         f"for {table.device} L={L} W={W}")
    return float(np.interp(gm_id, ratio[::-1], value[::-1]))


def at_vgs(table, quantity, *, L, W, vgs):
    value = table.curve(quantity, L=L, W=W)
    return float(np.interp(vgs, table.vgs, value))


def at_density(table, quantity, *, L, W, density):
    """Value of a quantity where ID/W equals the given density."""
    current = table.curve("density", L=L, W=W)
    value = table.curve(quantity, L=L, W=W)
    if not current[1] <= density <= current[-1]:
        raise ValueError(f"ID/W {density:.3g} A/um is outside the sweep of {table.device} L={L} W={W}")
    return float(np.interp(math.log(density), np.log(np.maximum(current, 1e-30)), value))


# design equations

def second_pole(gm6, c1, c2, cc):
    """Non-dominant pole in Hz of a Miller two-stage amplifier, with node 1 included."""
    return gm6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)


def stage2_gm_needed(p2, c1, c2, cc):
    return 2 * math.pi * p2 * (c1 * c2 + cc * (c1 + c2)) / cc


def nulling_resistor(gm6, p2, cc):
    """Rz that puts the left-half-plane zero on P2."""
    return 1 / gm6 + 1 / (2 * math.pi * p2 * cc)


def poly_length(resistance, width):
    """res_high_po length for a resistance at nominal sheet resistance."""
    effective = width - 0.001
    return (resistance - POLY_HEAD / (effective + 0.1558)) * effective / POLY_SHEET - 0.247


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH


def sigma_vt(device, area):
    return MATCHING[device] / math.sqrt(area)


def snap(value, step):
    return round(round(value / step) * step, 4)


def fingers_for(width, largest=10.0):
    count = 1
    while width / count > largest:
        count *= 2
    return count


# sizing

def size_core(tables):
    tt = {device: tables[device, "tt"] for device in DEVICES}
    hot = {device: tables[device, "ss_hot"] for device in DEVICES}
    wide = WIDTHS[-1]
    sizes = {}
    notes = {}

    # input pair
    gm1_target = 2 * math.pi * GBW * CC
    current1 = IBIAS
    gm_id1 = gm1_target / current1
    pair = tt["pfet_01v8_lvt"]
    length1 = next(length for length in LENGTHS
                   if lookup(pair, "self_gain", L=length, W=wide, gm_id=gm_id1) >= PAIR_SELF_GAIN)
    # The gate area that the offset needs sets W, and puts the pair a little below the gm/ID target.
    width1 = snap(PAIR_AREA / length1, 0.5)
    gm_id1 = at_density(pair, "gm_id", L=length1, W=wide, density=current1 / width1)
    gm1 = gm_id1 * current1
    sizes["M1, M2"] = ("pfet_01v8_lvt", width1, length1, fingers_for(width1), current1)
    notes["gm1"] = gm1
    notes["gm_id1"] = gm_id1

    # second stage deep in weak inversion
    # A low VGS6 holds node 1 low, which the pair's drain needs with 0.15 V in at fs_hot.
    second = tt["nfet_01v8_lvt"]
    length6 = next(length for length in LENGTHS
                   if lookup(second, "self_gain", L=length, W=wide, gm_id=STAGE2_GM_ID) >= STAGE2_SELF_GAIN)
    current6 = STAGE2_RATIO * IBIAS
    width6 = current6 / lookup(second, "density", L=length6, W=wide, gm_id=STAGE2_GM_ID)
    fingers6 = fingers_for(width6, 15.0)
    width6 = fingers6 * snap(width6 / fingers6, 0.5)
    gm_id6 = at_density(second, "gm_id", L=length6, W=wide, density=current6 / width6)
    gm6 = gm_id6 * current6
    vgs6 = at_density(second, "VGS", L=length6, W=wide, density=current6 / width6)
    hot_scale = CORNERS["ss_hot"][3] / IBIAS
    gm6_hot = hot_scale * current6 * at_density(hot["nfet_01v8_lvt"], "gm_id", L=length6, W=wide,
                                                density=hot_scale * current6 / width6)
    sizes["M6"] = ("nfet_01v8_lvt", width6, length6, fingers6, current6)

    # mirror a little above VGS6, L from the offset share
    # At VGS6 itself the mirror would need 52 um at L = 3, and its gate load would pull the
    # mirror pole toward GBW. 25 mV higher halves that for a systematic offset of 25 mV / A1.
    sigma_pair = math.sqrt(2) * sigma_vt("pfet_01v8_lvt", width1 * length1)
    vgs3 = vgs6 + MIRROR_VGS_STEP
    for length3 in LENGTHS:
        if length3 < length6:
            continue
        width3 = current1 / at_vgs(second, "density", L=length3, W=wide, vgs=vgs3)
        gm_id3 = at_vgs(second, "gm_id", L=length3, W=wide, vgs=vgs3)
        sigma_mirror = math.sqrt(2) * sigma_vt("nfet_01v8_lvt", width3 * length3) * gm_id3 / gm_id1
        if sigma_mirror <= MIRROR_SHARE * sigma_pair:
            break
    fingers3 = fingers_for(width3, 8.0)
    width3 = fingers3 * snap(width3 / fingers3, 0.5)
    gm_id3 = at_density(second, "gm_id", L=length3, W=wide, density=current1 / width3)
    sigma_mirror = math.sqrt(2) * sigma_vt("nfet_01v8_lvt", width3 * length3) * gm_id3 / gm_id1
    ft3 = at_density(second, "ft", L=length3, W=wide, density=current1 / width3)
    sizes["M3, M4"] = ("nfet_01v8_lvt", width3, length3, fingers3, current1)
    notes.update(gm_id3=gm_id3, sigma_pair=sigma_pair, sigma_mirror=sigma_mirror,
                 mirror_pole=ft3 / 2, offset_3sigma=3 * math.hypot(sigma_pair, sigma_mirror))

    # tail, load and vbp diode share one density
    load = tt["pfet_01v8"]
    length5 = next(length for length in LENGTHS
                   if lookup(load, "self_gain", L=length, W=wide, gm_id=LOAD_GM_ID) >= LOAD_SELF_GAIN)
    density5 = lookup(load, "density", L=length5, W=wide, gm_id=LOAD_GM_ID)
    current5 = TAIL_RATIO * IBIAS
    fingers5 = fingers_for(current5 / density5, 12.0)
    width5 = fingers5 * snap(current5 / density5 / fingers5, 0.25)
    sizes["M5 (tail)"] = ("pfet_01v8", width5, length5, fingers5, current5)
    sizes["M7 (load)"] = ("pfet_01v8", snap(width5 * current6 / current5, 0.5), length5,
                          fingers_for(width5 * current6 / current5, 15.0), current6)
    sizes["vbp diode"] = ("pfet_01v8", width5 * IBIAS / current5, length5, fingers5 // 2, IBIAS)

    # ibias diode and its mirror
    bias = tt["nfet_01v8"]
    width_bias = snap(IBIAS / lookup(bias, "density", L=BIAS_L, W=wide, gm_id=BIAS_GM_ID), 0.5)
    sizes["ibias diode, mirror"] = ("nfet_01v8", width_bias, BIAS_L, 1, IBIAS)

    # node capacitances and the second pole
    c1 = (lookup(second, "CGG", L=length6, W=wide, gm_id=STAGE2_GM_ID) / wide * width6
          + JUNCTION_PER_UM * (width1 + width3) + WIRE + ROUTE_NODE1)
    c2 = CL + OUTPUT_EXTRA
    p2_tt = second_pole(gm6, c1, c2, CC)
    p2_hot = second_pole(gm6_hot, c1, c2, CC)
    notes.update(c1=c1, c2=c2, gm6=gm6, gm_id6=gm_id6, gm6_hot=gm6_hot, vgs6=vgs6, p2_tt=p2_tt, p2_hot=p2_hot)

    # compensation
    # The zero goes on P2 at tt, 9 % higher in resistance so that it still reaches P2 with
    # res low (15 % under typical), where the phase margin is least.
    rz = RZ_RAISE * nulling_resistor(gm6, p2_tt, CC)
    notes.update(rz=rz, rz_length=snap(poly_length(rz, RZ_WIDTH), 0.5), cc_side=snap(mim_side(CC), 0.1))

    # open-loop gain from the self-gains
    gds2 = gm1 / at_density(pair, "self_gain", L=length1, W=wide, density=current1 / width1)
    gds4 = gm_id3 * current1 / at_density(second, "self_gain", L=length3, W=wide, density=current1 / width3)
    gds6 = gm6 / at_density(second, "self_gain", L=length6, W=wide, density=current6 / width6)
    gm7 = LOAD_GM_ID * current6
    gds7 = gm7 / lookup(load, "self_gain", L=length5, W=wide, gm_id=LOAD_GM_ID)
    notes["gain_db"] = 20 * math.log10(gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7))
    return sizes, notes


# headroom window

def window_deck(case, sizes, data_file):
    process, temp, vdd, ibias = WINDOW_CASES[case]
    scale = ibias / IBIAS
    _, width1, length1, fingers1, _ = sizes["M1, M2"]
    _, width6, length6, fingers6, current6 = sizes["M6"]
    _, width3, length3, fingers3, _ = sizes["M3, M4"]
    _, width5, length5, fingers5, current5 = sizes["M5 (tail)"]
    _, width_d, _, _, _ = sizes["vbp diode"]
    lines = [
        f"* headroom window at {case}",
        f".lib {KIT_LIB} {process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vlow glow 0 {VIN_LOW}",
        f"ilow vdd slow {ibias}",
        instance("xlow", "0 glow slow vdd", "pfet_01v8_lvt", width1, length1, fingers1),
        f"vhigh ghigh 0 {VIN_HIGH}",
        f"ihigh vdd shigh {ibias}",
        instance("xhigh", "0 ghigh shigh vdd", "pfet_01v8_lvt", width1, length1, fingers1),
        f"i6 vdd g6 {current6 * scale}",
        instance("x6", "g6 g6 0 0", "nfet_01v8_lvt", width6, length6, fingers6),
        f"i3 vdd g3 {ibias}",
        instance("x3", "g3 g3 0 0", "nfet_01v8_lvt", width3, length3, fingers3),
        f"id vbp 0 {ibias}",
        instance("xd", "vbp vbp vdd vdd", "pfet_01v8", width_d, length5),
        f"v5 d5 0 {vdd - 0.4}",
        instance("x5", "d5 vbp vdd vdd", "pfet_01v8", width5, length5, fingers5),
        ".control",
        "set num_threads=1",
        "op",
        f"echo vgs_low $&v(slow) > {data_file}",
        f"echo vgs_high $&v(shigh) >> {data_file}",
        f"echo vgs6 $&v(g6) >> {data_file}",
        f"echo vgs3 $&v(g3) >> {data_file}",
        f"let vsat1 = abs({device_path('pfet_01v8_lvt', 'xlow')}[vdsat])",
        f"echo vsat1 $&vsat1 >> {data_file}",
        f"let vsat5 = abs({device_path('pfet_01v8', 'x5')}[vdsat])",
        f"echo vsat5 $&vsat5 >> {data_file}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_window(case, sizes):
    _, _, vdd, _ = WINDOW_CASES[case]
    text = run_ngspice(lambda data_file: window_deck(case, sizes, data_file), f"the window at {case}")
    values = dict((line.split()[0], float(line.split()[1])) for line in text.splitlines() if line.strip())
    if len(values) != 6:
        raise SweepError(f"window at {case} printed {sorted(values)}, not six values")
    values["vgs_low"] -= VIN_LOW
    values["vgs_high"] -= VIN_HIGH
    node1 = max(values["vgs6"], values["vgs3"])
    values["bottom"] = node1 + values["vsat1"] - VIN_LOW
    values["top"] = vdd - VIN_MARGIN - values["vsat5"]
    values["ok"] = values["vgs_low"] >= values["bottom"] and values["vgs_high"] <= values["top"]
    return values


# report

def report(sizes, notes, windows):
    print("\nDevice sizes (W and L in um)")
    print(f"  {'device':22s} {'model':15s} {'W':>7s} {'L':>5s} {'nf':>3s} {'ID uA':>7s}")
    for name, (model, width, length, fingers, current) in sizes.items():
        print(f"  {name:22s} {model:15s} {width:7.2f} {length:5.2f} {fingers:3d} {current * 1e6:7.2f}")
    print(f"  {'Rz':22s} {'res_high_po':15s} {RZ_WIDTH:7.2f} {notes['rz_length']:5.1f}       "
          f"{notes['rz'] / 1e3:.2f} kOhm")
    print(f"  {'Cc':22s} {'cap_mim_m3_1':15s} {notes['cc_side']:7.2f} {notes['cc_side']:5.1f}       "
          f"{CC * 1e12:.2f} pF")
    print("\nFigures at tt from the tables")
    print(f"  gm1 {notes['gm1'] * 1e6:.1f} uS at gm/ID {notes['gm_id1']:.1f} (GBW {notes['gm1'] / (2 * math.pi * CC) / 1e6:.1f} MHz)")
    print(f"  C1 {notes['c1'] * 1e15:.0f} fF, C2 {notes['c2'] * 1e12:.2f} pF")
    print(f"  gm6 {notes['gm6'] * 1e6:.0f} uS at gm/ID {notes['gm_id6']:.1f} at tt, "
          f"{notes['gm6_hot'] * 1e6:.0f} uS at ss_hot")
    print(f"  P2 {notes['p2_tt'] / 1e6:.1f} MHz at tt and {notes['p2_hot'] / 1e6:.1f} MHz at ss_hot, "
          f"Rz {notes['rz'] / 1e3:.2f} kOhm (1/gm6 at ss_hot is {1 / notes['gm6_hot'] / 1e3:.2f} kOhm)")
    print(f"  VGS6 {notes['vgs6']:.3f} V, mirror at gm/ID {notes['gm_id3']:.1f}, mirror pole about "
          f"{notes['mirror_pole'] / 1e6:.0f} MHz")
    print(f"  offset sigma: pair {notes['sigma_pair'] * 1e3:.2f} mV, mirror {notes['sigma_mirror'] * 1e3:.2f} mV, "
          f"3 sigma {notes['offset_3sigma'] * 1e3:.1f} mV")
    print(f"  open-loop gain {notes['gain_db']:.1f} dB")
    print("\nInput pair headroom window at the corners and the crossings that bound it")
    print("(|VGS| in V; vin 0.15 V against the bottom, 0.6 V against the top)")
    print(f"  {'case':12s} {'VGS6':>6s} {'VGS3':>6s} {'VSD1sat':>8s} {'VSD5sat':>8s} {'bottom':>7s} "
          f"{'|VGS|0.15':>9s} {'|VGS|0.6':>9s} {'top':>7s} {'margins':>11s}  result")
    for case, values in windows.items():
        print(f"  {case:12s} {values['vgs6']:6.3f} {values['vgs3']:6.3f} {values['vsat1']:8.3f} "
              f"{values['vsat5']:8.3f} {values['bottom']:7.3f} {values['vgs_low']:9.3f} "
              f"{values['vgs_high']:9.3f} {values['top']:7.3f} "
              f"{values['vgs_low'] - values['bottom']:5.3f} {values['top'] - values['vgs_high']:5.3f}  "
              f"{'inside' if values['ok'] else 'OUTSIDE'}")
    low = min(windows, key=lambda case: windows[case]["vgs_low"] - windows[case]["bottom"])
    high = min(windows, key=lambda case: windows[case]["top"] - windows[case]["vgs_high"])
    print(f"  narrowest: bottom at {low}, top at {high}")


def main():
    parser = argparse.ArgumentParser(description="gm/ID sweeps and sizing of the whelkmux core")
    parser.add_argument("--out", default=os.path.join("build", "sizing"), help="folder for the sweep files")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true", help="read the sweep files already in --out")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    # sweep every device at every corner
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    paths = {job: os.path.join(arguments.out, f"{job[0]}_{job[1]}.tsv") for job in jobs}
    if not arguments.reuse:
        def sweep(job):
            run_sweep(job[0], job[1], paths[job])
            print(f"swept {job[0]} at {job[1]}", flush=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(sweep, jobs))

    # load the tables
    tables = {job: read_sweep(paths[job]) for job in jobs}
    print(f"read {len(tables)} sweep files from {arguments.out}", flush=True)

    # size at tt
    sizes, notes = size_core(tables)

    # check the pair's headroom at each corner
    windows = {}
    for case in WINDOW_CASES:
        windows[case] = run_window(case, sizes)
        print(f"window at {case} done", flush=True)

    report(sizes, notes, windows)
    return 0 if all(values["ok"] for values in windows.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
