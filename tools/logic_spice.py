#!/usr/bin/env python3
"""Crusa routed logic at transistor level"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "logic" / "routed_power.spice"
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
PORTS = re.compile(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", re.M)
SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT", "GCLK"}
EXPANDED = re.compile(r"^\s*\d+\s*:\s*m\.xsize(\d+)\.\S+ \S+ \S+ \S+ \S+ xsize\d+:(\S+)\s+(.*)$")
FIGURE = re.compile(r"^p_vddd_nw\s*=\s*([-+0-9.eE]+)\s*$", re.M)
HOLD = re.compile(r"^hold_end\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def fail(message):
    print(f"logic_spice: {message}", file=sys.stderr)
    sys.exit(1)


def spice_name(net):
    """A Verilog net as a SPICE node, with escapes and brackets made plain."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    return re.sub(r"[^\w]", "_", net.replace("[", "_").replace("]", ""))


def joined(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's pin order and body lines."""
    found = {}
    name = None
    for line in joined(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def read_spef(text):
    """Each net's total capacitance in farads, from the D_NET lines."""
    names = {}
    caps = {}
    unit = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            unit = float(words[1]) * {"FF": 1e-15, "PF": 1e-12}[words[2].upper()]
        elif len(words) == 2 and words[0].startswith("*") and words[0][1:].isdigit():
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            caps[names.get(words[1], words[1])] = float(words[2])
    if unit is None:
        raise ValueError("the SPEF gives no capacitance unit")
    if not caps:
        raise ValueError("the SPEF gives no net")
    return {name: value * unit for name, value in caps.items()}


def routed(verilog, cells, caps):
    """The routed netlist as one subcircuit of kit cells, with each net's capacitance lumped."""
    ports = []
    for _, width, name in PORTS.findall(verilog):
        if width:
            high, low = map(int, re.findall(r"\d+", width))
            ports += [f"{name}[{bit}]" for bit in range(high, low - 1, -1)]
        else:
            ports.append(name)
    if not ports:
        raise ValueError("the netlist declares no ports")
    if re.search(r"^\s*assign\b", verilog, re.M):
        raise ValueError("the netlist joins nets with assign, which is not handled")

    # Give the ports in alphabetical order, so that the deck need not follow the netlist's
    lines = [f".subckt crusa_ctrl_routed {' '.join(sorted(spice_name(p) for p in ports))} vddd vssd"]
    used = set()
    for cell, instance, body in INSTANCE.findall(verilog):
        if cell not in cells:
            raise ValueError(f"the kit has no SPICE subcircuit for {cell}")
        used.add(cell)
        connected = dict(CONNECTION.findall(body))
        nodes = []
        for pin in cells[cell][0]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connected.get(pin):
                nodes.append(spice_name(connected[pin]))
            elif pin in OUTPUTS:
                nodes.append(f"open_{spice_name(instance)}_{pin}")
            else:
                raise ValueError(f"{instance} leaves its pin {pin} open")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")
    if not used:
        raise ValueError("the netlist holds no kit cell")
    for index, (net, value) in enumerate(sorted(caps.items())):
        if value > 0:
            lines.append(f"Cw{index} {spice_name(net)} vssd {value:.4e}")
    lines.append(".ends crusa_ctrl_routed")
    return "\n".join(lines) + "\n", used


def device_sizes(cells, used):
    """Each distinct kit device and size in the cells that the netlist uses."""
    sizes = []
    for cell in sorted(used):
        for line in cells[cell][1]:
            words = line.split()
            if words[0][0] in "Xx" and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]:
                key = (words[5], *words[6:])
                if key not in sizes:
                    sizes.append(key)
    return sizes


def expanded_instances(listing):
    """Each size's model name and instance parameters, from ngspice's expanded listing."""
    found = {}
    for line in listing.splitlines():
        match = EXPANDED.match(line)
        if match:
            parameters = re.findall(r"(\w+)=\s*(\S+)", match.group(3))
            found[int(match.group(1))] = (match.group(2), parameters)
    return found


def model_cards(body, model, size, instance):
    """A device's model cards, renamed for one size, with its own parameters put in."""
    local = {"mult": 1.0}
    local.update({name: float(value) for name, value in instance if name in ("l", "w", "nf")})
    for line in body:
        if line.lower().startswith(".param"):
            for name, expression in re.findall(r"(swx_nrds)\s*=\s*\{([^}]*)\}", line):
                local[name] = eval(re.sub(r"\b(nf|w|l)\b", lambda m: repr(local[m.group(1)]),
                                          expression), {"__builtins__": {}})

    def put(match):
        return "{" + re.sub(r"\b(l|w|nf|mult|swx_nrds)\b", lambda m: repr(local[m.group(1)]),
                            match.group(1)) + "}"

    cards = []
    for line in body:
        if line.lower().startswith(".model "):
            _, name, rest = line.split(None, 2)
            if not name.startswith(model + "."):
                raise ValueError(f"model card {name} does not belong to {model}")
            cards.append(f".model s{size}_{name} {re.sub(r'{([^}]*)}', put, rest)}")
    if not cards:
        raise ValueError(f"no model card for {model}")
    return cards


def plain_cells(cells, used, sizes, instances, devices):
    """The used cells with each kit device as a MOS line on its size's model cards."""
    lines = ["* Kit cells with their devices on model cards written once a size"]
    for size, key in enumerate(sizes):
        if size not in instances:
            raise ValueError(f"ngspice's listing gives no device for {' '.join(key)}")
        model, instance = instances[size]
        lines += model_cards(devices[key[0]][1], model, size, instance)
    index = {key: size for size, key in enumerate(sizes)}
    for cell in sorted(used):
        pins, body = cells[cell]
        lines.append(f".subckt {cell} {' '.join(pins)}")
        for line in body:
            words = line.split()
            key = (words[5], *words[6:]) if len(words) > 5 else None
            if key in index:
                size = index[key]
                model, instance = instances[size]
                parameters = " ".join(f"{name}={value}" for name, value in instance)
                lines.append(f"M{words[0][1:]} {' '.join(words[1:5])} s{size}_{model} {parameters}")
            else:
                lines.append(line)
        lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def header(pdk):
    return DECK.read_text().split("* Supplies")[0].replace("@PDK_ROOT@", pdk)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", type=Path, help="the flow's results folder (6_final.v and .spef)")
    parser.add_argument("--start", default="2.5m", help="start of the averaged window")
    parser.add_argument("--stop", default="3.5m", help="end of the window and of the run")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic_spice")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit = Path(pdk) / "sky130A"
    args.work = args.work.resolve()
    args.work.mkdir(parents=True, exist_ok=True)

    try:
        # Write the routed netlist over the kit's cells
        print("logic_spice: reading the routed netlist and the kit's cells", file=sys.stderr)
        cells = subcircuits((kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text())
        netlist, used = routed((args.results / "6_final.v").read_text(), cells,
                               read_spef((args.results / "6_final.spef").read_text()))
        (args.work / "routed.spice").write_text(netlist)

        # Let ngspice expand one device of each size, for its instance parameters
        sizes = device_sizes(cells, used)
        print(f"logic_spice: {len(used)} cell types, {len(sizes)} device sizes", file=sys.stderr)
        probe = [header(pdk)]
        probe += [f"Xsize{n} d{n} 0 0 0 {' '.join(key)}" for n, key in enumerate(sizes)]
        probe += [f"Vd{n} d{n} 0 0" for n in range(len(sizes))]
        probe.append(".control\nlisting expand\n.endc\n.end\n")
        (args.work / "sizes.spice").write_text("\n".join(probe))
        # The deck runs no analysis, so ngspice exits non-zero after the listing
        listing = subprocess.run(["ngspice", "-b", "sizes.spice"], cwd=args.work, text=True,
                                 capture_output=True).stdout
        devices = {}
        for path in (kit / "libs.tech/combined/continuous/models_fet.spice",
                     kit / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"):
            devices.update(subcircuits(path.read_text()))
        (args.work / "cells.spice").write_text(
            plain_cells(cells, used, sizes, expanded_instances(listing), devices))

        # Run the deck on one thread to its stop time
        deck = DECK.read_text().replace("@PDK_ROOT@", pdk).replace("@WORK@", str(args.work))
        deck = deck.replace("@START@", args.start).replace("@STOP@", args.stop)
        (args.work / "deck.spice").write_text(deck)
        print(f"logic_spice: vddd's power from {args.start} to {args.stop}", file=sys.stderr)
        with open(args.work / "ngspice.log", "w") as log:
            subprocess.run(["ngspice", "-b", "deck.spice"], cwd=args.work, stdout=log,
                           stderr=subprocess.STDOUT, check=True)
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        fail(str(error))

    text = (args.work / "ngspice.log").read_text()
    power, hold = FIGURE.findall(text), HOLD.findall(text)
    if len(power) != 1 or len(hold) != 1:
        fail("ngspice printed no single p_vddd_nw and hold_end (build/logic_spice/ngspice.log)")
    if abs(float(hold[0])) > 0.01:
        fail(f"hold is not low over the window ({hold[0]} V on average)")
    print(f"p_vddd_nw = {float(power[0]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
