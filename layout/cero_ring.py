#!/usr/bin/env python3
"""Draws the CERO ring core (seven cero_cell, end dummies, buffers and clock driver) into a GDS file."""

import argparse
import math
from pathlib import Path

import gdstk

# device sizes, as in circuits/cero_cell.spice and circuits/cero_ring.spice
W = 0.42
L_INPUT = 0.25
L_SWITCH = 0.25
L_FEED = 0.15
L_LATCH = 0.5
L_RESET_N = 0.15
L_RESET_P = 0.5
L_DUMMY = 0.5
L_BUFFER = 1.0
L_DRIVER = 0.18
W_DRIVER_P = 0.84
W_DRIVER_N = 0.42

# row plan
STAGES = 7
# stage at each place along the row: folded, so that every stage wire, the twist too, spans one or two cells
ORDER = [4, 3, 5, 2, 6, 1, 7]
DUMMY_WIDTH = 2.2
MARGIN = 0.165  # from the cell's left side to its first strip
FEED_GAP = 0.6
PIN_OFFSET = 0.25
GRID = 0.05

# GDS layers of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET1_LABEL = (68, 5)

# rules (um)
CONTACT = 0.17
CONTACT_SD = 0.29  # diffusion for one contact, gate to gate or gate to strip end
OPEN_SD = 0.30  # uncontacted diffusion between two gates
ENDCAP = 0.13
LI_END = 0.08
LI_PAD_END = 0.085
DIFF_SPACE = 0.27
POLY_HEAD = 0.05
POLY_HEAD_END = 0.08
IMPLANT = 0.125
WELL_TAP = 0.18
NPC_CONTACT = 0.1
MCON_END = 0.06
MET1_BUS = 0.23
MET1_TRACK = 0.29
MET1_PAD = 0.32
MET2_PAD_LONG = 0.37
MET2_PAD_SHORT = 0.28
VIA_SIZE = 0.15
VIA2_SIZE = 0.2
VIA3_SIZE = 0.2
MET3_WIDTH = 0.34
MET3_VIA_END = 0.2
MET4_WIDTH = 0.34
MET4_PITCH = 0.64
MET4_END = 0.2
TRACK_GAP = 0.6
ROW_PITCH = 2 * MET4_PITCH
TRACK_SHIELD_END = 0.5
TIE_CLEARANCE = 0.7
TIE_PITCH = 8.0
CROSSING_PITCH = 1.5
SHIELD_OVERHANG = 0.2
SHIELD_VIA_PITCH = 0.96
RAIL = 0.48
TAP_HEIGHT = 0.29
TAP_LI = 0.25
TAP_CONTACT_PITCH = 0.48

# heights of the rows, bottom to top
# A bias spine has only its own rail, a guard line on that rail and its feed gates beside it, under a met2
# shield tied to the rail. Wires that cross a spine (stage wires, switch and reset gates) go over the shield
# on met3. vbiasn and vbiasp come from megohms, and a kick from a switching net takes microseconds to settle.
Y_EN_RB = 0.0
Y_VSS = Y_EN_RB + MET1_TRACK / 2 + 0.16 + RAIL / 2
Y_VBIASN = Y_VSS + 0.6
Y_HEAD_N = Y_VBIASN + 0.85  # switch and reset gate contacts between strip and spine
Y_NSTRIP = Y_HEAD_N + 0.35
Y_LOWER = Y_NSTRIP + W + 0.70
Y_UPPER = Y_LOWER + 0.44
Y_PSTRIP = Y_UPPER + 0.70
Y_HEAD_P = Y_PSTRIP + W + 0.35
Y_VBIASP = Y_HEAD_P + 0.85
Y_VDD = Y_VBIASP + 0.6
Y_EN_R = Y_VDD + RAIL / 2 + 0.16 + MET1_TRACK / 2
Y_WELL = (Y_LOWER + Y_UPPER) / 2
Y_TRACK_TOP = Y_VDD + 0.9  # over the switch buses
Y_TRACK_BOTTOM = Y_LOWER - (Y_TRACK_TOP - Y_UPPER)  # as far below the lower pins as the top tracks are above the upper ones

