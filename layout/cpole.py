"""Magic layout of the complex-pole cells and the replica, drawn from the kit's device generators.

python3 layout/cpole.py [CELL ...] [--extract | --pictures | --wiring]
"""

import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

PORTS = ["avdd", "avss", "vtail", "vgate", "bias_short",
         "in_ip", "in_in", "in_qp", "in_qn", "out_ip", "out_in", "out_qp", "out_qn"]
REPLICA_PORTS = ["avdd", "avss", "vtail", "vgate", "rep_en", "rep_clamp", "out_ip", "out_in", "out_qp", "out_qn"]
NODES = ["ip", "in", "qp", "qn"]

# transistors: finger width, length and fingers of one common-centroid half, two halves a device
# load: unit width and length, units a column and columns a half; coupling: units an input
# bias: segment length and segments of one resistor
# the replica takes cpole_hi's tail and pair fingers, and has no input network
# its release row: name, n or p, finger width, length, fingers, and drain, gate, source and body nets
# its kick capacitors: name, width, length, and top and bottom plate nets
CELLS = {
    "cpole_hi": {
        "pair": (25.0, 0.5, 4), "tail": (25.0, 2, 1),
        "re": (31.405, 3, 1), "im": (40.0, 3, 1), "neg": (24.595, 3, 1),
        "switch": (1.0, 0.5, 1),
        "load": (30, 18.03, 1, 1), "coupling": (30, 30, 5), "bias": (0.35, 48.25, 20),
    },
    "cpole_lo": {
        "pair": (55.0, 0.5, 8), "tail": (27.5, 2, 4),
        "re": (40.55, 3, 4), "im": (30.8, 3, 4), "neg": (34.25, 3, 4),
        "switch": (1.0, 0.5, 1),
        "load": (30, 21.25, 2, 2), "coupling": (30, 30, 11), "bias": (0.35, 54.625, 8),
    },
    "replica": {
        "ports": REPLICA_PORTS,
        "pair": (25.0, 0.5, 4), "tail": (25.0, 2, 1),
        "re": (31.07, 3, 1), "im": (34.0, 3, 1), "neg": (30.93, 3, 1),
        "load": (29.99, 18.24, 1, 1),
        "release": [
            ("M_EN_PASS", "n", 1.0, 0.5, 1, ("vtail", "rep_en", "tail_gate", "avss")),
            ("M_EN_OFF", "p", 1.0, 0.5, 1, ("tail_gate", "rep_en", "avdd", "avdd")),
            ("M_CLAMP_IP", "n", 4.0, 0.15, 1, ("out_ip", "rep_clamp", "copy_ip", "avss")),
            ("M_COPY_IP", "n", 31.405, 3, 2, ("copy_ip", "copy_ip", "avss", "avss")),
            ("M_CLAMP_IN", "n", 4.0, 0.15, 1, ("out_in", "rep_clamp", "copy_in", "avss")),
            ("M_COPY_IN", "n", 31.405, 3, 2, ("copy_in", "copy_in", "avss", "avss")),
            ("M_CLAMP_QP", "n", 4.0, 0.15, 1, ("out_qp", "rep_clamp", "copy_qp", "avss")),
            ("M_COPY_QP", "n", 31.405, 3, 2, ("copy_qp", "copy_qp", "avss", "avss")),
            ("M_CLAMP_QN", "n", 4.0, 0.15, 1, ("out_qn", "rep_clamp", "copy_qn", "avss")),
            ("M_COPY_QN", "n", 31.405, 3, 2, ("copy_qn", "copy_qn", "avss", "avss")),
        ],
        "kick": [
            ("C_KICK", 5.9, 5.9, ("out_ip", "rep_clamp")),
            ("C_KICK_DUMMY", 5.9, 5.9, ("out_in", "avss")),
        ],
    },
}

