#!/usr/bin/env python3
# tafxc_tia schematic generator
#
# Generates xschem/tafxc_tia.sch. Edit the sizes here and rerun, never the .sch itself.

import sys
from pathlib import Path

# junction strips of a multi-finger device, in um
INNER = 0.38
OUTER = 0.34


def junctions(width, fingers):
    """Return as, ad, ps, pd of a device with the source on both outer strips."""
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    if fingers % 2 == 0:
        inner_sources = sources - 2
        area_s = inner_sources * finger * INNER + 2 * finger * OUTER
        perim_s = inner_sources * 2 * (finger + INNER) + 2 * 2 * (finger + OUTER)
        area_d = drains * finger * INNER
        perim_d = drains * 2 * (finger + INNER)
    else:
        area_s = (sources - 1) * finger * INNER + finger * OUTER
        perim_s = (sources - 1) * 2 * (finger + INNER) + 2 * (finger + OUTER)
        area_d = (drains - 1) * finger * INNER + finger * OUTER
        perim_d = (drains - 1) * 2 * (finger + INNER) + 2 * (finger + OUTER)
    return area_s, area_d, perim_s, perim_d


def mos(kind, name, x, y, d, g, s, b, width, length, fingers, note):
    area_s, area_d, perim_s, perim_d = junctions(width, fingers)
    props = (f"name={name}\nl={length:g}u\nw={width:g}u\nng={fingers}\nm=1\n"
             f"as={area_s:.4g}p\nad={area_d:.4g}p\nps={perim_s:.4g}u\npd={perim_d:.4g}u\n"
             f"model=sg13_lv_{kind}\nspiceprefix=X\n"
             'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"')
    return dict(symbol=f"sg13g2_pr/sg13_lv_{kind}.sym", x=x, y=y, props=props, note=note,
                pins={"d": (d, (20, -30 if kind == "nmos" else 30)),
                      "g": (g, (-20, 0)),
                      "s": (s, (20, 30 if kind == "nmos" else -30)),
                      "b": (b, (20, 0))})


def rppd(name, x, y, top, bottom, width, length, note):
    props = f"name={name}\nw={width:g}u\nl={length:g}u\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1"
    return dict(symbol="sg13g2_pr/rppd.sym", x=x, y=y, props=props, note=note,
                pins={"p": (top, (0, -30)), "m": (bottom, (0, 30))})


def cmim(name, x, y, top, bottom, side, note):
    props = f"name={name}\nmodel=cap_cmim\nw={side:g}u\nl={side:g}u\nm=1\nspiceprefix=X"
    return dict(symbol="sg13g2_pr/cap_cmim.sym", x=x, y=y, props=props, note=note,
                pins={"p": (top, (0, -30)), "m": (bottom, (0, 30))})


def wire_cap(name, x, y, net, value):
    props = f"name={name}\nmodel=cparasitic\nC={value}\nspiceprefix=X"
    return dict(symbol="sg13g2_pr/cap_cpara.sym", x=x, y=y, props=props, note="",
                pins={"p": (net, (0, -30)), "m": ("VSS", (0, 30))})


# sizes
PAIR_W = 1200
PAIR_L = 0.4
PAIR_NG = 60
TAIL_W = 384
TAIL_NG = 48
LOAD_W = 20
LOAD_L = 0.5
LOAD_NG = 2
DRIVER_W = 54
DRIVER_NG = 6
SOURCE_W = 120
SOURCE_NG = 12
FIXED_W = 56
FIXED_NG = 4
RF = (3, 14.85)
CF = 45.2
RI = (2, 17.73)
RB = (1, 5.53)
RZ = (1, 1.2)
RL = (1, 19.3)
CC = 22
CBB = 70
CA = 36
CS = 14.09
RG = (0.5, 194)

devices = []
wires = []
labels = []