SPINES = {"vbiasn": (Y_VBIASN, Y_VSS), "vbiasp": (Y_VBIASP, Y_VDD)}
GUARDS = {"vss": (Y_VBIASN + Y_HEAD_N) / 2, "vdd": (Y_VBIASP + Y_HEAD_P) / 2}
SWITCHES = {"en_rb": Y_EN_RB, "en_r": Y_EN_R}
BUSES = {**{name: y for name, (y, _) in SPINES.items()}, **SWITCHES}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mcon(cell, x, y):
    square(cell, MCON, x, y, CONTACT)


def via(cell, x, y):
    square(cell, VIA, x, y, VIA_SIZE)


def via_up(cell, x, y):
    """Met1 to met3 at one place: via, a met2 pad and via2."""
    via(cell, x, y)
    box(cell, MET2, x - MET2_PAD_LONG / 2, y - MET2_PAD_SHORT / 2, x + MET2_PAD_LONG / 2, y + MET2_PAD_SHORT / 2)
    square(cell, VIA2, x, y, VIA2_SIZE)


def met3_drop(cell, x, y0, y1):
    down, up = sorted((y0, y1))
    box(cell, MET3, x - MET3_WIDTH / 2, down - MET3_VIA_END, x + MET3_WIDTH / 2, up + MET3_VIA_END)


def strip(items, x):
    """Gate spans and contact centres along a diffusion strip, from its left end.

    A name is a contacted source or drain, None an uncontacted one, (name, length) a gate and a number
    that much more bare diffusion.
    """
    gates, contacts, start = {}, [], x
    for item in items:
        if isinstance(item, float):
            x += item
        elif isinstance(item, tuple):
            name, length = item
            gates[name] = (x, x + length)
            x += length
        elif item:
            contacts.append((item, x + CONTACT_SD / 2))
            x += CONTACT_SD
        else:
            x += OPEN_SD
    return gates, contacts, (start, x)


def draw_strip(cell, items, x, y, width=W):
    gates, contacts, (left, right) = strip(items, x)
    box(cell, DIFF, left, y, right, y + width)
    rows = contact_rows(y, width)
    for _, cx in contacts:
        for cy in rows:
            square(cell, LICON, cx, cy, CONTACT)
        box(cell, LI, cx - CONTACT / 2, rows[0] - CONTACT / 2 - LI_END, cx + CONTACT / 2, rows[-1] + CONTACT / 2 + LI_END)
    return gates, dict(contacts), contacts


def contact_rows(y, width):
    """Licon heights in a contact; their li stays inside the strip, so that the rows beside it keep their space."""
    pitch = 2 * CONTACT
    count = int((width - 2 * LI_END - CONTACT) / pitch + 1e-6) + 1
    first = y + width / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def gate_poly(cell, span, y0, y1):
    box(cell, POLY, span[0], y0, span[1], y1)


def poly_contact(cell, span, y, offset=0.0):
    """Licon and li pad on a gate's poly at height y; offset moves the contact off a short gate."""
    centre = (span[0] + span[1]) / 2 + offset
    head_x = CONTACT / 2 + POLY_HEAD
    head_y = CONTACT / 2 + POLY_HEAD_END
    if span[1] - span[0] < 2 * head_x or offset:
        box(cell, POLY, min(span[0], centre - head_x), y - head_y, max(span[1], centre + head_x), y + head_y)
    square(cell, LICON, centre, y, CONTACT)
    box(cell, LI, centre - CONTACT / 2, y - CONTACT / 2 - LI_PAD_END, centre + CONTACT / 2, y + CONTACT / 2 + LI_PAD_END)
    return centre


def li_column(cell, x, y0, y1):
    box(cell, LI, x - CONTACT / 2, y0, x + CONTACT / 2, y1)


def met1_line(cell, x0, x1, y, height):
    box(cell, MET1, x0 - CONTACT / 2 - MCON_END, y - height / 2, x1 + CONTACT / 2 + MCON_END, y + height / 2)


def met1_pad(cell, x, y):
    box(cell, MET1, x - MET1_PAD / 2, y - MET1_TRACK / 2, x + MET1_PAD / 2, y + MET1_TRACK / 2)


