#!/usr/bin/env python3
"""Layout of hacsa_periph, the periphery of one bit, drawn with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

# The array cell is estimated at 2.6 um along the word line and 1.9 um along the bitline,
# so the block is four cell pitches (10.4 um) wide and the bitline pairs enter on 2.6 um.
CELL_PITCH_WORDLINE = 2.6
CELL_PITCH_BITLINE = 1.9
COLUMNS = 4
WIDTH = COLUMNS * CELL_PITCH_WORDLINE
CENTRE = WIDTH / 2

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met2.pin": (69, 16), "met2.label": (69, 5), "met3.pin": (70, 16), "met3.label": (70, 5),
}

# rules used below (um)
CONTACT = 0.17
CONTACT_GATE = 0.055
END_REGION = 0.29
INNER_REGION = CONTACT + 2 * CONTACT_GATE
LICON_PITCH = 0.34
MCON_PITCH = 0.38
STUB = 0.26
TRACK = 0.28
TRACK_PITCH = 0.42
LANE = 0.33
LANE_PITCH = CELL_PITCH_WORDLINE / 4
STRIP_GAP = 0.3
TAP = 0.41
TAP_HEIGHT = 0.6
TAP_GAP = 0.35
PAD_RAISE = 0.33
STAGGER = 0.55


class Strip:
    """Devices on one diffusion: regions[i] and regions[i + 1] are the ends of gates[i]."""

    def __init__(self, width, length, regions, gates):
        assert len(regions) == len(gates) + 1
        self.width, self.length, self.regions, self.gates = width, length, regions, gates

    @property
    def span(self):
        return 2 * END_REGION + (len(self.regions) - 2) * INNER_REGION + len(self.gates) * self.length

    def gate_x(self, x, index):
        return x + END_REGION + index * (self.length + INNER_REGION)

    def region_centre(self, x, index):
        if index == 0:
            return x + END_REGION - CONTACT_GATE - CONTACT / 2
        return self.gate_x(x, index - 1) + self.length + CONTACT_GATE + CONTACT / 2

    @property
    def staggered(self):
        return self.length + INNER_REGION < 0.5


class Row:
    def __init__(self, name, kind, strips):
        self.name, self.kind, self.strips = name, kind, strips
        self.height = max(strip.width for strip in strips)

    @property
    def well_net(self):
        return "vdd" if self.kind == "p" else "vss"


def device(width, length, drain, gate, source):
    return Strip(width, length, [source, drain], [gate])


# placement, top to bottom
ROWS = [
    Row("bitline_precharge", "p", [
        Strip(1, 0.15, ["vdd", f"bl{c}", f"blb{c}", "vdd"], ["pchb"] * 3) for c in range(COLUMNS)]),
    Row("switch_p", "p", [
        Strip(3, 0.15, ["bl0", "dl", "bl1"], ["cs0b", "cs1b"]),
        Strip(3, 0.15, ["blb0", "dlb", "blb1"], ["cs0b", "cs1b"]),
        Strip(3, 0.15, ["bl2", "dl", "bl3"], ["cs2b", "cs3b"]),
        Strip(3, 0.15, ["blb2", "dlb", "blb3"], ["cs2b", "cs3b"])]),
    Row("switch_n", "n", [
        Strip(2, 0.15, ["bl0", "dl", "bl1"], ["cs0", "cs1"]),
        Strip(2, 0.15, ["blb0", "dlb", "blb1"], ["cs0", "cs1"]),
        Strip(2, 0.15, ["bl2", "dl", "bl3"], ["cs2", "cs3"]),
        Strip(2, 0.15, ["blb2", "dlb", "blb3"], ["cs2", "cs3"])]),
    # A shorted dummy balances each lone device, so that both data lines see the same row.
    Row("data_precharge_write_p", "p", [
        device(0.84, 0.15, "wenb", "wen", "vdd"),
        Strip(2, 0.15, ["dl", "dl_up", "vdd"], ["wenb", "db"]),
        Strip(1.5, 0.15, ["vdd", "dl", "dlb", "vdd"], ["dpchb"] * 3),
        Strip(2, 0.15, ["vdd", "dlb_up", "dlb"], ["d", "wenb"]),
        device(0.84, 0.15, "vdd", "vdd", "vdd")]),
    Row("write_n", "n", [
        device(0.42, 0.15, "wenb", "wen", "vss"),
        Strip(6, 0.15, ["dl", "dl_down", "vss"], ["wen", "db"]),
        Strip(2, 0.15, ["vss", "tail", "vss", "tail", "vss"], ["sae"] * 4),
        Strip(6, 0.15, ["vss", "dlb_down", "dlb"], ["d", "wen"]),
        device(0.42, 0.15, "vss", "vss", "vss")]),
    # The input pair is a cross-coupled quad: fingers A A B B over B B A A, each row with a
    # dummy tied to the tail at both ends. That is common-centroid and, with dl and dlb
    # exchanged, a mirror image of itself about the block's centre line.
    Row("input_pair_upper", "n", [
        Strip(4, 0.3, ["tail", "tail", "x_dl", "tail", "x_dlb", "tail", "tail"], ["tail", "dl", "dl", "dlb", "dlb", "tail"])]),
    Row("input_pair_lower", "n", [
        Strip(4, 0.3, ["tail", "tail", "x_dlb", "tail", "x_dl", "tail", "tail"], ["tail", "dlb", "dlb", "dl", "dl", "tail"])]),
    Row("latch_n", "nlvt", [
        device(4, 0.15, "vss", "vss", "vss"),
        Strip(4, 0.15, ["x_dl", "sense_dl", "x_dl"], ["sense_dlb"] * 2),
        Strip(4, 0.15, ["x_dlb", "sense_dlb", "x_dlb"], ["sense_dl"] * 2),
        Strip(4, 0.15, ["x_dl", "sense_dl", "x_dl"], ["sense_dlb"] * 2),
        Strip(4, 0.15, ["x_dlb", "sense_dlb", "x_dlb"], ["sense_dl"] * 2),
        device(4, 0.15, "vss", "vss", "vss")]),
    Row("latch_p", "p", [
        Strip(1, 0.15, ["x_dl", "vdd", "sense_dl"], ["sae", "sae"]),
        Strip(2, 0.15, ["vdd", "sense_dl", "vdd"], ["sense_dlb", "sense_dlb"]),
        device(1, 0.15, "tail", "sae", "vdd"),
        Strip(2, 0.15, ["vdd", "sense_dlb", "vdd"], ["sense_dl", "sense_dl"]),
        Strip(1, 0.15, ["sense_dlb", "vdd", "x_dlb"], ["sae", "sae"])]),
    Row("output_p", "p", [
        device(3, 0.15, "vdd", "vdd", "vdd"),
        Strip(2.5, 0.15, ["vdd", "stored", "vdd", "set_b"], ["set_b", "stored_b", "set"]),
        Strip(1.26, 0.15, ["vdd", "set"], ["sense_dl"]),
        Strip(1.26, 0.15, ["reset", "vdd"], ["sense_dlb"]),
        Strip(2.5, 0.15, ["reset_b", "vdd", "stored_b", "vdd"], ["reset", "stored", "reset_b"]),
        # q on the inner side, so the sense lane over this end passes a supply, as over the dummy
        Strip(3, 0.15, ["q", "vdd"], ["stored_b"])]),
    Row("output_n", "n", [
        device(3, 0.15, "vss", "vss", "vss"),
        Strip(3, 0.15, ["stored", "set_mid", "vss"], ["stored_b", "set_b"]),
        Strip(3, 0.15, ["vss", "set"], ["sense_dl"]),
        Strip(2, 0.15, ["set_b", "vss", "reset_b"], ["set", "reset"]),
        Strip(3, 0.15, ["reset", "vss"], ["sense_dlb"]),
        Strip(3, 0.15, ["vss", "reset_mid", "stored_b"], ["reset_b", "stored"]),
        Strip(3, 0.15, ["q", "vss"], ["stored_b"])]),
]

PORTS = ("bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b "
         "pchb dpchb wen d db sae q vdd vss").split()
BITLINES = {f"{side}{c}": (c * CELL_PITCH_WORDLINE + (0.65 if side == "bl" else 1.95)) for c in range(COLUMNS)
            for side in ("bl", "blb")}

# Sources and drains of strips 2 um and wider are strapped in met1 over their lower half only,
# and li1 carries the upper half. This took the amplifier's inner nodes from 27 to 28 fF of wire
# to 21 to 25 fF; the li1 resistance it adds is not extracted.
HALF_STRAP_WIDTH = 2

# Mirror partners about the centre line. Every other net is its own mirror image.
PAIRS = [("dl", "dlb"), ("x_dl", "x_dlb"), ("sense_dl", "sense_dlb"), ("set", "reset"), ("set_b", "reset_b"),
         ("stored", "stored_b"), ("set_mid", "reset_mid"), ("dl_up", "dlb_up"), ("dl_down", "dlb_down"), ("d", "db")]
PAIRS += [(f"bl{c}", f"blb{COLUMNS - 1 - c}") for c in range(COLUMNS)]
PAIRS += [(f"cs{c}{suffix}", f"cs{COLUMNS - 1 - c}{suffix}") for c in range(COLUMNS // 2) for suffix in ("", "b")]
MIRROR = {net: other for one, other in PAIRS for net, other in ((one, other), (other, one))}

# The amplifier's pairs reach both halves. Each net of such a pair has a half-track on each side
# and a lane on each side, and its two lanes are joined by a bridge track at the far end of one
# band. The two bridges of a pair sit on adjacent levels with empty levels around them, so each
# sees the other and nothing else. The data lines are split from the input pair down only,
# because the bitline lanes leave no room for their second lanes higher up, and above it they
# keep to the lane on their own side.
BRIDGES = {"dl": ("gate", 6), "x_dl": ("drain", 6), "sense_dl": ("drain", 7)}
BRIDGES |= {MIRROR[net]: band for net, band in BRIDGES.items()}
SPLIT_FROM_ROW = {"dl": 5, "dlb": 5}
HOME = {net: "left" if net < MIRROR[net] else "right" for net in BRIDGES}

# The column selects switch just before the strobe, so dl and dlb must couple alike to the select
# of whichever column is read. Their home lanes go outside the switch strips, where they pass
# over no select stub, because the geometric mirror pairs column 0 with column 3.
FIXED_LANES = {("dl", "left"): 2}

# Shared nets that get a lane on each side rather than one on the centre line.
DOUBLED = ["vdd", "vss", "sae", "wenb"]
FLIP = {"left": "right", "right": "left"}


def mirror(key):
    net, part = key
    return MIRROR.get(net, net), FLIP.get(part, part)


def side(x):
    assert abs(x - CENTRE) > 1e-6
    return "left" if x < CENTRE else "right"


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.indices = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.indices[layer]).insert(db.DBox(min(left, right), min(bottom, top),
                                                             max(left, right), max(bottom, top)))

    def square(self, layer, centre_x, centre_y, size):
        self.box(layer, centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)

    def label(self, metal, text, x, y, half_width, half_height):
        self.box(f"{metal}.pin", x - half_width, y - half_height, x + half_width, y + half_height)
        self.cell.shapes(self.indices[f"{metal}.label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def spread(low, high, pitch, size):
    """Centres of as many contacts of one size as fit between low and high at the pitch."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    middle = (low + high) / 2
    return [middle - span / 2 + k * pitch for k in range(count)]