def half(tag, y0, inp, x1, z1, out, feedback_from):
    """One signal half, left to right: input, baseband capacitor, pair, load, driver, output."""
    n = tag
    devices.extend([
        cmim(f"CB{n}A", 120, y0 + 100, inp, "VSS", CBB, f"baseband capacitor, {CBB}x{CBB} um"),
        cmim(f"CB{n}B", 220, y0 + 100, inp, "VSS", CBB, "second half, 7.4 pF each"),
        rppd(f"RI{n}", 320, y0 + 100, inp, "VSS", *RI, "input cm 0.35 V, 2.33 kohm"),
        wire_cap(f"CWI{n}", 400, y0 + 100, inp, "15f"),
        rppd(f"RF{n}", 460, y0 - 100, "@" + feedback_from, inp, *RF, "Rf 1.3 kohm, centres the gain at slow_hot and fast_cold"),
        cmim(f"CF{n}", 540, y0 - 100, "@" + feedback_from, inp, CF, "Cf 3.1 pF, pole 40 MHz"),
        mos("pmos", f"MP{n}", 640, y0 + 40, x1, inp, "TAIL", "VDD", PAIR_W, PAIR_L, PAIR_NG,
            "gm 11 mS at 0.57 mA, gm/ID 19"),
        mos("nmos", f"MN{n}", 640, y0 + 180, x1, "NG", "VSS", "VSS", LOAD_W, LOAD_L, LOAD_NG,
            "0.27 mA, cm diode through RL"),
        rppd(f"RB{n}", 760, y0 + 180, x1, "VSS", *RB, "bleed 1.5 kohm, quieter than a wider load"),
        rppd(f"RL{n}", 840, y0 + 180, x1, "NG", *RL, "cm sense of the loads, 5.1 kohm"),
        wire_cap(f"CWX{n}", 920, y0 + 180, x1, "10f"),
        rppd(f"RZ{n}", 1000, y0 + 180, x1, z1, *RZ, "nulling resistor, 380 ohm"),
        cmim(f"CC{n}", 1060, y0 + 240, out, z1, CC, "Miller 0.73 pF"),
        mos("nmos", f"MD{n}", 1120, y0 + 180, out, x1, "VSS", "VSS", DRIVER_W, LOAD_L, DRIVER_NG,
            "2.7x the load, 0.8 mA"),
        mos("pmos", f"MO{n}", 1120, y0 + 20, out, f"G{n}", "VDD", "VDD", SOURCE_W, 0.2, SOURCE_NG,
            "push-pull above 1 MHz, dc from cmfb"),
        mos("pmos", f"MF{n}", 1200, y0 + 20, out, "CMC", "VDD", "VDD", FIXED_W, 0.2, FIXED_NG,
            "direct cmfb path, keeps the cm loop fast"),
        cmim(f"CA{n}", 1200, y0 - 100, "@" + x1, f"G{n}", CA, "1.9 pF, couples X to the source gate"),
        rppd(f"RG{n}", 1280, y0 - 100, "@CMC", f"G{n}", *RG, "100 kohm, cmfb into the source gate"),
        rppd(f"RS{n}", 1240, y0 + 180, out, "CMS", 1, 38.42, "cm sense 10 kohm"),
        cmim(f"CS{n}", 1320, y0 + 180, out, "CMS", CS, "sense lead, cm loop zero"),
        wire_cap(f"CWO{n}", 1400, y0 + 180, out, "20f"),
    ])


half("1", 0, "INP", "X1", "Z1", "OUTP", "OUTN")
half("2", 600, "INN", "X2", "Z2", "OUTN", "OUTP")

# bias and common-mode loop, placed below the signal path
YB = 1250
devices.extend([
    mos("pmos", "MPB", 100, YB, "ITIA", "ITIA", "VDD", "VDD", 16, 0.3, 2, "ITIA diode, 50 uA"),
    mos("pmos", "MPT", 640, -260, "TAIL", "TB", "VDD", "VDD", TAIL_W, 0.3, TAIL_NG, "tail 24x ITIA, 1.2 mA"),
    rppd("RTB", 460, -300, "ITIA", "TB", 0.5, 194, "100 kohm with CTB, 0.2 MHz"),
    cmim("CTB", 540, -300, "TB", "VDD", 73, "8 pF, keeps the 24x diode noise off the tail"),
    mos("pmos", "MPR", 260, YB, "VREF", "ITIA", "VDD", "VDD", 8, 0.3, 1, "reference 25 uA"),
    rppd("RR", 280, YB + 150, "VREF", "VSS", 1, 77.11, "25 uA x 20 kohm = 0.5 V"),
    cmim("CR", 360, YB + 150, "VREF", "VSS", 19.95, "0.6 pF"),
    rppd("RRF", 460, YB + 150, "VREF", "VREFF", 0.5, 386, "200 kohm with 4 pF, 200 kHz"),
    cmim("CRF", 560, YB + 150, "VREFF", "VSS", 51.6, "keeps reference noise off the inputs"),
    mos("pmos", "MPN", 700, YB, "NB", "ITIA", "VDD", "VDD", 8, 0.3, 1, "25 uA"),
    mos("nmos", "MNB", 860, YB + 150, "NB", "NB", "VSS", "VSS", 20, 0.5, 2, "nmos bias diode"),
    mos("nmos", "MNT", 1020, YB + 150, "TE", "NB", "VSS", "VSS", 80, 0.5, 8, "cmfb tail 100 uA"),
    mos("nmos", "MNS", 1000, YB, "CMD", "CMS", "TE", "VSS", 48, 0.5, 4, "sensed output cm"),
    mos("nmos", "MNR", 1180, YB, "CMC", "VREFF", "TE", "VSS", 48, 0.5, 4, "reference side"),
    mos("pmos", "MPD1", 1020, YB - 150, "CMD", "CMD", "VDD", "VDD", 12, 0.2, 1, "dummy diode, balance"),
    mos("pmos", "MPD2", 1200, YB - 150, "CMC", "CMC", "VDD", "VDD", 12, 0.2, 1, "1:15 into MO and MF"),
    wire_cap("CWT", 760, -260, "TAIL", "10f"),
    wire_cap("CWC", 1300, YB - 150, "CMC", "5f"),
    wire_cap("CWS", 1300, YB, "CMS", "5f"),
])