def shield(cell, width, spine_y, rail_y):
    """Met2 over a spine, tied down to its rail."""
    sign = 1 if spine_y > rail_y else -1
    edge = spine_y + sign * (MET1_BUS / 2 + SHIELD_OVERHANG)
    box(cell, MET2, 0, rail_y - sign * (VIA_SIZE / 2 + 0.085), width, edge)
    count = int((width - 0.6) / SHIELD_VIA_PITCH) + 1
    first = (width - (count - 1) * SHIELD_VIA_PITCH) / 2
    for index in range(count):
        via(cell, first + index * SHIELD_VIA_PITCH, rail_y)


def rails(cell, width, buses=True):
    """Supply rails with their taps, the horizontal buses, wells and implants, across the whole cell."""
    for y, tap_implant in ((Y_VSS, PSDM), (Y_VDD, NSDM)):
        box(cell, TAP, 0, y - TAP_HEIGHT / 2, width, y + TAP_HEIGHT / 2)
        box(cell, tap_implant, 0, y - TAP_HEIGHT / 2 - IMPLANT, width, y + TAP_HEIGHT / 2 + IMPLANT)
        box(cell, LI, 0, y - TAP_LI / 2, width, y + TAP_LI / 2)
        box(cell, MET1, 0, y - RAIL / 2, width, y + RAIL / 2)
        count = int((width - 0.2) / TAP_CONTACT_PITCH)
        first = (width - (count - 1) * TAP_CONTACT_PITCH) / 2
        for index in range(count):
            square(cell, LICON, first + index * TAP_CONTACT_PITCH, y, CONTACT)
            mcon(cell, first + index * TAP_CONTACT_PITCH, y)
    if buses:
        for y, rail_y in SPINES.values():
            box(cell, MET1, 0, y - MET1_BUS / 2, width, y + MET1_BUS / 2)
            shield(cell, width, y, rail_y)
        for y in GUARDS.values():
            box(cell, MET1, 0, y - MET1_BUS / 2, width, y + MET1_BUS / 2)
        for y in SWITCHES.values():
            box(cell, MET1, 0, y - MET1_TRACK / 2, width, y + MET1_TRACK / 2)
    box(cell, NWELL, 0, Y_WELL, width, Y_VDD + TAP_HEIGHT / 2 + WELL_TAP)
    box(cell, NSDM, 0, Y_NSTRIP - IMPLANT, width, Y_NSTRIP + W + IMPLANT)
    box(cell, PSDM, 0, Y_PSTRIP - IMPLANT, width, Y_PSTRIP + W + IMPLANT)
    box(cell, NPC, 0, Y_LOWER - CONTACT / 2 - NPC_CONTACT, width, Y_UPPER + CONTACT / 2 + NPC_CONTACT)


def bus_npc(cell, width):
    box(cell, NPC, 0, Y_VBIASN - CONTACT / 2 - NPC_CONTACT, width, Y_HEAD_N + CONTACT / 2 + NPC_CONTACT)
    box(cell, NPC, 0, Y_HEAD_P - CONTACT / 2 - NPC_CONTACT, width, Y_VBIASP + CONTACT / 2 + NPC_CONTACT)


