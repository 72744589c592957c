#!/usr/bin/env python3
"""Bench measurements"""

import argparse
import bisect
import cmath
import math
import os
import re
import sys
import tomllib

sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import netlist  # noqa: E402
from channel import ModelError  # noqa: E402


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file with a header row and `columns` numbers a row."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} columns, expected {columns}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    for before, after in zip(rows, rows[1:]):
        if after[0] <= before[0]:
            raise MeasureError(f"{path}: the scale does not rise at {after[0]:g}")
    return [list(column) for column in zip(*rows)]


def settle_time(time, value, start, band, window):
    """Time from `start` until `value` stays within `band` of its final value.

    The final value is the mean over the last `window` of the run, which must
    itself be flat to within half the band, or the run was too short to judge.
    """
    end = time[-1]
    if start >= end - window:
        raise MeasureError(f"start {start:g} leaves no final window before {end:g}")
    tail = [v for t, v in zip(time, value) if t >= end - window]
    final = sum(tail) / len(tail)
    if max(tail) - min(tail) > band / 2:
        raise MeasureError(
            f"the output still moves by {max(tail) - min(tail):.3g} in the last {window:g}, "
            f"so it has not settled")

    # find the last sample outside the band
    last_out = None
    for index, (t, v) in enumerate(zip(time, value)):
        if t >= start and abs(v - final) > band:
            last_out = index
    if last_out is None:
        return 0.0, final

    # interpolate the band crossing after it
    t0, v0 = time[last_out], abs(value[last_out] - final)
    t1, v1 = time[last_out + 1], abs(value[last_out + 1] - final)
    crossing = t0 + (v0 - band) / (v0 - v1) * (t1 - t0)
    return crossing - start, final


