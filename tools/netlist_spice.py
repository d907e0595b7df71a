#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# netlist_spice.py    Yosys JSON gate netlist to SPICE subcircuit
# -----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
RULE = "* " + "-" * 77
WIDTH = 100


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------
def read_kit(path):
    """Port lists of every .subckt in a SPICE file, keyed by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE file {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in the kit SPICE file {path}")
    return cells


def default_kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE


# -----------------------------------------------------------------------------
# Yosys netlist
# -----------------------------------------------------------------------------
def read_netlist(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a Yosys JSON netlist: {error}")
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"{path} is not a Yosys JSON netlist: no modules")
    return data["modules"]


def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} is not in the netlist")
        return top
    marked = [name for name, module in modules.items()
              if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(marked) != 1:
        raise NetlistError("the netlist marks no single top module; give --top")
    return marked[0]


def check_module(name, module):
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {name} has no {key} table")


def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.strip("_").lower() or "net"


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------
def port_order(module):
    """Port bits in declaration order, buses lsb first."""
    order = []
    for port, entry in module["ports"].items():
        bits = entry.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}{index}"
            order.append((label.lower(), entry.get("direction"), bit))
    return order


def name_nets(module, ports):
    names = {}
    taken = set(SUPPLIES.values())
    for label, direction, bit in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port {label} is tied to the constant {bit!r}, "
                               "which a subcircuit port cannot carry")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {label} are the same net; "
                               "a buffer is needed between them")
        if label in taken:
            raise NetlistError(f"port name {label} clashes with a supply or another port")
        names[bit] = label
        taken.add(label)

    candidates = {}
    for netname, entry in module["netnames"].items():
        if entry.get("hide_name", 0):
            continue
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = netname if len(bits) == 1 else f"{netname}[{index}]"
            candidates.setdefault(bit, []).append(spice_name(label))

    for bit in sorted(candidates):
        for label in sorted(candidates[bit], key=lambda text: (len(text), text)):
            if label not in taken:
                names[bit] = label
                taken.add(label)
                break
    return names, taken


def net_of(bit, names, taken, where):
    if bit == "0":
        return "vss"
    if bit == "1":
        return "vdd"
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to the constant {bit!r}, which has no level")
    if bit not in names:
        label, count = f"n{bit}", 0
        while label in taken:
            count += 1
            label = f"n{bit}_{count}"
        names[bit] = label
        taken.add(label)
    return names[bit]


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def instances(module, kit, names, taken, ports):
    driven = {bit for _, direction, bit in ports if direction == "input"}
    used = []
    rows = []
    instance_names = set()
    numbered = 0

    for cell_name, cell in module["cells"].items():
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is of type {kind}, "
                               "which the kit SPICE file does not have")
        connections = cell.get("connections")
        directions = cell.get("port_directions")
        if not isinstance(connections, dict) or not isinstance(directions, dict):
            raise NetlistError(f"cell {cell_name} ({kind}) has no connections or directions")

        nets = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            where = f"pin {pin} of cell {cell_name} ({kind})"
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"{where} is unconnected")
            if directions.get(pin) == "output":
                if isinstance(bits[0], str):
                    raise NetlistError(f"{where} is an output tied to {bits[0]!r}")
                driven.add(bits[0])
            elif directions.get(pin) != "input":
                raise NetlistError(f"{where} has no direction")
            nets.append(net_of(bits[0], names, taken, where))
            used.append((bits[0], where, directions[pin]))

        extra = set(connections) - set(kit[kind])
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) connects pins that the kit "
                               f"cell lacks: {', '.join(sorted(extra))}")

        if cell.get("hide_name", 0):
            outputs = [connections[pin][0] for pin in kit[kind]
                       if directions.get(pin) == "output"]
            numbered += 1
            label = f"x{names[outputs[0]]}" if outputs else f"xcell{numbered}"
        else:
            label = "x" + spice_name(cell_name)
        base, count = label, 0
        while label in instance_names:
            count += 1
            label = f"{base}_{count}"
        instance_names.add(label)
        rows.append((label, nets, kind))

    for bit, where, direction in used:
        if direction == "input" and not isinstance(bit, str) and bit not in driven:
            raise NetlistError(f"{where} is connected to net {names[bit]}, "
                               "which nothing drives")
    for label, direction, bit in ports:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output port {label} is driven by no cell")
    return rows


# -----------------------------------------------------------------------------
# SPICE text
# -----------------------------------------------------------------------------
def wrap(head, words):
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def spice_text(modules, kit, top, command, filename):
    module = modules[top]
    check_module(top, module)
    ports = port_order(module)
    names, taken = name_nets(module, ports)
    rows = instances(module, kit, names, taken, ports)

    name_width = max(len(label) for label, _, _ in rows)
    text = [RULE, f"* {filename}    {top} gate netlist, generated", RULE,
            f"* Generated by {command}",
            "* from the RTL. Edit the RTL and rebuild, never this file.", ""]
    text += wrap(f".subckt {top}", [label for label, _, _ in ports] + ["vdd", "vss"])
    text.append("")
    for label, nets, kind in rows:
        text += wrap(label.ljust(name_width), nets + [kind])
    text += ["", f".ends {top}", ""]
    return "\n".join(text)


def shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    parser.add_argument("--kit", help="kit standard-cell SPICE file "
                        "(default: $PDK_ROOT/" + KIT_SPICE + ")")
    args = parser.parse_args(argv)

    command = f"tools/netlist_spice.py {shown(args.netlist)} -o {shown(args.output)}"
    if args.top:
        command += f" --top {args.top}"
    try:
        kit = read_kit(args.kit or default_kit())
        modules = read_netlist(args.netlist)
        top = pick_top(modules, args.top)
        text = spice_text(modules, kit, top, command, Path(args.output).name)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