def draw_cero_cell(library):
    """One delay cell. Returns the cell, its width, its ring pins (name -> (x, y) of the via stack to met3) and
    the places of its own met3 drops."""
    cell = library.new_cell("cero_cell")
    x = MARGIN
    # Bare diffusion beside each feed gate where it faces a latch gate keeps the bias coupling into the
    # outputs low. Magic couples poly to poly across diffusion, falling off about as 1/d.
    p_a = ["outb", ("mrp", L_RESET_P), "vdd", ("m1a", L_INPUT), "pa", ("m2a", L_LATCH), "outb", FEED_GAP,
           ("mcpa", L_FEED), None, ("swa", L_SWITCH), "pa"]
    n_a = ["vss", ("m4a", L_INPUT), "na", ("m3a", L_LATCH), "outb", FEED_GAP, ("mcna", L_FEED), "na"]
    p_b = ["pb", ("swb", L_SWITCH), None, ("mcpb", L_FEED), FEED_GAP, "out", ("m2b", L_LATCH), "pb",
           ("m1b", L_INPUT), "vdd"]
    n_b = ["nb", ("mcnb", L_FEED), FEED_GAP, "out", ("m3b", L_LATCH), "nb", ("m4b", L_INPUT), "vss",
           ("mrn", L_RESET_N), "out"]

    # half a from the left, half b as its mirror about the cell's centre
    p_a_gates, _, (_, p_a_end) = strip(p_a, x)
    n_a_start = p_a_gates["m1a"][0] - CONTACT_SD
    n_a_end = strip(n_a, n_a_start)[2][1]
    centre = p_a_end + DIFF_SPACE / 2
    p_b_start = 2 * centre - p_a_end
    n_b_start = 2 * centre - n_a_end
    p_b_end, n_b_end = strip(p_b, p_b_start)[2][1], strip(n_b, n_b_start)[2][1]
    width = math.ceil((max(p_b_end, n_b_end) + MARGIN) / GRID - 1e-6) * GRID
    rails(cell, width)
    bus_npc(cell, width)

    gates, contacts = {}, {}
    for items, start, y, half in ((p_a, x, Y_PSTRIP, "a"), (n_a, n_a_start, Y_NSTRIP, "a"),
                                  (p_b, p_b_start, Y_PSTRIP, "b"), (n_b, n_b_start, Y_NSTRIP, "b")):
        found, _, listed = draw_strip(cell, items, start, y)
        gates.update(found)
        contacts[y, half] = listed

    def contact(y, half, net, which=0):
        return [cx for name, cx in contacts[y, half] if name == net][which]

    p_top, p_bottom = Y_PSTRIP + W + ENDCAP, Y_PSTRIP - ENDCAP
    n_top, n_bottom = Y_NSTRIP + W + ENDCAP, Y_NSTRIP - ENDCAP

    # gates shared by a pfet and an nfet (m1a with m4a, m2a with m3a and so on), heads in the middle
    for name in ("m1a", "m2a", "m2b", "m1b"):
        gate_poly(cell, gates[name], n_bottom, p_top)
    x_in = poly_contact(cell, gates["m1a"], Y_UPPER)
    x_out_gate = poly_contact(cell, gates["m2a"], Y_UPPER)
    x_outb_gate = poly_contact(cell, gates["m2b"], Y_LOWER)
    x_inb = poly_contact(cell, gates["m1b"], Y_LOWER)
    for px, py in ((x_in, Y_UPPER), (x_out_gate, Y_UPPER), (x_outb_gate, Y_LOWER), (x_inb, Y_LOWER)):
        mcon(cell, px, py)

    # pfet-only gates: feeds and series devices on the vbiasp spine, the reset head short of it
    heads = {}
    for name, y in (("mrp", Y_HEAD_P), ("mcpa", Y_VBIASP), ("swa", Y_VBIASP), ("mcpb", Y_VBIASP), ("swb", Y_VBIASP)):
        gate_poly(cell, gates[name], p_bottom, y + CONTACT / 2 + POLY_HEAD_END)
        heads[name] = poly_contact(cell, gates[name], y)
        mcon(cell, heads[name], y)

    # nfet-only gates, the same below; the short reset gate has its contact moved off to the right, clear
    # of the vss column
    for name, y, offset in (("mcna", Y_VBIASN, 0.0), ("mcnb", Y_VBIASN, 0.0), ("mrn", Y_HEAD_N, 0.2)):
        gate_poly(cell, gates[name], y - CONTACT / 2 - POLY_HEAD_END, n_top)
        heads[name] = poly_contact(cell, gates[name], y, offset)
        mcon(cell, heads[name], y)

    # reset gates over the spines to their buses on met3
    met1_pad(cell, heads["mrp"], Y_HEAD_P)
    met1_pad(cell, heads["mrn"], Y_HEAD_N)
    for x_head, y_head, bus in ((heads["mrp"], Y_HEAD_P, "en_r"), (heads["mrn"], Y_HEAD_N, "en_rb")):
        via_up(cell, x_head, y_head)
        via_up(cell, x_head, SWITCHES[bus])
        met3_drop(cell, x_head, y_head, SWITCHES[bus])

    # supplies, with the guard lines tied on the way
    for half in "ab":
        li_column(cell, contact(Y_PSTRIP, half, "vdd"), Y_PSTRIP + 0.2, Y_VDD)
        li_column(cell, contact(Y_NSTRIP, half, "vss"), Y_VSS, Y_NSTRIP + 0.2)
        mcon(cell, contact(Y_PSTRIP, half, "vdd"), GUARDS["vdd"])
        mcon(cell, contact(Y_NSTRIP, half, "vss"), GUARDS["vss"])

    # outputs: pfet and nfet drains joined by an li column, the reset drains by an li strap
    x_outb = contact(Y_PSTRIP, "a", "outb", 1)
    x_outn = contact(Y_PSTRIP, "b", "out")
    li_column(cell, x_outb, Y_NSTRIP + 0.2, Y_PSTRIP + 0.2)
    li_column(cell, x_outn, Y_NSTRIP + 0.2, Y_PSTRIP + 0.2)
    strap_p = Y_PSTRIP - 2 * CONTACT
    x_reset_p = contact(Y_PSTRIP, "a", "outb", 0)
    li_column(cell, x_reset_p, strap_p, Y_PSTRIP + 0.2)
    box(cell, LI, x_reset_p - CONTACT / 2, strap_p, x_outb + CONTACT / 2, strap_p + CONTACT)
    strap_n = Y_NSTRIP + W + CONTACT
    x_reset_n = contact(Y_NSTRIP, "b", "out", 1)
    li_column(cell, x_reset_n, Y_NSTRIP + 0.2, strap_n + CONTACT)
    box(cell, LI, x_outn - CONTACT / 2, strap_n, x_reset_n + CONTACT / 2, strap_n + CONTACT)

    # internal nodes pa, pb, na, nb: both ends of each on a met1 strap over its strip
    for y, half, net in ((Y_PSTRIP, "a", "pa"), (Y_PSTRIP, "b", "pb"), (Y_NSTRIP, "a", "na"), (Y_NSTRIP, "b", "nb")):
        ends = [cx for name, cx in contacts[y, half] if name == net]
        for cx in ends:
            mcon(cell, cx, y + W / 2)
        met1_line(cell, min(ends), max(ends), y + W / 2, MET1_BUS)

    # cross-coupled latch: out to the outb-half latch gates, outb to the out-half latch gates
    met1_line(cell, x_out_gate, x_outn, Y_UPPER, MET1_TRACK)
    mcon(cell, x_outn, Y_UPPER)
    met1_line(cell, x_outb, x_outb_gate, Y_LOWER, MET1_TRACK)
    mcon(cell, x_outb, Y_LOWER)

    # ring pins, each a via stack up to met3; out and outb sit just off the latch gates, clear of the feed
    # gates
    met1_pad(cell, x_in, Y_UPPER)
    met1_pad(cell, x_inb, Y_LOWER)
    x_out_pin = x_out_gate + PIN_OFFSET
    x_outb_pin = x_outb_gate - PIN_OFFSET
    pins = {"in": (x_in, Y_UPPER), "inb": (x_inb, Y_LOWER), "out": (x_out_pin, Y_UPPER), "outb": (x_outb_pin, Y_LOWER)}
    for px, py in pins.values():
        via_up(cell, px, py)
    return cell, width, pins, [heads["mrp"], heads["mrn"]]