# nets drawn as wires, with the lane of each trunk (h: horizontal at y, v: vertical at x)
ROUTED = {
    "INP": ("h", 40), "INN": ("h", 640),
    "X1": ("h", 120), "X2": ("h", 720),
    "Z1": ("h", 300), "Z2": ("h", 900),
    "OUTP": ("h", 100), "OUTN": ("h", 700),
    "TAIL": ("v", 700),
}
PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("iopin", "ITIA")]
PORT_AT = {"INP": (20, 40), "INN": (20, 640), "OUTP": (1480, 100), "OUTN": (1480, 700)}


def pin_points():
    points = {}
    for device in devices:
        for pin, (net, (dx, dy)) in device["pins"].items():
            points.setdefault(net, []).append((device["x"] + dx, device["y"] + dy, device["symbol"], pin))
    return points


def route():
    points = pin_points()
    for net, spots in points.items():
        # a leading @ asks for a label only, for the cross-coupled feedback pins
        if net.startswith("@"):
            for x, y, symbol, pin in spots:
                labels.append((x, y, net[1:]))
            continue
        if net not in ROUTED:
            for x, y, symbol, pin in spots:
                labels.append((x, y, net))
            continue
        axis, lane = ROUTED[net]
        joins = []
        for x, y, symbol, pin in spots:
            if pin == "g":
                stub = (x - 20, y)
                wires.append((x, y, *stub))
                x, y = stub
            if pin == "b":
                labels.append((x, y, net))
                continue
            if axis == "h":
                if y != lane:
                    wires.append((x, y, x, lane))
                joins.append(x)
            else:
                if x != lane:
                    wires.append((x, y, lane, y))
                joins.append(y)
        if net in PORT_AT:
            px, py = PORT_AT[net]
            joins.append(px if axis == "h" else py)
        joins = sorted(set(joins))
        if net not in PORT_AT:
            labels.append((joins[0], lane, net) if axis == "h" else (lane, joins[0], net))
        for first, second in zip(joins, joins[1:]):
            if axis == "h":
                wires.append((first, lane, second, lane))
            else:
                wires.append((lane, first, lane, second))


def text(x, y, body):
    return f"T {{{body}}} {x} {y} 0 0 0.2 0.2 {{}}"


def write(path):
    route()
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, net) in enumerate(PORTS):
        x, y = PORT_AT.get(net, (-200, -300 + 40 * index))
        lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")
    for device in devices:
        lines.append(f"C {{{device['symbol']}}} {device['x']} {device['y']} 0 0 {{{device['props']}}}")
        if device["note"]:
            lines.append(text(device["x"] + 30, device["y"] - 60, device["note"]))
    for x1, y1, x2, y2 in wires:
        lines.append(f"N {x1} {y1} {x2} {y2} {{}}")
    for index, (x, y, net) in enumerate(labels):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index + 1} lab={net}}}")
    lines.append(text(0, -420, "Baseband capacitors to VSS take the common-mode RF current as well, "
                               "because the two LNTA halves carry unequal currents."))
    lines.append(text(0, YB - 250, "bias and output common-mode loop"))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}: {len(devices)} devices, {len(wires)} wires, {len(labels)} labels")


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("tafxc_tia.sch")
    write(target)
