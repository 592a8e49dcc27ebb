#!/usr/bin/env python3
"""Draws gm_array, the unit array of one programmable cell, into a GDS file."""
import sys

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

SLICE = 14.8
SLICES = 10
TOP = 26.6

# rows: bottom edge of each device row's Activ
ROW_TAIL = 1.0
ROW_PAIR = 10.1
ROW_LOAD = 15.6
ROW_PMOS = 21.35
ROW_NMOS = 23.8

# horizontal Metal3 tracks (centres)
# The two inputs, and the two outputs, are kept apart to keep their
# differential coupling small.
TRACK = {
    "inn": 11.1, "inp": 13.6, "outn": 14.85, "outp": 16.65,
    "vcm": 17.25, "vload": 18.45, "vdummy": 19.05, "vtail": 19.65,
    "enb": 23.1, "en": 23.7, "vbn": 24.3, "vbp": 24.9, "vcmfb": 25.5,
}

cell = gdstk.Cell("gm_array")


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def contact_row(x0, x1, y):
    count = int((x1 - x0 + 0.18) // 0.34)
    start = x0 + (x1 - x0 - (0.34 * count - 0.18)) / 2
    for i in range(count):
        cx = start + 0.34 * i + 0.08
        square(CONT, cx, y, 0.08)


def mos(x, y, w, l, gate="left"):
    """One transistor, channel along y; returns the centres of its pads."""
    height = l + 0.68
    rect(ACTIV, x, y, x + w, y + height)
    left, right = (0.47, 0.18) if gate == "left" else (0.18, 0.47)
    rect(GATPOLY, x - left, y + 0.34, x + w + right, y + 0.34 + l)

    # gate contact beside the channel
    mid = y + 0.34 + l / 2
    gx = x - 0.32 if gate == "left" else x + w + 0.32
    if l < 0.3:
        square(GATPOLY, gx, mid, 0.15)
    square(CONT, gx, mid, 0.08)
    rect(METAL1, gx - 0.13, mid - 0.25, gx + 0.13, mid + 0.25)

    # source and drain contact rows
    bottom, top = y + 0.15, y + height - 0.15
    for yc in (bottom, top):
        contact_row(x + 0.07, x + w - 0.07, yc)
        rect(METAL1, x + 0.02, yc - 0.13, x + w - 0.02, yc + 0.13)
    return {"bottom": bottom, "top": top, "gate": (gx, mid)}


def via1(x, y):
    square(VIA1, x, y, 0.095)


def via2(x, y):
    square(VIA2, x, y, 0.095)


def metal2(x, y0, y1):
    low, high = min(y0, y1) - 0.15, max(y0, y1) + 0.15
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    rect(METAL2, x - 0.13, low, x + 0.13, high)


def drop(x, y, net):
    """Metal1 pad at (x, y) to the Metal3 track of net."""
    via1(x, y)
    metal2(x, y, TRACK[net])
    via2(x, TRACK[net])


def track(net, x0, x1):
    rect(METAL3, x0, TRACK[net] - 0.15, x1, TRACK[net] + 0.15)


def label(layer, text, x, y):
    rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def analog_core(x0, unit):
    """Tails, input and dummy pairs and loads of one slice.

    Returns the gate pads of the tails and loads, which the slice type wires.
    """
    # tails under each pair, sources on the vss rail
    tail = mos(x0 + 2.8, ROW_TAIL, 3.0, 8.0)
    dummy_tail = mos(x0 + 10.2, ROW_TAIL, 3.0, 8.0)
    for x in (x0 + 2.8, x0 + 10.2):
        rect(METAL1, x + 0.02, 0.6, x + 2.98, tail["bottom"] + 0.13)

    # input pair (A B B A) and dummy pair (C D D C), 0.75 um fingers
    fingers = []
    for group in (x0 + 1.2, x0 + 8.6):
        for i, side in enumerate(("left", "left", "right", "right")):
            start = group + 1.6 * i
            x = start + 0.47 if side == "left" else start + 0.18
            fingers.append((x, mos(x, ROW_PAIR, 0.75, 4.0, side)))

    # common sources onto the tail drains
    for group, tail_x in ((fingers[:4], x0 + 2.8), (fingers[4:], x0 + 10.2)):
        source = group[0][1]["bottom"]
        rect(METAL1, group[0][0] + 0.02, source - 0.13, group[3][0] + 0.73, source + 0.13)
        rect(METAL1, tail_x + 0.02, tail["top"] - 0.13, tail_x + 2.98, source + 0.13)

    # dummy pair drains to vdd
    drain = fingers[4][1]["top"]
    rect(METAL1, fingers[4][0] + 0.02, drain - 0.13, fingers[7][0] + 0.73, drain + 0.13)
    rect(METAL1, x0 + 11.5, drain - 0.13, x0 + 12.1, 20.6)

    # loads over the input pair: vload, vload, vcm, vcm
    loads = []
    for i, (finger_x, _) in enumerate(fingers[:4]):
        x = finger_x if i < 2 else finger_x + 0.15
        load = mos(x, ROW_LOAD, 0.6, 4.0, "left" if i < 2 else "right")
        loads.append(load)
        rect(METAL1, x + 0.02, load["top"] - 0.13, x + 0.58, 20.6)
        # drain to its finger's drain
        rect(METAL1, x + 0.02, fingers[i][1]["top"] - 0.13, x + 0.58, load["bottom"] + 0.13)
        # outn taps the bridge at its own track, outp rises over the load to its track
        if unit:
            net = "outn" if i in (0, 3) else "outp"
            drop(x + 0.3, TRACK["outn"] if net == "outn" else 15.45, net)

    # load gates joined in pairs
    mid = loads[0]["gate"][1]
    rect(METAL1, loads[0]["gate"][0] - 0.13, mid - 0.15, loads[1]["gate"][0] + 0.13, mid + 0.15)
    rect(METAL1, loads[2]["gate"][0] - 0.13, mid - 0.15, loads[3]["gate"][0] + 0.13, mid + 0.15)

    return tail, dummy_tail, fingers, loads


def unit_slice(x0, index):
    tail, dummy_tail, fingers, loads = analog_core(x0, True)

    # input gates: A and C on inp, B and D on inn
    for i, (_, finger) in enumerate(fingers):
        net = "inp" if i % 4 in (0, 3) else "inn"
        drop(finger["gate"][0], finger["gate"][1], net)

    # tail gates up the spines beside each pair
    for device, spine, net in ((tail, x0 + 0.6, "vtail"), (dummy_tail, x0 + 8.0, "vdummy")):
        gx, gy = device["gate"]
        rect(METAL1, spine - 0.15, gy - 0.15, gx + 0.13, gy + 0.15)
        drop(spine, gy, net)

    # load gates
    drop(loads[0]["gate"][0], loads[0]["gate"][1], "vload")
    drop(loads[2]["gate"][0], loads[2]["gate"][1], "vcm")

    unit_enable(x0, index)

    for net in ("vcm", "vload", "vtail"):
        track(net, x0 + 0.4, x0 + 13.9)
    track("vdummy", x0 + 4.4, x0 + 14.1)
    track("enb", x0 + 0.55, x0 + 12.45)
    track("en", x0 + 0.03, x0 + 14.6)


def unit_enable(x0, index):
    # inverter: en in, enb out
    xa = x0 + 0.5
    invp = mos(xa, ROW_PMOS, 1.0, 0.13)
    invn = mos(xa, ROW_NMOS, 0.5, 0.13)
    rect(METAL1, xa + 0.02, 20.6, xa + 0.98, invp["bottom"] + 0.13)
    rect(METAL1, xa + 0.02, invn["top"] - 0.13, xa + 0.48, 25.9)
    rect(METAL1, xa + 0.02, invp["top"] - 0.13, xa + 0.48, invn["bottom"] + 0.13)
    drop(xa + 0.25, TRACK["enb"], "enb")
    gx = invp["gate"][0]
    via1(gx, invp["gate"][1])
    via1(gx, invn["gate"][1])
    via2(gx, TRACK["en"])
    rect(METAL2, gx - 0.13, invp["gate"][1] - 0.15, gx + 0.13, TOP)
    label(METAL2, "en%d" % index, gx, TOP - 0.2)

    # pass gates: (outer net, bias net, PMOS gate, NMOS gate)
    gates = (("vtail", "vbn", "enb", "en"), ("vdummy", "vbn", "en", "enb"),
             ("vload", "vbp", "enb", "en"), ("vcm", "vcmfb", "enb", "en"))
    for i, (outer, bias, pgate, ngate) in enumerate(gates):
        x = x0 + 2.35 + 2.15 * i
        p = mos(x, ROW_PMOS, 1.0, 1.0, "left")
        n = mos(x, ROW_NMOS, 1.0, 1.0, "right")
        # bias side: PMOS top and NMOS bottom joined, up to its bus
        rect(METAL1, x + 0.02, p["top"] - 0.13, x + 0.98, n["bottom"] + 0.13)
        drop(x + 0.83, 23.45, bias)
        # outer side: PMOS bottom and NMOS top, down to its track
        via1(x + 0.17, p["bottom"])
        drop(x + 0.17, n["top"], outer)
        drop(p["gate"][0], p["gate"][1], pgate)
        drop(n["gate"][0], n["gate"][1], ngate)

    # pull-offs: vload and vcm to vdd, vtail and vdummy to vss
    for x, pull_up, pull_down in ((x0 + 10.95, "vload", "vtail"), (x0 + 13.1, "vcm", "vdummy")):
        p = mos(x, ROW_PMOS, 0.5, 1.0, "left")
        n = mos(x + 0.5, ROW_NMOS, 0.5, 1.0, "right")
        rect(METAL1, x + 0.02, 20.6, x + 0.48, p["bottom"] + 0.13)
        rect(METAL1, x + 0.52, n["top"] - 0.13, x + 0.98, 25.9)
        drop(x + 0.25, p["top"], pull_up)
        drop(x + 0.75, n["bottom"], pull_down)
        drop(p["gate"][0], p["gate"][1], "en")
        drop(n["gate"][0], n["gate"][1], "enb" if pull_down == "vtail" else "en")


def edge_slice(x0):
    """An edge dummy: the same core with every gate railed off."""
    tail, dummy_tail, fingers, loads = analog_core(x0, False)

    # tail gates straight down to the vss rail
    for device in (tail, dummy_tail):
        gx, gy = device["gate"]
        rect(METAL1, gx - 0.13, 0.6, gx + 0.13, gy + 0.25)

    # pair gates and input-pair drains to vss
    gate_y = fingers[0][1]["gate"][1]
    drain_y = fingers[0][1]["top"]
    rect(METAL1, x0 + 0.3, gate_y - 0.15, fingers[7][1]["gate"][0] + 0.13, gate_y + 0.15)
    rect(METAL1, x0 + 0.3, drain_y - 0.13, fingers[3][0] + 0.73, drain_y + 0.13)
    rect(METAL1, x0 + 0.3, 0.6, x0 + 0.6, drain_y + 0.13)

    # load gates to vdd
    gx, gy = loads[3]["gate"]
    rect(METAL1, loads[1]["gate"][0], gy - 0.15, loads[2]["gate"][0], gy + 0.15)
    rect(METAL1, gx - 0.13, gy - 0.25, gx + 0.13, 20.6)

    # the two vss rails joined
    via1(x0 + 8.0, 0.3)
    via1(x0 + 8.0, 26.1)
    rect(METAL2, x0 + 7.87, 0.15, x0 + 8.13, 26.25)


def rails(width):
    # vss below and above, vdd between the PMOS rows, each with its taps
    for y0, y1, tap in ((0.0, 0.6, "p"), (20.5, 21.1, "n"), (25.8, 26.4, "p")):
        rect(METAL1, 0, y0, width, y1)
        rect(ACTIV, 0.1, y0 + 0.1, width - 0.1, y1 - 0.1)
        if tap == "p":
            rect(PSD, 0.07, y0 + 0.07, width - 0.07, y1 - 0.07)
        contact_row(0.2, width - 0.2, (y0 + y1) / 2)

    rect(NWELL, -0.3, 15.25, width + 0.3, 23.34)
    rect(PSD, 0, ROW_LOAD - 0.18, width, ROW_LOAD + 4.68 + 0.18)
    rect(PSD, 0, ROW_PMOS - 0.18, width, ROW_PMOS + 1.68 + 0.18)

    label(METAL1, "vss", 0.3, 0.3)
    label(METAL1, "vdd", 0.3, 20.8)


def main(path):
    width = SLICE * SLICES
    rails(width)
    edge_slice(0.0)
    for index in range(8):
        unit_slice(SLICE * (index + 1), index)
    edge_slice(SLICE * 9)

    for net in ("inp", "inn", "outp", "outn", "vbn", "vbp", "vcmfb"):
        track(net, 0, width)
        label(METAL3, net, 0.3, TRACK[net])

    library = gdstk.Library("gm_array", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_array.gds")