def draw_dummy(library):
    """Dummy pfets and nfets with every terminal on their rail, so that the end cells see neighbours."""
    cell = library.new_cell("cero_dummy")
    rails(cell, DUMMY_WIDTH)
    bus_npc(cell, DUMMY_WIDTH)
    items = ["s", ("g1", L_DUMMY), "s", ("g2", L_DUMMY), "s"]
    length = strip(items, 0)[2][1]
    start = (DUMMY_WIDTH - length) / 2
    for y, rail_y, head_y, top, guard_y in ((Y_PSTRIP, Y_VDD, Y_VBIASP, True, GUARDS["vdd"]),
                                            (Y_NSTRIP, Y_VSS, Y_VBIASN, False, GUARDS["vss"])):
        gates, _, listed = draw_strip(cell, items, start, y)
        for _, cx in listed:
            li_column(cell, cx, min(y + 0.2, rail_y), max(y + 0.2, rail_y))
            mcon(cell, cx, guard_y)
        for index, span in enumerate(gates.values()):
            if top:
                gate_poly(cell, span, y - ENDCAP, head_y + CONTACT / 2 + POLY_HEAD_END)
            else:
                gate_poly(cell, span, head_y - CONTACT / 2 - POLY_HEAD_END, y + W + ENDCAP)
            centre = poly_contact(cell, span, head_y)
            tie = listed[index][1]
            box(cell, LI, tie, head_y - CONTACT / 2, centre, head_y + CONTACT / 2)
    return cell


