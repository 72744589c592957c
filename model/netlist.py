"""Matched devices of the core"""

import os
import re
import shlex

from channel import ModelError

KIT_PREFIX = "sky130_fd_pr__"


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such netlist")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
    return lines


def split_instance(line):
    """Nodes, cell and parameters of an X line; quoted expressions stay whole."""
    lexer = shlex.shlex(line, posix=False)
    lexer.whitespace_split = True
    lexer.quotes = "'\""
    words = list(lexer)
    name = words[0]
    nodes = []
    parameters = {}
    index = 1
    while index < len(words) and "=" not in words[index]:
        nodes.append(words[index])
        index += 1
    for word in words[index:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value.strip("'\"")
    if not nodes:
        raise ModelError(f"instance without nodes: {line}")
    return name, nodes[:-1], nodes[-1], parameters


def subcircuits(path):
    """Every .subckt of a netlist, with its ports and instance lines."""
    cells = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = {"ports": ports, "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current]["lines"].append(line)
    return cells


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number")


def kit_devices(path, top="core"):
    """Kit transistors of `top`, flattened, with their nets named as in `top`."""
    cells = subcircuits(path)
    if top not in cells:
        raise ModelError(f"{path}: no .subckt {top}")
    devices = []

    # walk the hierarchy, mapping each cell's ports onto its parent's nets
    def walk(cell, nets, prefix):
        for line in cells[cell]["lines"]:
            name, nodes, child, parameters = split_instance(line)
            child = child.lower()
            path_name = f"{prefix}.{name.lower()}" if prefix else name.lower()
            mapped = [nets.get(node.lower(), f"{prefix}.{node.lower()}" if prefix else node.lower())
                      for node in nodes]
            if child in cells:
                ports = cells[child]["ports"]
                if len(ports) != len(mapped):
                    raise ModelError(f"{line}: {len(mapped)} nodes for {len(ports)} ports of {child}")
                walk(child, dict(zip(ports, mapped)), path_name)
            elif child.startswith(KIT_PREFIX + "nfet") or child.startswith(KIT_PREFIX + "pfet"):
                if len(mapped) != 4:
                    raise ModelError(f"{line}: a transistor needs four nodes")
                where = f"{path}: {name}"
                width = number(parameters.get("w", ""), where)
                length = number(parameters.get("l", ""), where)
                # copies made with m share one mismatch draw, which the area below would not describe
                if number(parameters.get("m", "1"), where) != 1:
                    raise ModelError(f"{where}: m= on a matched device")
                copies = number(parameters.get("mult", "1"), where)
                drain, gate, source, body = mapped
                devices.append({"path": path_name, "model": child, "drain": drain, "gate": gate,
                                "source": source, "body": body, "w": width, "l": length, "copies": copies})

    walk(top, {port: port for port in cells[top]["ports"]}, "")
    return devices


def matched_devices(devices, inverting="inn", noninverting="inp"):
    """The input pair's and the mirror's devices, each with its role.

    The pair is found by its gates on the two inputs, and the mirror by its gate on the
    drain of the inverting side, so the reader needs no internal net names.
    """
    pair = {"a": [], "b": []}
    for device in devices:
        if device["model"].startswith(KIT_PREFIX + "pfet") and device["drain"] != device["source"]:
            if device["gate"] == inverting:
                pair["a"].append(device)
            elif device["gate"] == noninverting:
                pair["b"].append(device)
    if not pair["a"] or not pair["b"]:
        raise ModelError("no input pair with gates on both inputs")
    node_a = {device["drain"] for device in pair["a"]}
    node_b = {device["drain"] for device in pair["b"]}
    if len(node_a) != 1 or len(node_b) != 1:
        raise ModelError("the pair's sides do not each drain into one node")
    node_a, node_b = node_a.pop(), node_b.pop()

    mirror = {"diode": [], "output": []}
    for device in devices:
        if device["model"].startswith(KIT_PREFIX + "nfet") and device["gate"] == node_a:
            if device["drain"] == node_a:
                mirror["diode"].append(device)
            elif device["drain"] == node_b:
                mirror["output"].append(device)
    if not mirror["diode"] or not mirror["output"]:
        raise ModelError(f"no mirror with its gate on {node_a} and drains on {node_a} and {node_b}")
    return pair, mirror


def probe_name(device, instance="xcore"):
    """ngspice name of the model device inside a kit transistor."""
    return f"m.{instance}.{device['path']}.m{device['model']}"


def matching_constants(path):
    """Threshold matching constants of the kit, in V um, by device model."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such kit file")
    constants = {}
    pattern = re.compile(r"^\+?\s*sw_mm_vth0_(\S+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$")
    with open(path) as handle:
        for line in handle:
            found = pattern.match(line.strip())
            if found:
                constants[found.group(1).lower()] = number(found.group(2), path)
    if not constants:
        raise ModelError(f"{path}: no threshold matching constants")
    return constants