GRID = 0.005
BUS_PITCH = 1.0
BUS_WIDTH = 0.4
PIN_WIDTH = 0.32
TRUNK_PITCH = 1.2
TRUNK_WIDTH = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Tcl:
    def __init__(self):
        self.lines = []

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.lines.append(f"box {x1}um {y1}um {x2}um {y2}um")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"paint {layer}")

    def square(self, layer, x, y, size):
        self.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("m1", x, y, 0.36)
        self.square("m2", x, y, 0.36)
        self.square("via1", x, y, 0.26)

    def via2(self, x, y):
        self.square("m2", x, y, 0.5)
        self.square("m3", x, y, 0.5)
        self.square("via2", x, y, 0.28)

    def via3(self, x, y):
        self.square("m3", x, y, 0.5)
        self.square("m4", x, y, 0.5)
        self.square("via3", x, y, 0.32)

    def mcon(self, x, y):
        self.square("li", x, y, 0.33)
        self.square("m1", x, y, 0.36)
        self.square("mcon", x, y, 0.17)

    def text(self):
        return "\n".join(self.lines) + "\n"


def magic(script, cwd):
    path = os.path.join(cwd, "run.tcl")
    with open(path, "w") as handle:
        handle.write("snap internal\n" + script + "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                            cwd=cwd, capture_output=True, text=True)
    with open(os.path.join(cwd, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stderr:
        sys.exit(f"magic failed in {cwd}, see run.log")
    return result.stdout


# device generator calls

def mos_params(kind, width, length, fingers):
    device = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    params = (f"w {width} l {length} nf {fingers} m 1 guard 1 topc 0 botc 1 "
              f"viasrc 100 viadrn 100 viagate 100 viagl 100 viagr 0 viagt 0 viagb 0")
    return device, params


def cap_params(width, length, count):
    # metal4 over a fifth of the top plate, because Magic counts metal4 over the bottom plate as
    # wiring on top of the MIM itself (0.084 fF/um2, 4% of the MIM where metal4 covers it all)
    return ("sky130_fd_pr__cap_mim_m3_1",
            f"w {width} l {length} nx 1 ny {count} bconnect 1 tconnect 1 ccov 20")


def res_params(width, length, segments):
    return "sky130_fd_pr__res_high_po_0p35", f"w {width} l {length} nx {segments} snake 1 guard 1"


def generate(devices, folder):
    """Draw every distinct device once and return its cell name and shapes."""
    tcl = ["cellname rename (UNNAMED) scratch"]
    same = {}
    for key, call in devices.items():
        same.setdefault(call, key)
    for index, (key, (device, params)) in enumerate(devices.items()):
        if same[(device, params)] != key:
            continue
        tcl += [
            "box 0 0 0 0",
            f"magic::gencell sky130::{device} d{index} {params}",
            f"set def [instance list celldef d{index}]",
            f'puts "DEVICE {key} $def"',
        ]
    tcl += ["select top cell", "expand", "writeall force", "gds write devices.gds"]
    output = magic("\n".join(tcl) + "\n", folder)
    names = {}
    for line in output.splitlines():
        if line.startswith("DEVICE "):
            _, key, name = line.split()
            names[key] = name
    layout = kdb.Layout()
    layout.read(os.path.join(folder, "devices.gds"))
    return {key: (names[same[call]], read_shapes(layout, layout.cell(names[same[call]])))
            for key, call in devices.items()}


LAYERS = {"diff": (65, 20), "li": (67, 20), "m1": (68, 20), "m4": (71, 20)}


def read_shapes(layout, cell):
    result = {"bbox": cell.dbbox()}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        boxes = []
        if index is not None:
            region = kdb.Region(cell.begin_shapes_rec(index)).merged()
            boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        result[name] = boxes
    return result


# pins: (net, x, y, direction) where a vertical metal2 strap leaves the device

def mos_pins(tcl, shapes, x0, y0, nets):
    diff = shapes["diff"][0]
    for box in shapes["diff"][1:]:
        diff = diff + box
    strips = sorted((b for b in shapes["m1"]
                     if b.left >= diff.left - 0.01 and b.right <= diff.right + 0.01
                     and b.bottom >= diff.bottom - 0.01 and b.height() > 0.5 * diff.height()),
                    key=lambda b: b.left)
    gates = sorted((b for b in shapes["m1"] if b.top < diff.bottom), key=lambda b: b.left)
    ring = min((b for b in shapes["m1"] if b.right < diff.left), key=lambda b: b.left)
    pins = []

    # source and drain strips alternate
    # at the shortest lengths the strips are too close for two pads, so each drain jogs right above the diffusion
    tight = len(strips) > 1 and strips[1].center().x - strips[0].center().x < 0.6
    for index, strip in enumerate(strips):
        x = x0 + strip.center().x
        top = y0 + strip.top
        if tight and index % 2:
            tcl.paint("m1", x0 + strip.left, top - 0.1, x0 + strip.right, top + 0.7)
            tcl.paint("m1", x0 + strip.left, top + 0.34, x + 0.7, top + 0.7)
            x, top = x + 0.52, top + 0.7
        tcl.paint("m1", x - 0.18, top - 0.36, x + 0.18, top)
        tcl.square("via1", x, top - 0.18, 0.26)
        tcl.paint("m2", x - PIN_WIDTH / 2, top - 0.36, x + PIN_WIDTH / 2, top)
        pins.append((nets["s"] if index % 2 == 0 else nets["d"], x, top - 0.18, "up"))

    # gate contacts strapped along the bottom
    bar_top = y0 + gates[0].top
    bar_bottom = y0 + gates[0].bottom
    tcl.paint("m1", x0 + gates[0].left, bar_bottom, x0 + gates[-1].right, bar_top)
    x = x0 + gates[len(gates) // 2].center().x
    tcl.paint("m1", x - 0.18, bar_top - 0.36, x + 0.18, bar_top)
    tcl.square("via1", x, bar_top - 0.18, 0.26)
    tcl.paint("m2", x - PIN_WIDTH / 2, bar_top - 0.36, x + PIN_WIDTH / 2, bar_top)
    pins.append((nets["g"], x, bar_top - 0.18, "down"))

    # body through the guard ring's left side
    x = x0 + ring.center().x
    y = y0 + ring.top - 0.3
    tcl.via1(x, y)
    pins.append((nets["b"], x, y, "up"))
    return pins


def cap_pins(tcl, shapes, x0, y0, nets):
    plates = sorted(shapes["m4"], key=lambda b: b.width())
    bottom, top = plates[0], plates[-1]
    y = y0 + shapes["bbox"].bottom - 2.0

    # top plate metal4 run down to a via stack below the column
    x = x0 + top.center().x
    tcl.paint("m4", x - 0.5, y - 0.25, x + 0.5, y0 + top.bottom + 0.5)
    tcl.via3(x, y)
    tcl.via2(x, y)

    # bottom plate through the generator's metal4 strip
    xb = x0 + bottom.center().x
    tcl.paint("m4", x0 + bottom.left, y - 0.25, x0 + bottom.right, y0 + bottom.bottom + 0.5)
    tcl.via3(xb, y)
    tcl.via2(xb, y)
    return [(nets["top"], x, y, "down"), (nets["bottom"], xb, y, "down")]


def res_pins(tcl, shapes, x0, y0, nets):
    ends = sorted((b for b in shapes["li"] if b.height() < 5 and b.width() < 1),
                  key=lambda b: b.left)
    pins = []
    for net, end in zip((nets["a"], nets["b"]), ends):
        x = x0 + end.center().x
        y = y0 + end.bottom + 0.3
        tcl.mcon(x, y)
        tcl.via1(x, y)
        pins.append((net, x, y, "down"))
    return pins


PIN_DRAWERS = {"mos": mos_pins, "cap": cap_pins, "res": res_pins}


def path_of(net):
    if net.endswith(("_ip", "_in", "_i")):
        return 0
    return 2 if net.endswith(("_qp", "_qn", "_q")) else 1


def net_order(net):
    return path_of(net), net


def shielded(nets):
    """Order a bus field I first and Q last, with a ground line between where no supply is."""
    ordered = sorted(nets, key=net_order)
    paths = {path_of(net) for net in ordered}
    if 0 in paths and 2 in paths and 1 not in paths:
        ordered = sorted(ordered + ["avss"], key=net_order)
    return ordered


def groups_of(sizes):
    """The placement of a complex-pole cell, bottom row first."""
    other = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
    opposite = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
    pair_drain = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
    centroid = ["ip", "in", "qp", "qn", "qn", "qp", "in", "ip"]

    def nmos(node, gate):
        return {"d": f"out_{node}", "g": gate, "s": "avss", "b": "avss"}

    dummy_n = {"d": "avss", "g": "avss", "s": "avss", "b": "avss"}
    dummy_p = {"d": "avdd", "g": "avdd", "s": "avdd", "b": "avdd"}
    dummy_c = {"top": "avss", "bottom": "avss"}
    groups = []
    section = "coupling" in sizes
    if section:
        groups += input_network()
    tail_gate = "vtail" if section else "tail_gate"
    pair_gate = (lambda node: f"gate_{node}") if section else (lambda node: "vgate")

    # tails and input pairs, each in a well of its own
    # a pair device's body is its tail node, so I and Q devices can never share a well
    row = [("tail", dummy_p)]
    row += [("tail", {"d": f"tail_{path}", "g": tail_gate, "s": "avdd", "b": "avdd"})
            for path in ["i", "q", "q", "i"]]
    row += [("tail", dummy_p)]
    groups.append(("mos", 1.5, row))
    row = [("pair", dummy_p)]
    row += [("pair", {"d": f"out_{pair_drain[node]}", "g": pair_gate(node),
                      "s": f"tail_{node[0]}", "b": f"tail_{node[0]}"}) for node in centroid]
    row += [("pair", dummy_p)]
    groups.append(("mos", 1.5, row))

    # load rows
    for kind, gate in [("re", lambda n: f"out_{n}"), ("im", lambda n: f"out_{other[n]}"),
                       ("neg", lambda n: f"out_{opposite[n]}")]:
        row = [(kind, dummy_n)] + [(kind, nmos(node, gate(node))) for node in centroid]
        row += [(kind, dummy_n)]
        groups.append(("mos", 0.6, row))

    # replica release devices in one row beside the loads
    if "release" in sizes:
        row = [(name, dict(zip("dgsb", nets))) for name, *_, nets in sizes["release"]]
        groups.append(("mos", 1.5, row))

    # release kick capacitor and its balance on the other I node
    if "kick" in sizes:
        row = [(name, {"top": top, "bottom": bottom}) for name, _, _, (top, bottom) in sizes["kick"]]
        groups.append(("cap", 3.0, row))

    # load capacitors, half A with the top plate on the + node and half B swapped
    halves = {
        "i_a": {"top": "out_ip", "bottom": "out_in"}, "i_b": {"top": "out_in", "bottom": "out_ip"},
        "q_a": {"top": "out_qp", "bottom": "out_qn"}, "q_b": {"top": "out_qn", "bottom": "out_qp"},
    }
    columns = sizes["load"][3]
    order = ["i_a", "q_a", "q_b", "i_b"] if columns == 1 else \
        ["i_a", "q_a", "i_b", "q_b", "q_b", "i_b", "q_a", "i_a"]
    ring = [("load_dummy", dummy_c)] * (len(order) + 2)
    load = [("load", dummy_c)] + [("load", halves[half]) for half in order] + [("load", dummy_c)]
    groups += [("cap", 3.0, ring), ("cap", 3.0, load), ("cap", 3.0, ring)]
    return groups


def input_network():
    """Coupling capacitors, gate bias resistors and their shorting switches of a section."""
    dummy_n = {"d": "avss", "g": "avss", "s": "avss", "b": "avss"}
    dummy_c = {"top": "avss", "bottom": "avss"}
    groups = []

    # coupling capacitors in two columns each, bottom plate on the input
    plates = {node: {"top": f"gate_{node}", "bottom": f"in_{node}"} for node in NODES}
    coupling = [("coupling_a", dummy_c)]
    coupling += [("coupling_a", plates[node]) for node in ["ip", "qp", "qn", "in"]]
    coupling += [("coupling_b", plates[node]) for node in ["in", "qn", "qp", "ip"]]
    coupling += [("coupling_a", dummy_c)]
    groups.append(("cap", 3.0, coupling))

    # gate bias resistors
    dummy_r = {"a": "avss", "b": "avss"}
    row = [("bias", dummy_r)] + [("bias", {"a": "vgate", "b": f"gate_{node}"})
                                 for node in ["ip", "qp", "qn", "in"]] + [("bias", dummy_r)]
    groups.append(("res", 1.0, row))

    # bias shorting switches
    row = [("switch", dummy_n)]
    row += [("switch", {"d": f"gate_{node}", "g": "bias_short", "s": "vgate", "b": "avss"})
            for node in ["ip", "qp", "qn", "in"]]
    row += [("switch", dummy_n)]
    groups.append(("mos", 0.6, row))
    return groups


def device_calls(sizes):
    devices = {}
    for kind in ["pair", "tail"]:
        devices[kind] = mos_params("p", *sizes[kind])
    for kind in ["re", "im", "neg", "switch"]:
        if kind in sizes:
            devices[kind] = mos_params("n", *sizes[kind])
    for name, kind, width, length, fingers, _ in sizes.get("release", []):
        devices[name] = mos_params(kind, width, length, fingers)
    for name, width, length, _ in sizes.get("kick", []):
        devices[name] = cap_params(width, length, 1)
    width, length, count, _ = sizes["load"]
    devices["load"] = cap_params(width, length, count)
    devices["load_dummy"] = cap_params(width, length, 1)
    if "coupling" in sizes:
        width, length, count = sizes["coupling"]
        devices["coupling_a"] = cap_params(width, length, (count + 1) // 2)
        devices["coupling_b"] = cap_params(width, length, count // 2)
        devices["bias"] = res_params(*sizes["bias"])
    return devices


def draw(cell):
    sizes = CELLS[cell]
    ports = sizes.get("ports", PORTS)
    folder = os.path.join(ROOT, "build", "layout", cell)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shapes = generate(device_calls(sizes), folder)
    groups = groups_of(sizes)
    nets = sorted({net for _, _, row in groups for _, tile in row for net in tile.values()},
                  key=net_order)
    trunk_x = {net: TRUNK_PITCH * (index + 1) for index, net in enumerate(nets)}
    left = TRUNK_PITCH * (len(nets) + 2)

    # pin positions across each row, to see which neighbouring rows can share a bus field
    placements = []
    for drawer, gap, row in groups:
        height = max(shapes[kind][1]["bbox"].height() for kind, _ in row)
        x = left
        tiles = []
        for kind, tile in row:
            box = shapes[kind][1]["bbox"]
            tiles.append((kind, tile, snap(x - box.left), (height - box.height()) / 2 - box.bottom))
            x += box.width() + gap
        pins = [pin for kind, tile, x0, _ in tiles
                for pin in PIN_DRAWERS[drawer](Tcl(), shapes[kind][1], x0, 0.0, tile)]
        placements.append((drawer, height, tiles, pins))

    # bus fields between rows, shared where no pin of the row below passes one of the row above
    fields = []
    for index in range(len(groups) + 1):
        ups = [p for p in placements[index - 1][3] if p[3] == "up"] if index else []
        downs = [p for p in placements[index][3] if p[3] == "down"] if index < len(groups) else []
        clash = any(abs(up[1] - down[1]) < 0.6 for up in ups for down in downs)
        up_nets = {p[0] for p in ups}
        down_nets = {p[0] for p in downs}
        if clash:
            slots = [(net, "up") for net in shielded(up_nets)]
            slots += [(net, "down") for net in reversed(shielded(down_nets))]
        else:
            slots = [(net, "both") for net in shielded(up_nets | down_nets)]
        fields.append(slots)

    tcl = Tcl()
    tcl.lines += [f"load {cell}"]
    field_y = []
    buses = {}
    y = 0.0
    for index, (drawer, height, tiles, _) in enumerate(placements):
        field_y.append({slot: y + BUS_PITCH * (order + 1) for order, slot in enumerate(fields[index])})
        bottom = y + BUS_PITCH * (len(fields[index]) + 1) + 0.5 + (3.0 if drawer == "cap" else 0)
        for kind, tile, x0, offset in tiles:
            y0 = snap(bottom + offset)
            tcl.box(0, 0, 0, 0)
            tcl.lines.append(f"getcell {shapes[kind][0]} child 0 0 parent {x0}um {y0}um")
            for net, px, py, direction in PIN_DRAWERS[drawer](tcl, shapes[kind][1], x0, y0, tile):
                buses.setdefault((index + (direction == "up"), net, direction), []).append((px, py))
        y = bottom + height + 1.0
    field_y.append({slot: y + BUS_PITCH * (order + 1) for order, slot in enumerate(fields[-1])})
    right = max(px for points in buses.values() for px, _ in points)

    # pins drop onto their buses
    def bus_y(field, net, direction):
        placed = field_y[field]
        return placed.get((net, direction), placed.get((net, "both")))

    for (field, net, direction), points in buses.items():
        by = bus_y(field, net, direction)
        for px, py in points:
            tcl.paint("m2", px - PIN_WIDTH / 2, py, px + PIN_WIDTH / 2, by + (0.18 if by > py else -0.18))
            tcl.square("via1", px, by, 0.26)
            tcl.square("m1", px, by, 0.36)

    # horizontal buses in metal1 and vertical trunks in metal2
    reach = {}
    for field, placed in enumerate(field_y):
        for (net, direction), by in placed.items():
            xs = [px for key, points in buses.items() for px, _ in points
                  if key[:2] == (field, net) and by == bus_y(field, net, key[2])] or [right]
            tcl.paint("m1", trunk_x[net] - 0.2, by - BUS_WIDTH / 2, max(xs) + 0.18, by + BUS_WIDTH / 2)
            tcl.via1(trunk_x[net], by)
            reach.setdefault(net, []).append(by)
    for net in nets:
        ys = reach[net]
        low, high = min(ys) - 0.2, max(ys) + 0.2
        tcl.paint("m2", trunk_x[net] - TRUNK_WIDTH / 2, low, trunk_x[net] + TRUNK_WIDTH / 2, high)

        # every net named on its trunk, the ports made in schematic order
        tcl.box(trunk_x[net] - 0.1, (low + high) / 2 - 0.1, trunk_x[net] + 0.1, (low + high) / 2 + 0.1)
        tcl.lines.append(f"label {net} c m2")
        if net in ports:
            tcl.lines.append(f"port make {ports.index(net) + 1}")
            tcl.lines.append("port use " + ("power" if net == "avdd" else
                                            "ground" if net == "avss" else "signal"))

    tcl.lines += ["select top cell", f"save {cell}", f"gds write {cell}.gds"]
    magic(tcl.text(), folder)
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    os.replace(os.path.join(folder, f"{cell}.gds"), gds)
    print(f"wrote {os.path.relpath(gds, ROOT)}")


def wiring(cell):
    """Wiring capacitance of the signal nodes in the netlist of make extract, in fF."""
    capacitors = {}
    with open(os.path.join(ROOT, "build", "pex", f"{cell}.spice")) as handle:
        for line in handle:
            if line[:1] in "cC":
                _, first, second, value = line.split()[:4]
                key = tuple(sorted((first, second)))
                capacitors[key] = capacitors.get(key, 0.0) + spice_number(value) * 1e15
    print(f"{cell} wiring capacitance (fF)")
    print("node      to avss  to avdd  own path and bias lines  other path")
    for prefix in ["out", "in", "gate"]:
        for node in NODES:
            net = f"{prefix}_{node}"
            sums = [0.0, 0.0, 0.0, 0.0]
            for pair, value in capacitors.items():
                if net not in pair or pair[0] == pair[1]:
                    continue
                other = pair[1] if pair[0] == net else pair[0]
                column = {"avss": 0, "avdd": 1}.get(other, 2 if path_of(other) in (1, path_of(net)) else 3)
                sums[column] += value
            print(f"{net:8s} {sums[0]:8.1f} {sums[1]:8.1f} {sums[2]:24.1f} {sums[3]:11.1f}")
    print("coupling between the I and Q paths")
    for pair, value in sorted(capacitors.items()):
        if {path_of(pair[0]), path_of(pair[1])} == {0, 2} and value >= 0.5:
            print(f"  {pair[0]:8s} {pair[1]:8s} {value:6.1f}")


def merge_fingers(text):
    """One device for the parallel fingers of each transistor, as the schematic has it.

    A finger a device made the benches several times slower. Junction areas are shared out so that m times each
    equals the fingers' total, and mult follows m because the kit scales mismatch by mult.
    """
    lines = text.replace("\n+", " ").split("\n")
    groups = {}
    kept = []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "xX" and "fet_" in line):
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        sizes = dict(word.split("=", 1) for word in words[6:])
        key = (frozenset((drain, source)), gate, body, model, sizes["w"], sizes["l"])
        group = groups.setdefault(key, {"drain": min(drain, source), "source": max(drain, source), "count": 0,
                                         "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        swapped = drain != group["drain"]
        group["count"] += 1
        for own, other in (("ad", "as"), ("pd", "ps")):
            first, second = (other, own) if swapped else (own, other)
            group[own] += spice_number(sizes[first])
            group[other] += spice_number(sizes[second])
    # Magic writes devices and capacitors in an order that changes from one extraction to the next, and the kit
    # draws mismatch in netlist order, so both are sorted and renamed to keep every build's netlist the same.
    devices = []
    order = sorted(groups.items(), key=lambda item: (item[0][3], item[0][1], item[1]["drain"], item[1]["source"],
                                                    item[0][2], spice_number(item[0][4]), spice_number(item[0][5])))
    for index, ((_, gate, body, model, width, length), group) in enumerate(order):
        count = group["count"]
        shares = " ".join(f"{name}={group[name] / count:.6g}" for name in ("ad", "pd", "as", "ps"))
        devices.append(f"X{index} {group['drain']} {gate} {group['source']} {body} {model} {shares} "
                       f"w={width} l={length} mult={count} m={count}")
    capacitors = []
    parts = []
    others = []
    for line in kept:
        words = line.split("$")[0].split()
        if words and words[0][0] in "cC" and len(words) == 4:
            first, second = sorted(words[1:3])
            capacitors.append((first, second, spice_number(words[3]), words[3]))
        elif words and words[0][0] in "xX":
            parts.append(words[1:])
        else:
            others.append(line)
    # the last digit of a wiring capacitance also moves between extractions, so values keep five digits
    capacitors = [f"C{index} {first} {second} {farads * 1e15:.5g}f"
                  for index, (first, second, farads, _) in enumerate(sorted(capacitors))]
    parts = [f"XP{index} " + " ".join(words) for index, words in enumerate(sorted(parts))]
    end = next(index for index, line in enumerate(others) if line.lower().startswith(".ends"))
    return "\n".join(others[:end] + parts + capacitors + devices + others[end:])


def spice_number(word):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(word[:-1]) * scale[word[-1].lower()] if word[-1].isalpha() else float(word)


def extract(cell):
    """Magic's extraction of the drawn cell with the fingers of each device merged, into build/pex."""
    folder = os.path.join(ROOT, "build", "pex", cell)
    os.makedirs(folder, exist_ok=True)
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    magic(f"""drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.spice
""", folder)
    with open(os.path.join(folder, f"{cell}.spice")) as handle:
        text = handle.read()

    text = merge_fingers(text)

    with open(os.path.join(ROOT, "build", "xschem", f"{cell}.spice")) as handle:
        wanted = re.search(r"(?m)^\.subckt (.*)$", handle.read())[1].split()
    found = re.search(r"(?m)^\.subckt (.*(?:\n\+.*)*)", text)[1].replace("\n+", " ").split()
    if found != wanted:
        sys.exit(f"{cell}: extracted ports {' '.join(found[1:])} differ from the schematic's")
    path = os.path.join(ROOT, "build", "pex", f"{cell}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def picture(cell):
    import klayout.lay as klay

    # drawing layers only, so the picture stays small
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
    view = klay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", f"{cell}.gds"), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) not in shown:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    box = view.box()
    height = 900
    width = int(height * box.width() / box.height())
    path = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    view.save_image(path, width, height)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def main(argv):
    cells = [arg for arg in argv if not arg.startswith("--")] or list(CELLS)
    for cell in cells:
        if "--extract" in argv:
            extract(cell)
        elif "--wiring" in argv:
            wiring(cell)
        elif "--pictures" in argv:
            picture(cell)
        else:
            draw(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