def draw_output(library):
    """Buffers on o7 and o7b, and the clock driver on ob. Returns the cell, its width, its input pins and clk."""
    cell = library.new_cell("cero_out")
    buffers = ["ob", ("ga", L_BUFFER), "vdd", ("gb", L_BUFFER), "obb"]
    driver_p = ["vdd", ("gd", L_DRIVER), "clk"]
    driver_n = ["vss", ("gd", L_DRIVER), "clk"]
    x_buffers = MARGIN
    x_driver = strip(buffers, x_buffers)[2][1] + 0.4
    width = math.ceil((strip(driver_p, x_driver)[2][1] + MARGIN) / GRID - 1e-6) * GRID
    rails(cell, width, buses=False)

    gates, p_buffers, _ = draw_strip(cell, buffers, x_buffers, Y_PSTRIP)
    _, n_buffers, _ = draw_strip(cell, ["ob", ("ga", L_BUFFER), "vss", ("gb", L_BUFFER), "obb"], x_buffers, Y_NSTRIP)
    driver, p_driver, _ = draw_strip(cell, driver_p, x_driver, Y_PSTRIP, W_DRIVER_P)
    _, n_driver, _ = draw_strip(cell, driver_n, x_driver, Y_NSTRIP, W_DRIVER_N)
    gates.update(driver)
    box(cell, PSDM, x_driver - IMPLANT - 0.05, Y_PSTRIP - IMPLANT, width, Y_PSTRIP + W_DRIVER_P + IMPLANT)

    for name in ("ga", "gb"):
        gate_poly(cell, gates[name], Y_NSTRIP - ENDCAP, Y_PSTRIP + W + ENDCAP)
    gate_poly(cell, gates["gd"], Y_NSTRIP - ENDCAP, Y_PSTRIP + W_DRIVER_P + ENDCAP)

    li_column(cell, p_buffers["vdd"], Y_PSTRIP + 0.2, Y_VDD)
    li_column(cell, p_driver["vdd"], Y_PSTRIP + 0.2, Y_VDD)
    li_column(cell, n_buffers["vss"], Y_VSS, Y_NSTRIP + 0.2)
    li_column(cell, n_driver["vss"], Y_VSS, Y_NSTRIP + 0.2)
    for net in ("ob", "obb"):
        li_column(cell, p_buffers[net], Y_NSTRIP + 0.2, Y_PSTRIP + 0.2)
    li_column(cell, p_driver["clk"], Y_NSTRIP + 0.2, Y_PSTRIP + 0.2)

    # ob to the driver's gate
    x_gd = poly_contact(cell, gates["gd"], Y_UPPER, -0.2)
    mcon(cell, x_gd, Y_UPPER)
    mcon(cell, p_buffers["ob"], Y_UPPER)
    met1_line(cell, p_buffers["ob"], x_gd, Y_UPPER, MET1_TRACK)

    pins = {}
    for name, net in (("ga", "o7"), ("gb", "o7b")):
        px = poly_contact(cell, gates[name], Y_LOWER)
        mcon(cell, px, Y_LOWER)
        met1_pad(cell, px, Y_LOWER)
        via_up(cell, px, Y_LOWER)
        pins[net] = (px, Y_LOWER)

    clk = (p_driver["clk"], Y_LOWER)
    mcon(cell, *clk)
    met1_pad(cell, *clk)
    return cell, width, pins, clk


