# Wired xschem sheet writer

"""Draws an xschem sheet from a device list, signal nets as wires and supplies as labels."""

SUPPLIES = ("VDD", "VSS")
PITCH = 200
GROUP_GAP = 160
TRACK_STEP = 20
ROW_GAP = 240

MOS_FORMAT = ('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
              'as=@as ad=@ad ps=@ps pd=@pd"')


def junction(width_um, fingers):
    """Drain and source areas and perimeters of a fingered device, 0.34 um diffusions."""
    finger = width_um / fingers
    source_count = fingers // 2 + 1
    drain_count = (fingers + 1) // 2
    area_s = source_count * finger * 0.34
    area_d = drain_count * finger * 0.34
    perim_s = source_count * (2 * finger + 0.68)
    perim_d = drain_count * (2 * finger + 0.68)
    return (f"as={area_s * 1e-12:.4g} ad={area_d * 1e-12:.4g} "
            f"ps={perim_s * 1e-6:.4g} pd={perim_d * 1e-6:.4g}")


class Device:
    def __init__(self, kind, name, pins, note="", **params):
        self.kind = kind
        self.name = name
        self.pins = pins
        self.note = note
        self.params = params

    def symbol(self):
        p = self.params
        if self.kind in ("nmos", "pmos"):
            model = f"sg13_lv_{self.kind}"
            fingers = p.get("ng", 1)
            return (f"sg13g2_pr/{model}.sym",
                    f"name={self.name} l={p['l']}u w={p['w']}u ng={fingers} m=1 model={model} "
                    f"spiceprefix=X {junction(p['w'], fingers)}\n{MOS_FORMAT}")
        if self.kind == "rppd":
            return ("sg13g2_pr/rppd.sym",
                    f"name={self.name} w={p['w']}u l={p['l']}u model=rppd body=VSS spiceprefix=X b=0 m=1")
        if self.kind == "cmim":
            return ("sg13g2_pr/cap_cmim.sym",
                    f"name={self.name} model=cap_cmim w={p['w']}u l={p['l']}u m=1 spiceprefix=X")
        if self.kind == "cpara":
            return ("sg13g2_pr/cap_cpara.sym",
                    f"name={self.name} model=cparasitic C={p['c']} spiceprefix=X")
        raise ValueError(self.kind)

    def pin_points(self, x, y):
        """(pin, net, px, py, side) with side 'up', 'down' or 'label'."""
        if self.kind in ("nmos", "pmos"):
            top, bottom = ("D", "S") if self.kind == "nmos" else ("S", "D")
            return [(top, self.pins[top], x + 20, y - 30, "up"),
                    ("G", self.pins["G"], x - 20, y, "up"),
                    (bottom, self.pins[bottom], x + 20, y + 30, "down"),
                    ("B", self.pins["B"], x + 20, y, "label")]
        first, second = ("P", "M") if self.kind == "rppd" else ("c0", "c1")
        return [(first, self.pins[first], x, y - 30, "up"),
                (second, self.pins[second], x, y + 30, "down")]



def nmos(name, d, g, s, w, l, ng=1, note="", b="VSS"):
    return Device("nmos", name, {"D": d, "G": g, "S": s, "B": b}, note, w=w, l=l, ng=ng)


def pmos(name, d, g, s, w, l, ng=1, note="", b="VDD"):
    return Device("pmos", name, {"D": d, "G": g, "S": s, "B": b}, note, w=w, l=l, ng=ng)


def res(name, p, m, w, l, note=""):
    return Device("rppd", name, {"P": p, "M": m}, note, w=w, l=l)


def cap(name, top, bottom, w, l, note=""):
    return Device("cmim", name, {"c0": top, "c1": bottom}, note, w=w, l=l)


def wire(name, net, c):
    return Device("cpara", name, {"c0": net, "c1": "VSS"}, c=c)

def pack(spans):
    """Give each (net, lo, hi) a track index so that spans on one track keep 40 apart."""
    ends = []
    result = {}
    for net, lo, hi in sorted(spans, key=lambda s: (s[1], s[2])):
        for index, end in enumerate(ends):
            if end + 40 <= lo:
                ends[index] = hi
                result[net] = index
                break
        else:
            result[net] = len(ends)
            ends.append(hi)
    return result, len(ends)


