#!/usr/bin/env python3
"""Write the transistor-level controller from the gate netlist and the extracted cells."""

import argparse
import os
import re
import sys
from pathlib import Path

TOP_PORTS = ["clk", "rst_n", "spd", "en", "we", "pch_b", "wle", "rwle", "sae", "last"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_token(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return token.strip()


def parse_gate_netlist(text, top):
    text = strip_comments(text)
    match = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match or match.group(1) != top:
        raise NetlistError(f"module {top} not found")
    ports = [net_token(p) for p in match.group(2).split(",") if p.strip()]
    body = match.group(3)

    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*(\S+?)\s*;", body):
        left, right = find(net_token(left)), find(net_token(right))
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"ports {left} and {right} are joined")
        # keep top ports as the names that survive
        if left in ports:
            alias[right] = left
        else:
            alias[left] = right

    instances = []
    pattern = r"\b(sky130_\w+)\s+(\\\S+|\w+)\s*\(((?:[^;])*?)\)\s*;"
    for cell, name, conns in re.findall(pattern, body, re.S):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            if not net:
                raise NetlistError(f"{net_token(name)}: pin {pin} is unconnected")
            pins[pin] = net_token(net)
        instances.append((cell, net_token(name), pins))
    other = re.findall(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|\w+)\s*\(", body, re.M)
    known = {"input", "output", "inout", "wire", "reg", "assign"}
    for cell, _ in other:
        if cell not in known and not cell.startswith("sky130_"):
            raise NetlistError(f"cell {cell} is not a kit cell")
    return ports, instances, find


def read_subckt(path):
    """Return (name, ports, text) of the one .subckt in an extracted cell file."""
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    heads = [l.split() for l in joined if l.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise NetlistError(f"{path}: expected one .subckt, found {len(heads)}")
    name, ports = heads[0][1], [p for p in heads[0][2:] if "=" not in p]
    if not any(l.lower().startswith(".ends") for l in joined):
        raise NetlistError(f"{path}: no .ends")
    return name, ports, "\n".join(lines).rstrip() + "\n"


def output_pins(liberty_text, cell):
    """Output pins of one cell, from its Liberty group."""
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise NetlistError(f"{cell} is not in the Liberty file")
    end = liberty_text.find("\n    cell (", start + 1)
    group = liberty_text[start:end if end > 0 else None]
    pins = set()
    for match in re.finditer(r'\bpin \("(\w+)"\)\s*\{', group):
        direction = re.search(r'direction : "(\w+)"', group[match.end():])
        if direction and direction.group(1) == "output":
            pins.add(match.group(1))
    return pins


def spice_net(net, find):
    net = find(net)
    if net in ("1'b0", "1'h0"):
        return "VSS"
    if net in ("1'b1", "1'h1"):
        return "VDD"
    if "'" in net:
        raise NetlistError(f"constant {net} is not a single bit")
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def build(netlist_path, cells_dir, liberty_path, top="trovane_ctrl"):
    ports, instances, find = parse_gate_netlist(Path(netlist_path).read_text(), top)
    if sorted(ports) != sorted(TOP_PORTS):
        raise NetlistError(f"ports {ports} differ from {TOP_PORTS}")

    subckts = {}
    for cell in sorted({c for c, _, _ in instances}):
        path = Path(cells_dir) / f"{cell}.spice"
        if not path.exists():
            raise NetlistError(f"no extracted netlist for {cell} ({path})")
        name, cell_ports, text = read_subckt(path)
        if name != cell:
            raise NetlistError(f"{path} defines {name}, not {cell}")
        subckts[cell] = (cell_ports, text)
    liberty_text = Path(liberty_path).read_text()
    outputs = {cell: output_pins(liberty_text, cell) for cell in subckts}

    lines = []
    used = set()
    for cell, name, pins in instances:
        cell_ports, _ = subckts[cell]
        extra = set(pins) - set(cell_ports)
        if extra:
            raise NetlistError(f"{name}: pins {sorted(extra)} are not ports of {cell}")
        nodes = []
        for port in cell_ports:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins:
                nodes.append(spice_net(pins[port], find))
            elif port in outputs[cell]:
                nodes.append(f"open_{re.sub(r'[^A-Za-z0-9_]', '_', name)}_{port}")
            else:
                raise NetlistError(f"{name}: port {port} of {cell} is not connected")
        inst = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if inst in used:
            raise NetlistError(f"instance name {inst} is not unique")
        used.add(inst)
        lines.append(f"{inst} {' '.join(nodes)} {cell}")
    return [subckts[c][1] for c in sorted(subckts)], lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cells", default="build/extracted")
    parser.add_argument("--liberty", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    parser.add_argument("--out")
    parser.add_argument("--list-cells", action="store_true")
    args = parser.parse_args(argv)

    try:
        if args.list_cells:
            _, instances, _ = parse_gate_netlist(Path(args.netlist).read_text(), "trovane_ctrl")
            print(" ".join(sorted({c for c, _, _ in instances})))
            return 0
        cell_texts, lines = build(args.netlist, args.cells, args.liberty)
    except (NetlistError, OSError) as err:
        print(f"gen_ctrl_spice: {err}", file=sys.stderr)
        return 1

    out = [f"* generated by scripts/gen_ctrl_spice.py from {args.netlist}, do not edit", ""]
    out += cell_texts
    out.append(f".subckt trovane_ctrl {' '.join(TOP_PORTS)} VDD VSS")
    out += lines
    out.append(".ends trovane_ctrl")
    text = "\n".join(out) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