def ring_wires(pins, crossings):
    """Stage-to-stage wires, out to the next stage's in above the row and outb to its inb below it. Each wire
    is its node's name, its side and its drops.

    The twist from stage 7 to stage 1 is made in the dummy beside stage 7 (crossings, one x for o7 and one
    for o7b), where each of the two wires goes through the row on met3 to the other side. Stage 1 then sees
    its input drops beside its output drops, as every other stage does; with the twist at its pins, the
    return took less than half the coupling of the other stages. The buffers hang on the wires below the row.
    """
    wires = []
    for stage in range(1, STAGES):
        following = stage + 1
        wires.append((f"o{stage}", 1, [pins[stage, "out"], pins[following, "in"]]))
        wires.append((f"o{stage}b", -1, [pins[stage, "outb"], pins[following, "inb"]]))
    last = f"o{STAGES}"
    out_cross, outb_cross = ((x, Y_WELL) for x in crossings)
    wires.append((last, 1, [pins[STAGES, "out"], out_cross]))
    wires.append((last, -1, [out_cross, pins[1, "inb"], pins["buffer", "o7"]]))
    wires.append((last + "b", -1, [pins[STAGES, "outb"], outb_cross, pins["buffer", "o7b"]]))
    wires.append((last + "b", 1, [outb_cross, pins[1, "in"]]))
    return wires


def place_tracks(wires):
    """Row and span of each wire's track, the lowest free row on its side, in order of the left ends. A track
    spans only its own drops."""
    placed, row_ends = {}, {1: [], -1: []}
    for index in sorted(range(len(wires)), key=lambda index: min(x for x, _ in wires[index][2])):
        _, side, drops = wires[index]
        low = min(x for x, _ in drops) - MET4_END
        high = max(x for x, _ in drops) + MET4_END
        ends = row_ends[side]
        row = next((row for row, end in enumerate(ends) if end + TRACK_GAP <= low + 1e-6), len(ends))
        ends[row:row + 1] = [high]
        placed[index] = (row, low, high)
    return placed


def track_y(side, row):
    return Y_TRACK_TOP + row * ROW_PITCH if side > 0 else Y_TRACK_BOTTOM - row * ROW_PITCH


def merged(spans, gap):
    joined = []
    for low, high in sorted(spans):
        if joined and low <= joined[-1][1] + gap:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return joined


def overlap(first, second):
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if min(b, d) > max(a, c)]


def shield_spans(tracks, rows):
    """Met4 shield between rows row and row + 1, wherever a track runs on each side of it, a little past
    their ends."""
    spans = {}
    for row in range(rows - 1):
        below = merged([(low, high) for track_row, low, high in tracks if track_row <= row], 0)
        above = merged([(low, high) for track_row, low, high in tracks if track_row > row], 0)
        wide = [(low - TRACK_SHIELD_END, high + TRACK_SHIELD_END) for low, high in overlap(below, above)]
        spans[row] = merged(wide, 2 * TRACK_SHIELD_END)
    return spans


def tie_places(low, high, taken, limits):
    """Places along a shield for its met3 ties to the rail, clear of every other drop on its side. A shield
    with no room for one is drawn on to the nearest place that has. Returns the places and the shield's ends."""
    def free(x):
        return limits[0] <= x <= limits[1] and all(abs(x - other) >= TIE_CLEARANCE for other in taken)

    places = []
    for step in range(int((high - low - 0.6) / GRID) + 1):
        x = round(low + 0.3 + step * GRID, 3)
        if free(x) and (not places or x - places[-1] >= TIE_PITCH):
            places.append(x)
    if places:
        return places, low, high
    for step in range(1, 200):
        for x in (round(low + 0.3 - step * GRID, 3), round(high - 0.3 + step * GRID, 3)):
            if free(x):
                return [x], min(low, x - 0.3), max(high, x + 0.3)
    raise ValueError(f"no room for a shield tie near {low:.2f} to {high:.2f}")