def write_sheet(path, rows, ports):
    """rows holds (group title, devices) pairs per row, and ports maps each pin net to its symbol."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    wires = []
    label_count = 0

    # place the devices and collect pin stubs per row
    placed = []
    trunk_x = -200
    sides_seen = {}
    row_info = []
    for row_index, row in enumerate(rows):
        x = 0
        stubs = {"up": {}, "down": {}}
        labels = []
        titles = []
        for title, devices in row:
            titles.append((x - 40, title))
            for device in devices:
                placed.append([device, x, row_index])
                for pin, net, px, py, side in device.pin_points(x, 0):
                    if net in SUPPLIES or side == "label":
                        labels.append((px, py, net))
                    else:
                        stubs[side].setdefault(net, []).append((px, py))
                x += PITCH
            x += GROUP_GAP
        row_info.append((row_index, stubs, labels, titles))
        nets_here = set(stubs["up"]) | set(stubs["down"])
        for net in nets_here:
            sides_seen[net] = sides_seen.get(net, 0) + (net in stubs["up"]) + (net in stubs["down"])

    # give a left-margin trunk to every net seen more than once or on a port
    trunk_nets = sorted(n for n, count in sides_seen.items() if count > 1 or n in ports)
    trunk_of = {}
    for net in trunk_nets:
        trunk_of[net] = trunk_x
        trunk_x -= TRACK_STEP

    # lay out the tracks of each row
    y = 0
    row_y_of = {}
    trunk_points = {}
    for row_index, stubs, labels, titles in row_info:
        up_spans = []
        down_spans = []
        for side, spans in (("up", up_spans), ("down", down_spans)):
            for net, points in stubs[side].items():
                xs = [p[0] for p in points]
                lo = trunk_of[net] if net in trunk_of else min(xs)
                spans.append((net, lo, max(xs)))
        up_index, up_count = pack(up_spans)
        down_index, down_count = pack(down_spans)
        row_y = y + 80 + up_count * TRACK_STEP
        row_y_of[row_index] = row_y
        for side, spans, index in (("up", up_spans, up_index), ("down", down_spans, down_index)):
            for net, lo, hi in spans:
                if side == "up":
                    track_y = row_y - 60 - index[net] * TRACK_STEP
                else:
                    track_y = row_y + 60 + index[net] * TRACK_STEP
                if hi > lo:
                    wires.append((lo, track_y, hi, track_y, net))
                for px, py in stubs[side][net]:
                    wires.append((px, py + row_y, px, track_y, net))
                label_count += 1
                label_x = stubs[side][net][0][0]
                lines.append(f"C {{lab_wire.sym}} {label_x} {track_y} 0 0 {{name=l{label_count} lab={net}}}")
                if net in trunk_of:
                    trunk_points.setdefault(net, []).append(track_y)
        for px, py, net in labels:
            label_count += 1
            lines.append(f"C {{lab_pin.sym}} {px} {py + row_y} 0 1 {{name=l{label_count} lab={net}}}")
        for tx, title in titles:
            lines.append(f"T {{{title}}} {tx} {row_y - 100 - up_count * TRACK_STEP} 0 0 0.4 0.4 {{}}")
        y = row_y + 80 + down_count * TRACK_STEP + ROW_GAP

    # draw the trunks and the ports, pins first and in port order
    pin_lines = []
    for order, (net, symbol) in enumerate(ports.items()):
        if net in SUPPLIES:
            pin_lines.append((order, f"C {{{symbol}.sym}} {trunk_x - 120} {-40 * order} 0 0 {{name=p{order} lab={net}}}"))
    for net in trunk_nets:
        points = sorted(trunk_points.get(net, []))
        tx = trunk_of[net]
        if net in ports:
            port_y = -40 - 40 * trunk_nets.index(net)
            points = [port_y] + points
            symbol = ports[net]
            pin_lines.append((list(ports).index(net), f"C {{{symbol}.sym}} {tx} {port_y} 0 0 "
                              f"{{name=p{list(ports).index(net)} lab={net}}}"))
        if len(points) > 1:
            wires.append((tx, points[0], tx, points[-1], net))

    # write pins, devices, notes and wires
    lines[6:6] = [text for _, text in sorted(pin_lines)]
    for device, dx, row_index in placed:
        dy = row_y_of[row_index]
        symbol, props = device.symbol()
        lines.append(f"C {{{symbol}}} {dx} {dy} 0 0 {{{props}}}")
        if device.note:
            lines.append(f"T {{{device.note}}} {dx + 30} {dy + 36} 0 0 0.18 0.18 {{}}")
    for x1, y1, x2, y2, net in wires:
        lines.append(f"N {x1} {int(y1)} {x2} {int(y2)} {{lab={net}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{path}: {len(placed)} devices, {len(wires)} wires, {len(trunk_nets)} trunks")
    return placed