class Block:
    def __init__(self, drawing):
        self.draw = drawing
        self.stubs = []      # (band, net, x, y_from): met1 from a device end to its track

    # devices
    def strip(self, strip, x, bottom, row, index):
        draw, top = self.draw, bottom + strip.width
        draw.box("diff", x, bottom, x + strip.span, top)

        for number, net in enumerate(strip.regions):
            centre = strip.region_centre(x, number)
            licons = spread(bottom + 0.06, top - 0.06, LICON_PITCH, CONTACT)
            for y in licons:
                draw.square("licon", centre, y, CONTACT)
            li_low, li_high = licons[0] - CONTACT / 2 - 0.1, licons[-1] + CONTACT / 2 + 0.1
            draw.box("li1", centre - CONTACT / 2, li_low, centre + CONTACT / 2, li_high)
            mcons = spread(li_low, li_high, MCON_PITCH, CONTACT)
            if strip.width >= HALF_STRAP_WIDTH:
                mcons = mcons[:(len(mcons) + 1) // 2]
            for y in mcons:
                draw.square("mcon", centre, y, CONTACT)
            self.stubs.append((("drain", index), net, centre, mcons[-1] + CONTACT / 2 + 0.06))

        # Pads of a strip right of the centre line are staggered from its right end, so that
        # every pad has the height of its mirror image.
        flipped = x + strip.span / 2 > CENTRE + 1e-6
        pad_tops = []
        for number, net in enumerate(strip.gates):
            left = strip.gate_x(x, number)
            centre = left + strip.length / 2
            licon_low = top + PAD_RAISE + (STAGGER if strip.staggered and (len(strip.gates) - 1 - number if flipped else number) % 2 else 0)
            licon_high = licon_low + CONTACT
            pad_half = max(CONTACT / 2 + 0.05, strip.length / 2)
            draw.box("poly", left, bottom - 0.13, left + strip.length, licon_high + 0.08)
            draw.box("poly", centre - pad_half, licon_low - 0.08, centre + pad_half, licon_high + 0.08)
            draw.square("licon", centre, licon_low + CONTACT / 2, CONTACT)
            draw.box("li1", centre - CONTACT / 2, licon_low - 0.1, centre + CONTACT / 2, licon_high + 0.1)
            draw.square("mcon", centre, licon_low + CONTACT / 2, CONTACT)
            self.stubs.append((("gate", index), net, centre, licon_low - 0.06))
            pad_tops.append(licon_high)

        first = strip.gate_x(x, 0) + strip.length / 2 - CONTACT / 2 - 0.1
        last = strip.gate_x(x, len(strip.gates) - 1) + strip.length / 2 + CONTACT / 2 + 0.1
        draw.box("npc", first, top + 0.13, last, max(pad_tops) + 0.1)

    def tap(self, x, bottom, row, index):
        draw = self.draw
        draw.box("tap", x, bottom, x + TAP, bottom + TAP_HEIGHT)
        centre, middle = x + TAP / 2, bottom + TAP_HEIGHT / 2
        draw.square("licon", centre, middle, CONTACT)
        draw.box("li1", centre - CONTACT / 2, middle - CONTACT / 2 - 0.1, centre + CONTACT / 2, middle + CONTACT / 2 + 0.1)
        draw.square("mcon", centre, middle, CONTACT)
        self.stubs.append((("drain", index), row.well_net, centre, middle + CONTACT / 2 + 0.06))

    def row(self, row, bottom, index):
        """Strips centred across the block with a well tap at each end."""
        draw = self.draw
        span = sum(strip.span for strip in row.strips) + STRIP_GAP * (len(row.strips) - 1)
        x = (WIDTH - span) / 2
        start = x
        for strip in row.strips:
            self.strip(strip, x, bottom, row, index)
            x += strip.span + STRIP_GAP
        end = x - STRIP_GAP
        left_tap, right_tap = start - TAP_GAP - TAP, end + TAP_GAP
        self.tap(left_tap, bottom, row, index)
        self.tap(right_tap, bottom, row, index)

        device_implant, tap_implant = ("nsdm", "psdm") if row.kind != "p" else ("psdm", "nsdm")
        top = bottom + row.height
        draw.box(device_implant, start - TAP_GAP / 2, bottom - 0.2, end + TAP_GAP / 2, top + 0.2)
        for tap_x, inner in ((left_tap, start - TAP_GAP / 2), (right_tap + TAP, end + TAP_GAP / 2)):
            draw.box(tap_implant, tap_x - 0.2 if tap_x < start else tap_x + 0.2, bottom - 0.2, inner,
                     bottom + TAP_HEIGHT + 0.2)
        if row.kind == "nlvt":
            draw.box("lvtn", start - 0.1, bottom - 0.25, end + 0.1, top + 0.25)
        if row.kind == "p":
            draw.box("nwell", left_tap - 0.4, bottom - 0.5, right_tap + TAP + 0.4, top + 0.5)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hacsa_periph")
    draw = Drawing(layout, cell)

    # Device positions across the block do not depend on height, so a first pass at y = 0
    # gives every stub's x for the lanes and the track packing.
    scratch_layout = db.Layout()
    scratch = Block(Drawing(scratch_layout, scratch_layout.create_cell("scratch")))
    for index, row in enumerate(ROWS):
        scratch.row(row, 0.0, index)
    bands = [(kind, index) for index in range(len(ROWS)) for kind in ("gate", "drain")]

    # tracks by band and key, a key being a net and its part
    stub_xs = {}
    for band, net, x, _ in scratch.stubs:
        stub_xs.setdefault((band, track_key(net, x, band)), []).append(x)
    for net, band in BRIDGES.items():
        stub_xs[(band, (net, "bridge"))] = []

    lanes = assign_lanes(stub_xs, bands)
    segments = {}
    for (band, key), xs in stub_xs.items():
        net, part = key
        if part == "bridge":
            xs = lanes[(net, "left")] + lanes[(net, "right")]
        segments[(band, key)] = xs + lanes.get(key, [])
    segments = {(band, key): xs + [WIDTH - x for x in segments.get((band, mirror(key)), [])]
                for (band, key), xs in segments.items()}

    levels, counts = pack(segments, bands)

    # bands and rows, top down
    block = Block(draw)
    band_tracks, y = {}, 0.0
    for index, row in enumerate(ROWS):
        band = ("gate", index)
        count = counts[band]
        for (other, key), level in levels.items():
            if other == band:
                band_tracks[(band, key)] = y - 0.3 - (count - 1 - level) * TRACK_PITCH
        y -= 0.3 + (count - 1) * TRACK_PITCH + 0.3
        bottom = y - pad_clearance(row) - row.height
        block.row(row, bottom, index)
        y = bottom - 0.45
        band = ("drain", index)
        count = counts[band]
        for (other, key), level in levels.items():
            if other == band:
                band_tracks[(band, key)] = y - level * TRACK_PITCH
        y -= count * TRACK_PITCH
    top_edge = 0.0

    # stubs to tracks
    for band, net, x, start in block.stubs:
        track = band_tracks[(band, track_key(net, x, band))]
        reach = track + (0.075 + 0.085 if band[0] == "gate" else -0.075 - 0.085)
        draw.box("met1", x - STUB / 2, start, x + STUB / 2, reach)
        draw.square("via", x, track, 0.15)

    # lanes between bands
    extents = {}
    for (band, key), track in band_tracks.items():
        net, part = key
        for owner in ([(net, "left"), (net, "right")] if part == "bridge" else [key]):
            extents.setdefault(owner, []).append(track)
    for key, xs in lanes.items():
        # A split lane runs past both bridges of its pair, so that it crosses its partner's
        # bridge just as the partner's lane crosses its own.
        reach = list(extents[key])
        if key[1] in FLIP:
            reach += [track for (band, other), track in band_tracks.items()
                      if other[1] == "bridge" and other[0] in (key[0], MIRROR[key[0]])]
        high, low = max(reach), min(reach)
        for x in xs:
            draw.box("met3", x - LANE / 2, low - 0.2, x + LANE / 2, top_edge if key[0] in BITLINES else high + 0.2)
            for track in extents[key]:
                draw.square("via2", x, track, 0.2)

    # tracks
    for (band, key), xs in segments.items():
        track = band_tracks[(band, key)]
        draw.box("met2", min(xs) - 0.2, track - TRACK / 2, max(xs) + 0.2, track + TRACK / 2)

    # ports
    for net in PORTS:
        key = (net, "")
        if key in lanes:
            high, low = max(extents[key]), min(extents[key])
            where = top_edge - 0.3 if net in BITLINES else (high + low) / 2
            draw.label("met3", net, lanes[key][0], where, LANE / 2, 0.15)
        else:
            band = next(band for band in bands if (band, key) in segments)
            xs = segments[(band, key)]
            draw.label("met2", net, (min(xs) + max(xs)) / 2, band_tracks[(band, key)], 0.15, TRACK / 2)

    return layout, cell


def pad_clearance(row):
    """Room between a row's diffusion and its gate band, more where the gate pads are staggered."""
    staggered = any(strip.staggered and len(strip.gates) > 1 for strip in row.strips)
    return 0.75 if staggered else 0.3


def track_key(net, x, band):
    if net not in BRIDGES:
        return net, ""
    return net, side(x) if band[1] >= SPLIT_FROM_ROW.get(net, 0) else HOME[net]


def pack(segments, bands):
    """Level of each track within its band, and the band's count of levels. A track and its
    mirror image share a level, so every level is symmetric about the centre line. A pair of
    full-width tracks takes two adjacent levels with an empty level on each side."""
    levels, counts, crossings = {}, {}, {}
    for band in bands:
        keys = sorted((key for other, key in segments if other == band and key[1] != "bridge"),
                      key=lambda key: (min(segments[(band, key)]), key))
        spans = {key: (min(segments[(band, key)]) - 0.2, max(segments[(band, key)]) + 0.2) for key in keys}
        taken = []

        def fits(level, key):
            left, right = spans[key]
            return all(other_right + 0.3 <= left or right + 0.3 <= other_left
                       for other_left, other_right in (taken[level] if level < len(taken) else []))

        def empty(level):
            return level < 0 or level >= len(taken) or not taken[level]

        def reserve(level, span=(-WIDTH, 2 * WIDTH)):
            while len(taken) <= level:
                taken.append([])
            taken[level].append(span)

        def put(level, key):
            reserve(level, spans[key])
            levels[(band, key)] = level

        for key in keys:
            if (band, key) in levels:
                continue
            group = [key] + ([mirror(key)] if mirror(key) != key and mirror(key) in spans else [])
            if len(group) == 2 and not fits_apart(spans[group[0]], spans[group[1]]):
                # The pair changes order from one such band to the next, so both nets have the
                # same stubs under the other's track.
                pair = tuple(sorted(key[0] for key in group))
                crossings[pair] = crossings.get(pair, 0) + 1
                if crossings[pair] % 2 == 0:
                    group.reverse()
                level = next(k for k in range(len(taken) + 2) if all(empty(k + step) for step in (-1, 0, 1, 2)))
                put(level, group[0])
                put(level + 1, group[1])
                for spacer in (level - 1, level + 2):
                    if spacer >= 0:
                        reserve(spacer)
                continue
            level = next(k for k in range(len(taken) + 1) if all(fits(k, member) for member in group))
            for member in group:
                put(level, member)

        count = len(taken)
        bridges = sorted(key for other, key in segments if other == band and key[1] == "bridge")
        if bridges:
            first = count + 2
            for offset, key in enumerate(bridges):
                levels[(band, key)] = first + offset
            count = first + len(bridges) + 2
        counts[band] = max(count, 1)
    return levels, counts


def fits_apart(one, other):
    """A track and its mirror image face each other across the centre line at no less than the
    met2 spacing; other tracks on a level keep 0.3 um apart."""
    return one[1] + 0.16 <= other[0] or other[1] + 0.16 <= one[0]


def assign_lanes(stub_xs, bands):
    """Vertical met3 lanes on a grid of LANE_PITCH, mirrored about the centre line, for every
    key that spans more than one band and for both halves of the split pairs."""
    extent = {}
    for band, key in stub_xs:
        if key[1] == "bridge":
            for part in ("left", "right"):
                extent.setdefault((key[0], part), []).append(bands.index(band))
        else:
            extent.setdefault(key, []).append(bands.index(band))
    for net in BITLINES:
        extent[(net, "")].append(-2)
    wanted = {key: (min(spots), max(spots)) for key, spots in extent.items()
              if len(set(spots)) > 1 or key[1] in FLIP}
    for key in list(wanted):
        if mirror(key) in wanted:
            both = wanted[key] + wanted[mirror(key)]
            wanted[key] = wanted[mirror(key)] = (min(both), max(both))
    slots = int(round(WIDTH / LANE_PITCH)) - 1
    middle = (slots + 1) // 2
    taken = {k: [] for k in range(1, slots + 1)}
    found = {}

    def free(slot, key):
        first, last = wanted[key]
        return all(first > other_last or last < other_first for other_first, other_last in taken[slot])

    def take(key, slot):
        taken[slot].append(wanted[key])
        found.setdefault(key, []).append(slot * LANE_PITCH)

    for net, x in BITLINES.items():
        take((net, ""), int(round(x / LANE_PITCH)))

    # The lane of a one-sided net goes on its own side.
    stub_sides = {}
    for (band, key), xs in stub_xs.items():
        stub_sides.setdefault(key, set()).update(side(x) for x in xs if abs(x - CENTRE) > 1e-6)

    for key, slot in FIXED_LANES.items():
        take(key, slot)
        take(mirror(key), slots + 1 - slot)
    for key in sorted(wanted, key=lambda key: (wanted[key][0] - wanted[key][1], key)):
        if key in found:
            continue
        net, part = key
        other = mirror(key)
        if other == key:
            if net not in DOUBLED and free(middle, key):
                take(key, middle)
                continue
            slot = next((k for k in range(1, middle) if free(k, key) and free(slots + 1 - k, key)), None)
            if slot is None:
                raise SystemExit(f"no free lanes for {net}")
            take(key, slot)
            take(key, slots + 1 - slot)
            continue
        left, right = key, other
        if part == "right" or (not part and stub_sides.get(key) == {"right"}):
            left, right = other, key
        slot = next((k for k in range(1, middle) if free(k, left) and free(slots + 1 - k, right)), None)
        if slot is None:
            raise SystemExit(f"no free lanes for {left[0]} and {right[0]}")
        take(left, slot)
        take(right, slots + 1 - slot)
    return found


def main():
    layout, cell = build()
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hacsa_periph.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