def draw_ring(path):
    library = gdstk.Library("cero_ring", unit=1e-6, precision=5e-9)
    cero_cell, pitch, cell_pins, cell_drops = draw_cero_cell(library)
    dummy = draw_dummy(library)
    output, output_width, output_pins, clk = draw_output(library)
    top = library.new_cell("cero_ring")

    # the row: dummy, seven cells in folded order, dummy, buffers
    x = 0.0
    top.add(gdstk.Reference(dummy, (x, 0)))
    x += DUMMY_WIDTH
    pins, taken = {}, {1: [], -1: []}
    for place, stage in enumerate(ORDER):
        origin = x + place * pitch
        top.add(gdstk.Reference(cero_cell, (origin, 0)))
        for name, (px, py) in cell_pins.items():
            pins[stage, name] = (origin + px, py)
        taken[1].append(origin + cell_drops[0])
        taken[-1].append(origin + cell_drops[1])
    x += STAGES * pitch
    top.add(gdstk.Reference(dummy, (x, 0)))
    crossings = (x + DUMMY_WIDTH / 2 - CROSSING_PITCH / 2, x + DUMMY_WIDTH / 2 + CROSSING_PITCH / 2)
    x += DUMMY_WIDTH
    spine_end = x
    top.add(gdstk.Reference(output, (x, 0)))
    for net, (px, py) in output_pins.items():
        pins["buffer", net] = (x + px, py)
    clk = (x + clk[0], clk[1])
    width = x + output_width

    # the well and the tap implants reach past the row's two ends
    for end, sign in ((0.0, -1), (width, 1)):
        box(top, NWELL, end, Y_WELL, end + sign * WELL_TAP, Y_VDD + TAP_HEIGHT / 2 + WELL_TAP)
        for y, implant in ((Y_VSS, PSDM), (Y_VDD, NSDM)):
            box(top, implant, end, y - TAP_HEIGHT / 2 - IMPLANT, end + sign * IMPLANT, y + TAP_HEIGHT / 2 + IMPLANT)

    # stage wires on met4 with met3 drops from the pins, out wires above the row and outb wires below it
    wires = ring_wires(pins, crossings)
    placed = place_tracks(wires)
    for _, side, drops in wires:
        taken[side] += [px for px, _ in drops]
    for index, (row, low, high) in placed.items():
        _, side, drops = wires[index]
        y = track_y(side, row)
        box(top, MET4, low, y - MET4_WIDTH / 2, high, y + MET4_WIDTH / 2)
        for px, py in drops:
            square(top, VIA3, px, y, VIA3_SIZE)
            met3_drop(top, px, py, y)

    # Shields between the rows, vdd above the row and vss below, so that no two tracks face each other. At
    # the fold's two ends a stage's input and output wires run side by side for a whole cell, and unshielded
    # they coupled 3.4 fF where the other stages took 0.5 to 1 fF. The ties land on the spine shields' met2.
    for side, rail_y in ((1, Y_VDD), (-1, Y_VSS)):
        tracks = [placed[index] for index in placed if wires[index][1] == side]
        rows = 1 + max(row for row, _, _ in tracks)
        for row, spans in shield_spans(tracks, rows).items():
            y = (track_y(side, row) + track_y(side, row + 1)) / 2
            for low, high in spans:
                ties, low, high = tie_places(low, high, taken[side], (DUMMY_WIDTH / 2, spine_end - DUMMY_WIDTH / 2))
                taken[side] += ties
                box(top, MET4, low, y - MET4_WIDTH / 2, high, y + MET4_WIDTH / 2)
                for tie in ties:
                    square(top, VIA3, tie, y, VIA3_SIZE)
                    met3_drop(top, tie, rail_y, y)
                    square(top, VIA2, tie, rail_y, VIA2_SIZE)
                    box(top, MET2, tie - MET2_PAD_LONG / 2, rail_y - MET2_PAD_SHORT / 2, tie + MET2_PAD_LONG / 2,
                        rail_y + MET2_PAD_SHORT / 2)

    # port labels on met1
    for name, y in [("vss", Y_VSS), ("vdd", Y_VDD), *BUSES.items()]:
        top.add(gdstk.Label(name, (0.3, y), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    top.add(gdstk.Label("clk", clk, layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/cero_ring.gds", type=Path)
    top = draw_ring(parser.parse_args().gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cero_ring: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