def tian_loop_gain(voltage_out, voltage_in, probe_current):
    """Loop gain from Tian's two injections at one frequency.

    voltage_out and voltage_in are the break's driven side (the OTA output) and
    its return side (toward the inverting input) with 1 V injected in series;
    probe_current is the current of that series source, positive from its
    plus terminal through the source, with 1 A injected into the return side.
    """
    voltage_ratio = -voltage_out / voltage_in
    forward = -probe_current
    current_ratio = -forward / (forward + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_loop(voltage_run, current_run):
    """Frequencies and loop gain from the wrdata files of the voltage and the current injection."""
    frequency, out_re, out_im, in_re, in_im = read_table(voltage_run, 5)
    frequency_current, current_re, current_im = read_table(current_run, 3)
    if frequency != frequency_current:
        raise MeasureError("the two AC runs have different frequencies")
    gain = [
        tian_loop_gain(complex(a, b), complex(c, d), complex(e, f))
        for a, b, c, d, e, f in zip(out_re, out_im, in_re, in_im, current_re, current_im)
    ]
    return frequency, gain


def loop_figures(frequency, gain):
    """DC gain, unity-gain frequency and phase margin of a loop gain."""
    magnitude = [abs(value) for value in gain]
    phase = [cmath.phase(value) for value in gain]

    # unwrap the phase
    unwrapped = [phase[0]]
    for value in phase[1:]:
        step = value - unwrapped[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        unwrapped.append(unwrapped[-1] + step)
    if abs(unwrapped[0]) > math.pi / 2:
        raise MeasureError(
            f"the loop gain starts at {math.degrees(unwrapped[0]):.0f} deg, so the feedback is not negative")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the first frequency")

    # first fall through unity, in log frequency
    for index in range(1, len(gain)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
            y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
            share = y0 / (y0 - y1)
            unity = 10 ** (x0 + share * (x1 - x0))
            phase_at = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            margin = 180 + math.degrees(phase_at)
            return 20 * math.log10(magnitude[0]), unity, margin
    raise MeasureError("the loop gain never falls through unity")


def ready_errors(time, output, ready, levels, threshold):
    """Output error at each rising edge of ready, against the expected levels in order."""
    # output at each threshold crossing, interpolated with the crossing's own share
    sampled = []
    for index in range(1, len(time)):
        if ready[index - 1] < threshold <= ready[index]:
            share = (threshold - ready[index - 1]) / (ready[index] - ready[index - 1])
            sampled.append(output[index - 1] + share * (output[index] - output[index - 1]))
    if len(sampled) != len(levels):
        raise MeasureError(f"ready rose {len(sampled)} times, expected {len(levels)}")
    return [value - level for value, level in zip(sampled, levels)]


def value_at(time, value, moment):
    """Linear interpolation of `value` at `moment`, which must lie inside the run."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return value[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + share * (value[index] - value[index - 1])


def rising_edges(time, value, threshold):
    """Interpolated times at which `value` rises through `threshold`, with the index after each."""
    edges = []
    for index in range(1, len(time)):
        if value[index - 1] < threshold <= value[index]:
            share = (threshold - value[index - 1]) / (value[index] - value[index - 1])
            edges.append((time[index - 1] + share * (time[index] - time[index - 1]), index))
    return edges


def sample_errors(time, ready, ack, held, levels, threshold, delay):
    """Held sample error after each rising edge of ack, against the expected levels in order.

    The sample is the held voltage `delay` after ack crosses the threshold. Each ack must rise
    while its own ready is high, and stay high until the sample, or a channel was lost or
    sampled before the switch had opened for good.
    """
    edges = rising_edges(time, ack, threshold)
    readies = rising_edges(time, ready, threshold)
    if len(edges) != len(levels):
        raise MeasureError(f"ack rose {len(edges)} times, expected {len(levels)}")
    if len(readies) != len(levels):
        raise MeasureError(f"ready rose {len(readies)} times, expected {len(levels)}")

    # pair each ack with the ready before it
    for number, ((edge, _), (rise, start)) in enumerate(zip(edges, readies)):
        if edge < rise:
            raise MeasureError(f"ack {number} rose at {edge:g}, before ready {number} at {rise:g}")
        for index in range(start, len(time)):
            if time[index] >= edge:
                break
            if ready[index] < threshold:
                raise MeasureError(f"ready {number} fell at {time[index]:g}, before ack {number} at {edge:g}")

    # read the held voltage after each edge
    samples = []
    for edge, start in edges:
        moment = edge + delay
        for index in range(start, len(time)):
            if time[index] > moment:
                break
            if ack[index] < threshold:
                raise MeasureError(f"ack fell again {(time[index] - edge) * 1e9:.3g} ns after "
                                   f"its edge at {edge:g}, before the sample at {delay * 1e9:.3g} ns")
        samples.append(value_at(time, held, moment))
    return [value - level for value, level in zip(samples, levels)]


def falling_edges(time, value, threshold):
    """Interpolated times at which `value` falls through `threshold`, with the index after each."""
    edges = []
    for index in range(1, len(time)):
        if value[index - 1] >= threshold > value[index]:
            share = (value[index - 1] - threshold) / (value[index - 1] - value[index])
            edges.append((time[index - 1] + share * (time[index] - time[index - 1]), index))
    return edges


def last_band_crossing(time, value, level, band, first, stop):
    """Time at which `value` enters `band` of `level` for good between indices first and stop.

    Returns None when it lies inside the band from `first` on, and fails when it is still
    outside at the last point before `stop`.
    """
    last_out = None
    for index in range(first, stop):
        if abs(value[index] - level) > band:
            last_out = index
    if last_out is None:
        return None
    if last_out + 1 >= stop:
        raise MeasureError(f"out is still {abs(value[last_out] - level) * 1e3:.3g} mV off at {time[last_out]:g}")
    t0, v0 = time[last_out], abs(value[last_out] - level)
    t1, v1 = time[last_out + 1], abs(value[last_out + 1] - level)
    return t0 + (v0 - band) / (v0 - v1) * (t1 - t0)


def mean_before(time, value, moment, window):
    """Mean of `value` over `window` before `moment`, and its spread."""
    inside = [v for t, v in zip(time, value) if moment - window <= t <= moment]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two points in the {window:g} before {moment:g}")
    return sum(inside) / len(inside), max(inside) - min(inside)


def kick_recoveries(time, output, ack, enable, threshold, band, window=10e-9, guard=2e-9):
    """Time from each kick until out is back within `band` of its level before the kick.

    A kick is a falling edge of ack, where the ADC's switch closes onto its emptied capacitor.
    Only the kicks that come while en is high and are followed by a sample (a rising edge of
    ack) before en falls are judged, and out must be back within the band by that sample.
    out is judged up to `guard` before the sample, because the switch's drivers start to open
    it, and to kick out again, while ack is still below the threshold.
    """
    samples = rising_edges(time, ack, threshold)
    recoveries = []
    for kick, start in falling_edges(time, ack, threshold):
        following = [(moment, index) for moment, index in samples if moment > kick]
        if not following:
            continue
        sample, stop = following[0]
        if any(enable[index] < threshold for index in range(start - 1, stop)):
            continue
        stop = bisect.bisect_left(time, sample - guard)
        level, _ = mean_before(time, output, kick, window)
        crossing = last_band_crossing(time, output, level, band, start, stop)
        recoveries.append(0.0 if crossing is None else crossing - kick)
    if not recoveries:
        raise MeasureError("no kick is followed by a sample while en is high")
    return recoveries


def wake_times(time, output, ready, enable, threshold, band, window=20e-9):
    """Time from each rising edge of en until out stays within `band` of its level at the next ready.

    out must be flat to within half the band over `window` before that ready, or the wake-up
    count was too short to judge it.
    """
    readies = rising_edges(time, ready, threshold)
    wakes = []
    for wake, start in rising_edges(time, enable, threshold):
        following = [(moment, index) for moment, index in readies if moment > wake]
        if not following:
            raise MeasureError(f"en rose at {wake:g} and ready never followed")
        moment, stop = following[0]
        level, spread = mean_before(time, output, moment, window)
        if spread > band / 2:
            raise MeasureError(f"out still moves by {spread * 1e3:.3g} mV before ready at {moment:g}")
        crossing = last_band_crossing(time, output, level, band, start, stop)
        wakes.append(0.0 if crossing is None else crossing - wake)
    if not wakes:
        raise MeasureError("en never rises")
    return wakes


def selected_channels(time, ready, enable, selects, threshold):
    """Channel selected at each rising edge of ready, which needs en high and exactly one sel high."""
    channels = []
    for number, (moment, _) in enumerate(rising_edges(time, ready, threshold)):
        if value_at(time, enable, moment) < threshold:
            raise MeasureError(f"en is low at ready {number} ({moment:g})")
        high = [channel for channel, select in enumerate(selects) if value_at(time, select, moment) >= threshold]
        if len(high) != 1:
            raise MeasureError(f"{len(high)} sel lines are high at ready {number} ({moment:g}), expected one")
        channels.append(high[0])
    return channels


def check_order(channels, order):
    """Fail unless the channels at the readies are those of `order`, one for one."""
    if len(channels) != len(order):
        raise MeasureError(f"ready rose {len(channels)} times, expected {len(order)}")
    for number, (channel, expected) in enumerate(zip(channels, order)):
        if channel != expected:
            raise MeasureError(f"ready {number} came on channel {channel}, expected channel {expected}")


def check_wakes(time, enable, wakes, threshold):
    """Fail unless en rises exactly `wakes` times and is low at the end of the run.

    A buffer held on between two scans is not woken again, so the count tells a held buffer
    from one that was powered down and woken.
    """
    rises = rising_edges(time, enable, threshold)
    if len(rises) != wakes:
        raise MeasureError(f"en rose {len(rises)} times, expected {wakes}")
    if enable[-1] >= threshold:
        raise MeasureError(f"en is still high at the end of the run ({time[-1]:g}), so the buffer never powered down")


def parse_order(text, channels):
    """Channel indices from a comma-separated list, each below `channels`."""
    try:
        order = [int(word) for word in text.split(",")]
    except ValueError:
        raise MeasureError(f"--order {text}: not a list of channel indices")
    for channel in order:
        if not 0 <= channel < channels:
            raise MeasureError(f"--order names channel {channel}, but --levels gives {channels}")
    return order


def sense_thresholds(time, vdd, vlim, level):
    """vdd where the limiter bias is released on the way up and held again on the way down.

    vdd must rise to one peak and fall again, and vlim must start below `level`.
    """
    peak = max(range(len(vdd)), key=lambda index: vdd[index])
    if peak == 0 or peak == len(vdd) - 1:
        raise MeasureError("vdd does not rise and fall again")
    if vlim[0] >= level:
        raise MeasureError(f"vlim starts at {vlim[0]:.3g} V, not held below {level:g} V")
    rises = [moment for moment, index in rising_edges(time, vlim, level) if index <= peak]
    if not rises:
        raise MeasureError("vlim is not released while vdd rises")
    falls = [moment for moment, index in falling_edges(time, vlim, level) if index > peak]
    if not falls:
        raise MeasureError("vlim is not held again while vdd falls")
    return value_at(time, vdd, rises[0]), value_at(time, vdd, falls[0])


def quiet_range(level, out, reference, band):
    """Off-input levels around `reference` over which out stays within `band` of its value there."""
    base = value_at(level, out, reference)
    start = bisect.bisect_left(level, reference)
    low = reference
    for index in range(start - 1, -1, -1):
        if abs(out[index] - base) > band:
            break
        low = level[index]
    high = reference
    for index in range(start, len(level)):
        if abs(out[index] - base) > band:
            break
        high = level[index]
    return low, high


def neighbour_figures(level, out, inner, vdd, vddh, pin_current, reference, test_level, band):
    """The selected channel's shift with one off input at `test_level`, against the same input at
    `reference`, and the off input's inner node and pin current with its pin at vddh."""
    supply = vdd[0]
    high = vddh[0]
    if max(vdd) - min(vdd) > 1e-6 or max(vddh) - min(vddh) > 1e-6:
        raise MeasureError("a supply moves during the sweep")
    shift = value_at(level, out, test_level) - value_at(level, out, reference)
    headroom = supply - value_at(level, inner, high)
    pin = abs(value_at(level, pin_current, high))
    low, top = quiet_range(level, out, reference, band)
    return {"shift": shift, "headroom": headroom, "pin": pin, "quiet_low": low, "quiet_high": top,
            "vdd": supply, "vddh": high, "first": level[0], "last": level[-1],
            "pin_first": pin_current[0], "pin_last": pin_current[-1]}
# Voltage across the 1.8 V devices

THIN_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
GROUND = {"0", "gnd"}
PAIRS = (("vgs", 1, 2), ("vds", 0, 2), ("vbs", 3, 2), ("vgd", 1, 0), ("vgb", 1, 3), ("vdb", 0, 3))


def read_cells(paths):
    """Every .subckt of the given netlists, by name."""
    cells = {}
    for path in paths:
        try:
            found = netlist.subcircuits(path)
        except ModelError as error:
            raise MeasureError(str(error))
        for name, cell in found.items():
            if name in cells:
                raise MeasureError(f"{path}: .subckt {name} is defined a second time")
            cells[name] = cell
    return cells


def top_instance(path, instance="xdut"):
    """Cell and nets of the deck's top instance, from the file that places it."""
    try:
        lines = netlist.logical_lines(path)
    except ModelError as error:
        raise MeasureError(str(error))
    depth = 0
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword == instance:
            _, nodes, cell, _ = netlist.split_instance(line)
            return cell.lower(), [node.lower() for node in nodes]
    raise MeasureError(f"{path}: no top-level instance {instance}")


def drawn_cells(config):
    """Cells that a sign-off configuration simulates from their extracted layout."""
    if not os.path.isfile(config):
        raise MeasureError(f"{config}: no such configuration")
    with open(config, "rb") as handle:
        try:
            settings = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{config}: {error}")
    library = settings.get("library", {})
    layouts = {name.lower(): library.get("layout", "") for name in library.get("cells", [])}
    for cell in settings.get("cell", []):
        layouts[cell["name"].lower()] = cell.get("layout", layouts.get(cell["name"].lower(), ""))
    return {name for name, layout in layouts.items() if layout}


def thin_oxide_devices(cells, top, nets, instance="xdut", drawn=()):
    """Every 1.8 V kit transistor under the top instance, with its terminals' node names.

    A terminal is a tuple of names: the schematic's, and for a node that lies deeper than a
    drawn cell's own nets, the name that it takes in that cell's flat extraction
    (xdut.xcore.xota.tail becomes xdut.xcore.xota_tail).
    """
    if top not in cells:
        raise MeasureError(f"no .subckt {top} among the netlists")
    devices = []

    def node(name, prefix, flat):
        if name in GROUND:
            return ("0",)
        full = f"{prefix}.{name}"
        if flat is None or flat == prefix:
            return (full,)
        return (full, flat + "." + full[len(flat) + 1:].replace(".", "_"))

    def walk(cell, ports, prefix, flat):
        for line in cells[cell]["lines"]:
            name, nodes, child, _ = netlist.split_instance(line)
            child = child.lower()
            path = f"{prefix}.{name.lower()}"
            mapped = [ports.get(word.lower()) or node(word.lower(), prefix, flat) for word in nodes]
            if child in cells:
                if len(cells[child]["ports"]) != len(mapped):
                    raise MeasureError(f"{path}: {len(mapped)} nodes for the "
                                       f"{len(cells[child]['ports'])} ports of {child}")
                inner = path if flat is None and child in drawn else flat
                walk(child, dict(zip(cells[child]["ports"], mapped)), path, inner)
            elif THIN_OXIDE.fullmatch(child):
                if len(mapped) != 4:
                    raise MeasureError(f"{path}: {child} needs four nodes, has {len(mapped)}")
                devices.append({"name": path, "model": child, "terminals": mapped})
            elif not child.startswith(netlist.KIT_PREFIX):
                raise MeasureError(f"{path}: no .subckt {child} among the netlists")

    if len(cells[top]["ports"]) != len(nets):
        raise MeasureError(f"{instance}: {len(nets)} nodes for the {len(cells[top]['ports'])} ports of {top}")
    ports = {port: ("0",) if net in GROUND else (net,) for port, net in zip(cells[top]["ports"], nets)}
    walk(top, ports, instance, instance if top in drawn else None)
    if not devices:
        raise MeasureError(f"{top} holds no 1.8 V device")
    return devices


def write_device_list(path, devices, top, sources):
    """The device list as comment lines, and the nodes that it needs as .save lines."""
    saved = []
    for device in devices:
        for terminal in device["terminals"]:
            saved += [name for name in terminal if name != "0" and name not in saved]
    with open(path, "w") as handle:
        handle.write(f"* 1.8 V devices of {top} under xdut, for the stress bench\n")
        handle.write(f"* Generated by bench/measure.py stress-list from {', '.join(sources)}; do not edit\n")
        handle.write("* Each device line gives its name, model, drain, gate, source and body. A node "
                     "inside a drawn cell\n* has its name in that cell's extraction after a |.\n")
        for device in devices:
            terminals = " ".join("|".join(terminal) for terminal in device["terminals"])
            handle.write(f"* device {device['name']} {device['model']} {terminals}\n")
        for start in range(0, len(saved), 6):
            handle.write(".save " + " ".join(f"v({name})" for name in saved[start:start + 6]) + "\n")


def read_device_list(path):
    """Devices of a list that write_device_list made, each node checked against its .save lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such device list")
    devices, saved = [], set()
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if words[:2] == ["*", "device"]:
                if len(words) != 8 or not THIN_OXIDE.fullmatch(words[3]):
                    raise MeasureError(f"{path}:{number}: not a 1.8 V device line: {line.strip()}")
                devices.append({"name": words[2], "model": words[3],
                                "terminals": [tuple(word.split("|")) for word in words[4:]]})
            elif words and words[0].lower() == ".save":
                for word in words[1:]:
                    found = re.fullmatch(r"v\((\S+)\)", word.lower())
                    if not found:
                        raise MeasureError(f"{path}:{number}: not a node voltage: {word}")
                    saved.add(found.group(1))
    if not devices:
        raise MeasureError(f"{path}: no device")
    for device in devices:
        for terminal in device["terminals"]:
            unsaved = [name for name in terminal if name != "0" and name not in saved]
            if unsaved:
                raise MeasureError(f"{path}: {device['name']} has {unsaved[0]}, which no .save line keeps")
    return devices


def read_raw(path):
    """Time and node voltages of an ngspice ASCII raw file with one real plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    parts = re.split(r"(?m)^Values:[ \t]*$", text, maxsplit=1)
    if len(parts) != 2:
        raise MeasureError(f"{path}: no Values section, so not an ASCII raw file")
    header, body = parts

    # read the header and its variables
    fields, names = {}, []
    lines = iter(header.split("\n"))
    for line in lines:
        key, _, value = line.partition(":")
        if key == "Variables":
            break
        fields[key.strip()] = value.strip()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: garbled variable line: {line.strip()}")
        names.append(words[1].lower())
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count")
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables, expected {count} starting with time")
    if points < 1:
        raise MeasureError(f"{path}: no point")

    # read the values, a point index and then one number for each variable
    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words of values, expected {points * (count + 1)} "
                           f"for {points} points, so the file is cut short or garbled")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {row[0]}")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise MeasureError(f"{path}: point {point} holds a word that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: point {point} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    for before, after in zip(columns[0], columns[0][1:]):
        if after < before:
            raise MeasureError(f"{path}: time falls at {after:g}")
    voltages = {}
    for name, column in zip(names[1:], columns[1:]):
        found = re.fullmatch(r"v\((.+)\)", name)
        voltages[found.group(1) if found else name] = column
    return columns[0], voltages


def worst_stress(devices, time, voltages, source="the run"):
    """Largest voltage between two terminals of any device at any time.

    Returns the magnitude, and the device, the signed pair voltage, its name and its time.
    """
    zeros = [0.0] * len(time)

    def wave(device, terminal):
        if terminal == ("0",):
            return zeros
        for name in terminal:
            if name in voltages:
                return voltages[name]
        raise MeasureError(f"{device['name']}: node {terminal[0]} is not in {source}")

    worst = None
    for device in devices:
        waves = [wave(device, terminal) for terminal in device["terminals"]]
        for pair, first, second in PAIRS:
            for moment, high, low in zip(time, waves[first], waves[second]):
                if worst is None or abs(high - low) > worst[0]:
                    worst = (abs(high - low), device, high - low, pair, moment)
    if worst is None:
        raise MeasureError("no device to judge")
    return worst


def logic_threshold(threshold):
    """The given logic threshold, or half of the corner's supply."""
    if threshold is not None:
        return threshold
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no --threshold and no SIGNOFF_VDD to take half of")
    return float(os.environ["SIGNOFF_VDD"]) / 2


def run_folder_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whelkmux bench measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="settling time of v(out) from a start time")
    settle.add_argument("data")
    settle.add_argument("--name", required=True)
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--band", type=float, default=1e-3)
    settle.add_argument("--window", type=float, default=0.5e-6)

    loop = commands.add_parser("loop", help="Tian loop gain from two AC runs")
    loop.add_argument("voltage_run")
    loop.add_argument("current_run")

    scan = commands.add_parser("scan", help="worst output error at ready and worst held sample error")
    scan.add_argument("data", help="time, out, ready, ack and the held sample, in that order")
    scan.add_argument("--levels", required=True, help="expected level of each channel, comma separated")
    scan.add_argument("--repeat", type=int, default=1)
    scan.add_argument("--threshold", type=float, help="ready and ack threshold (default: half of SIGNOFF_VDD)")
    scan.add_argument("--sample-delay", type=float, default=5e-9,
                      help="time from the rising edge of ack to the held sample (default 5 ns)")

    modes = commands.add_parser("modes", help="errors at ready and of each held sample, channel by channel")
    modes.add_argument("data", help="time, out, ready, ack, the held sample, en and sel0 to sel7, in that order")
    modes.add_argument("--levels", required=True, help="level of each of the eight channels, comma separated")
    modes.add_argument("--order", required=True, help="channel of each sample, comma separated")
    modes.add_argument("--wakes", type=int, required=True, help="times that en rises")
    modes.add_argument("--threshold", type=float, help="logic threshold (default: half of SIGNOFF_VDD)")
    modes.add_argument("--sample-delay", type=float, default=5e-9,
                       help="time from the rising edge of ack to the held sample (default 5 ns)")

    sense = commands.add_parser("sense", help="vdd where the limiter bias is released and held again")
    sense.add_argument("data", help="time, vdd and vlim")
    sense.add_argument("--level", type=float, default=0.1, help="vlim above this is released (default 0.1 V)")

    neighbour = commands.add_parser("neighbour", help="the selected channel against one off input's level")
    neighbour.add_argument("data", help="off level, out, inner, vdd, vddh and the pin's source current")
    neighbour.add_argument("--reference", type=float, default=0.3)
    neighbour.add_argument("--level", type=float, default=3.3)
    neighbour.add_argument("--band", type=float, default=1e-3)
    stress = commands.add_parser("stress", help="largest voltage across a 1.8 V device in a run")
    stress.add_argument("devices", help="device list from stress-list")
    stress.add_argument("data", help="ASCII raw file of the run")

    stress_list = commands.add_parser("stress-list", help="write the 1.8 V devices as .save lines")
    stress_list.add_argument("netlists", nargs="+")
    stress_list.add_argument("--top", required=True, help="SPICE file that places xdut")
    stress_list.add_argument("--config", help="sign-off configuration whose drawn cells are simulated flat")
    stress_list.add_argument("--out", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "settle":
            time, value = read_table(run_folder_path(arguments.data), 2)
            seconds, final = settle_time(time, value, arguments.start, arguments.band, arguments.window)
            print(f"note: final value {final:.6f} V")
            print(f"{arguments.name} = {seconds * 1e6:.6g}")

        elif arguments.command == "loop":
            frequency, gain = read_loop(run_folder_path(arguments.voltage_run),
                                        run_folder_path(arguments.current_run))
            dc_gain, unity, margin = loop_figures(frequency, gain)
            print(f"dc_gain_db = {dc_gain:.4g}")
            print(f"ugf_mhz = {unity / 1e6:.4g}")
            print(f"phase_margin_deg = {margin:.4g}")

        elif arguments.command == "scan":
            time, output, ready, ack, held = read_table(run_folder_path(arguments.data), 5)
            levels = [float(level) for level in arguments.levels.split(",")] * arguments.repeat
            threshold = logic_threshold(arguments.threshold)
            errors = ready_errors(time, output, ready, levels, threshold)
            for number, error in enumerate(errors):
                print(f"note: ready {number} error {error * 1e3:+.3f} mV")
            held_errors = sample_errors(time, ready, ack, held, levels, threshold, arguments.sample_delay)
            for number, error in enumerate(held_errors):
                print(f"note: sample {number} error {error * 1e3:+.3f} mV")
            print(f"worst_error_mv = {max(abs(error) for error in errors) * 1e3:.4g}")
            print(f"sample_error_mv = {max(abs(error) for error in held_errors) * 1e3:.4g}")

        elif arguments.command == "modes":
            time, output, ready, ack, held, enable, *selects = read_table(run_folder_path(arguments.data), 14)
            channel_levels = [float(level) for level in arguments.levels.split(",")]
            if len(channel_levels) != 8:
                raise MeasureError(f"--levels gives {len(channel_levels)} levels, expected 8")
            order = parse_order(arguments.order, len(channel_levels))
            levels = [channel_levels[channel] for channel in order]
            threshold = logic_threshold(arguments.threshold)

            # check the sequence, then measure each sample against its own channel
            check_order(selected_channels(time, ready, enable, selects, threshold), order)
            check_wakes(time, enable, arguments.wakes, threshold)
            errors = ready_errors(time, output, ready, levels, threshold)
            held_errors = sample_errors(time, ready, ack, held, levels, threshold, arguments.sample_delay)
            for number, (channel, error, held_error) in enumerate(zip(order, errors, held_errors)):
                print(f"note: sample {number}, channel {channel}: error {error * 1e3:+.3f} mV at ready, "
                      f"{held_error * 1e3:+.3f} mV held")
            print(f"worst_error_mv = {max(abs(error) for error in errors) * 1e3:.4g}")
            print(f"sample_error_mv = {max(abs(error) for error in held_errors) * 1e3:.4g}")

        elif arguments.command == "sense":
            release, hold = sense_thresholds(*read_table(run_folder_path(arguments.data), 3), arguments.level)
            print(f"release_vdd = {release:.4g}")
            print(f"hold_vdd = {hold:.4g}")

        elif arguments.command == "neighbour":
            figures = neighbour_figures(*read_table(run_folder_path(arguments.data), 6), arguments.reference,
                                        arguments.level, arguments.band)
            print(f"note: vdd {figures['vdd']:.3f} V, vddh {figures['vddh']:.3f} V")
            print(f"note: the selected channel stays within {arguments.band * 1e3:g} mV while the off input "
                  f"lies from {figures['quiet_low']:.3f} to {figures['quiet_high']:.3f} V")
            print(f"note: pin current {abs(figures['pin_first']) * 1e6:.4g} uA at {figures['first']:g} V and "
                  f"{abs(figures['pin_last']) * 1e6:.4g} uA at {figures['last']:g} V, the ends of the sweep")
            print(f"shift_mv = {abs(figures['shift']) * 1e3:.4g}")
            print(f"quiet_from_v = {figures['quiet_low']:.4g}")
            print(f"quiet_to_v = {figures['quiet_high']:.4g}")
            print(f"inner_headroom_mv = {figures['headroom'] * 1e3:.4g}")
            print(f"pin_ua = {figures['pin'] * 1e6:.4g}")

        elif arguments.command == "stress":
            devices = read_device_list(arguments.devices)
            data = run_folder_path(arguments.data)
            time, voltages = read_raw(data)
            value, device, signed, pair, moment = worst_stress(devices, time, voltages, data)
            print(f"note: {len(devices)} devices of 1.8 V over {len(time)} points")
            print(f"note: worst {device['name']} ({device['model']}), {pair} = {signed:+.4f} V "
                  f"at {moment * 1e6:.4f} us")
            print(f"stress_v = {value:.4g}")

        elif arguments.command == "stress-list":
            top, nets = top_instance(arguments.top)
            drawn = drawn_cells(arguments.config) if arguments.config else set()
            devices = thin_oxide_devices(read_cells(arguments.netlists), top, nets, drawn=drawn)
            write_device_list(arguments.out, devices, top, arguments.netlists)
            print(f"{arguments.out}: {len(devices)} devices of 1.8 V in {top}")

    except (MeasureError, ModelError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
