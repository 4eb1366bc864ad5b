#!/usr/bin/env python3
"""Layout of hacsa_periph, the periphery of one bit, drawn with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

# The array cell is estimated at 2.6 um along the word line and 1.9 um along the bitline,
# so the block is four cell pitches wide and the bitline pairs enter on 2.6 um.
CELL_PITCH_WORDLINE = 2.6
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
MIXED_REGION = 0.415
WIDE_REGION = 0.36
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
ABUT_GAP = 0.5
RING_BAR = 0.42
RING_CLEAR = 1.3
SHORT_CONTACT = 0.6
SWITCH_ZONES = (("zone", 1), ("zone", 2))
WELL_GAP = 0.7
BAND_EDGE = 0.45


class Strip:
    """Devices on one diffusion: regions[i] and regions[i + 1] are the ends of gates[i]."""

    def __init__(self, width, regions, gates, length=0.15, lvt=False, strap=True, wide=()):
        assert len(regions) == len(gates) + 1
        self.width, self.regions, self.gates, self.strap = width, regions, gates, strap
        self.wide = wide
        self.lengths = list(length) if isinstance(length, (list, tuple)) else [length] * len(gates)
        self.lvt = list(lvt) if isinstance(lvt, (list, tuple)) else [lvt] * len(gates)

    def inner(self, index):
        if index in self.wide:
            return WIDE_REGION
        return MIXED_REGION if self.lvt[index] != self.lvt[index + 1] else INNER_REGION

    @property
    def span(self):
        return 2 * END_REGION + sum(self.lengths) + sum(self.inner(k) for k in range(len(self.gates) - 1))

    def gate_x(self, x, index):
        return x + END_REGION + sum(self.lengths[:index]) + sum(self.inner(k) for k in range(index))

    def region_centre(self, x, index):
        if index == 0:
            return x + END_REGION - CONTACT_GATE - CONTACT / 2
        return self.gate_x(x, index - 1) + self.lengths[index - 1] + CONTACT_GATE + CONTACT / 2

    def tight(self, index):
        """A gate whose pad would come too close to a neighbour's at the same height."""
        pitches = []
        if index > 0:
            pitches.append(self.lengths[index - 1] / 2 + self.inner(index - 1) + self.lengths[index] / 2)
        if index + 1 < len(self.gates):
            pitches.append(self.lengths[index] / 2 + self.inner(index) + self.lengths[index + 1] / 2)
        return any(pitch < 0.5 for pitch in pitches)


class Row:
    def __init__(self, name, kind, strips, flipped=False, gaps=None, ring=False):
        self.name, self.kind, self.strips, self.flipped, self.ring = name, kind, strips, flipped, ring
        self.gaps = gaps or [STRIP_GAP] * (len(strips) - 1)
        self.height = max(strip.width for strip in strips)

    @property
    def well_net(self):
        return "vdd" if self.kind == "p" else "vss"

    @property
    def span(self):
        return sum(strip.span for strip in self.strips) + sum(self.gaps)

    @property
    def staggered(self):
        return any(strip.tight(k) for strip in self.strips for k in range(len(strip.gates)))


def dummy(width, net, length=0.15):
    return Strip(width, [net, net], [net], length)


# Stacked common-centroid core: on each side the input pair's two fingers hold the latch nfets'
# two fingers between them (tail, x, sense, x, tail), so both pairs read A A B B in the upper row
# and B B A A in the lower row, with a tail dummy at each end. Swapping dl and dlb gives the
# mirror image, so the core is a mirror image of itself about the centre line.
CORE_WIDTH = 4.2


def core_strip(a, b):
    x_a, x_b, sense_a, sense_b = f"x_{a}", f"x_{b}", f"sense_{a}", f"sense_{b}"
    regions = ["tail", "tail", x_a, sense_a, x_a, "tail", x_b, sense_b, x_b, "tail", "tail"]
    gates = ["tail", a, sense_b, sense_b, a, b, sense_a, sense_a, b, "tail"]
    lengths = [0.15, 0.4, 0.15, 0.15, 0.4, 0.4, 0.15, 0.15, 0.4, 0.15]
    lvt = [False, False, True, True, False, False, True, True, False, False]
    return Strip(CORE_WIDTH, regions, gates, lengths, lvt)


# The latch pfets read A A B B over B B A A in the same way, with vdd dummies at the ends.
def latch_p_strip(a, b):
    sense_a, sense_b = f"sense_{a}", f"sense_{b}"
    return Strip(1, ["vdd", "vdd", sense_a, "vdd", sense_b, "vdd", "vdd"],
                 ["vdd", sense_b, sense_b, sense_a, sense_a, "vdd"], wide=(2,))


def tail_switch(left):
    regions = ["vss", "tail"] if left else ["tail", "vss"]
    return Strip(2, regions, ["sae"])


def tail_precharge(left):
    regions = ["vdd", "tail"] if left else ["tail", "vdd"]
    return Strip(0.5, regions, ["sae"])


# placement, top to bottom; a flipped row has its gate pads below its diffusion
ROWS = [
    Row("bitline_precharge", "p", [
        Strip(1, ["vdd", f"bl{c}", f"blb{c}", "vdd"], ["pchb"] * 3) for c in range(COLUMNS)], flipped=True),
    # The switch strips keep their sources and drains on li1, with met1 only where a track
    # lands, so that the data lines see little of the bitlines' wiring.
    Row("switch_p", "p", [
        Strip(3, ["bl0", "dl", "bl1"], ["cs0b", "cs1b"], strap=False),
        Strip(3, ["blb0", "dlb", "blb1"], ["cs0b", "cs1b"], strap=False),
        Strip(3, ["bl2", "dl", "bl3"], ["cs2b", "cs3b"], strap=False),
        Strip(3, ["blb2", "dlb", "blb3"], ["cs2b", "cs3b"], strap=False)]),
    Row("switch_n", "n", [
        Strip(2, ["bl0", "dl", "bl1"], ["cs0", "cs1"], strap=False),
        Strip(2, ["blb0", "dlb", "blb1"], ["cs0", "cs1"], strap=False),
        Strip(2, ["bl2", "dl", "bl3"], ["cs2", "cs3"], strap=False),
        Strip(2, ["blb2", "dlb", "blb3"], ["cs2", "cs3"], strap=False)]),
    Row("data_precharge_write_p", "p", [
        # The enable inverter is split in two halves at the ends, so both data lines see it alike.
        Strip(0.42, ["wenb", "vdd"], ["wen"]),
        Strip(2, ["dl", "dl_up", "vdd"], ["wenb", "db"]),
        Strip(1.5, ["vdd", "dl", "dlb", "vdd"], ["dpchb"] * 3),
        Strip(2, ["vdd", "dlb_up", "dlb"], ["d", "wenb"]),
        Strip(0.42, ["vdd", "wenb"], ["wen"])], flipped=True),
    Row("write_n", "n", [
        Strip(0.42, ["wenb", "vss"], ["wen"]),
        Strip(3, ["dl", "dl_down", "vss", "dl_down", "dl"], ["wen", "db", "db", "wen"]),
        Strip(3, ["dlb", "dlb_down", "vss", "dlb_down", "dlb"], ["wen", "d", "d", "wen"]),
        Strip(0.42, ["vss", "wenb"], ["wen"])]),
    # The amplifier's four rows sit inside a tap ring: n-tap around the pfet rows, p-tap around
    # the core rows, changing over with the well in the band between them.
    # Each end also holds one finger of both equalisers, so a pair's two nodes meet at the reset.
    Row("sense_p_upper", "p", ring=True, strips=[
        Strip(1, ["x_dlb", "x_dl", "vdd", "sense_dl", "sense_dlb"], ["sae"] * 4),
        latch_p_strip("dlb", "dl"),
        Strip(1, ["sense_dl", "sense_dlb", "vdd", "x_dlb", "x_dl"], ["sae"] * 4)]),
    Row("sense_p_lower", "p", [tail_precharge(True), latch_p_strip("dl", "dlb"), tail_precharge(False)],
        flipped=True, ring=True),
    # The tail's switches sit at both ends of the core rows, beside its precharge above them.
    Row("core_upper", "n", [tail_switch(True), core_strip("dl", "dlb"), tail_switch(False)], ring=True),
    Row("core_lower", "n", [tail_switch(True), core_strip("dlb", "dl"), tail_switch(False)], flipped=True, ring=True),
    # The Q driver's two fingers end the right-hand strip, and two shorted dummies the left.
    Row("output_p", "p", [
        Strip(3, ["vdd", "vdd", "vdd", "stored", "vdd", "set_b"], ["vdd", "vdd", "set_b", "stored_b", "set"]),
        Strip(3, ["vdd", "set"], ["sense_dl"]),
        Strip(3, ["reset", "vdd"], ["sense_dlb"]),
        Strip(3, ["reset_b", "vdd", "stored_b", "vdd", "q", "vdd"], ["reset", "stored", "reset_b", "stored_b", "stored_b"])],
        flipped=True),
    Row("output_n", "n", [
        dummy(3, "vss"),
        Strip(3, ["vss", "set_mid", "stored"], ["set_b", "stored_b"]),
        Strip(3, ["set_b", "vss", "set"], ["set", "sense_dl"]),
        Strip(3, ["reset", "vss", "reset_b"], ["sense_dlb", "reset"]),
        Strip(3, ["stored_b", "reset_mid", "vss"], ["stored", "reset_b"]),
        Strip(3, ["q", "vss"], ["stored_b"])], gaps=[0.27] * 5),
]

PORTS = ("bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b "
         "pchb dpchb wen d db sae q vdd vss").split()
BITLINES = {f"{side}{c}": (c * CELL_PITCH_WORDLINE + (0.65 if side == "bl" else 1.95)) for c in range(COLUMNS)
            for side in ("bl", "blb")}

# Mirror partners about the centre line. Every other net is its own mirror image.
PAIRS = [("dl", "dlb"), ("x_dl", "x_dlb"), ("sense_dl", "sense_dlb"), ("set", "reset"), ("set_b", "reset_b"),
         ("stored", "stored_b"), ("set_mid", "reset_mid"), ("dl_up", "dlb_up"), ("dl_down", "dlb_down"), ("d", "db")]
PAIRS += [(f"bl{c}", f"blb{COLUMNS - 1 - c}") for c in range(COLUMNS)]
PAIRS += [(f"cs{c}{suffix}", f"cs{COLUMNS - 1 - c}{suffix}") for c in range(COLUMNS // 2) for suffix in ("", "b")]
MIRROR = {net: other for one, other in PAIRS for net, other in ((one, other), (other, one))}

# Lanes by slot, left of the centre line; a pair's partner or a shared net's second lane takes
# the mirror slot. The data lines' lanes sit between the two bitline lanes of an outer column,
# so each couples alike to BL and BLB of that column. In the amplifier SAE takes the centre
# lane, away from the sense lanes, and the tail's two lanes lie next to the supplies'.
FIXED_LANES = {"dl": 2, "sae": 8, "tail": 4, "sense_dl": 6, "x_dl": 5}

# Nets that move while the amplifier decides never take a lane beside a data line's.
NOISY = {"sae", "tail", "sense_dl", "sense_dlb", "x_dl", "x_dlb"}

# A supply changes lanes at these places, so that its lanes above and below leave room for others.
LANE_SPLITS = {"vss": ("zone", 4), "vdd": ("zone", 5)}

# Shared nets that get a lane on each side rather than one on the centre line.
DOUBLED = ["vdd", "vss", "wenb"]


def mirror_key(key):
    return MIRROR.get(key, key)


def base(key):
    """The net of a track key; a shield's key is its supply's name with a number."""
    return key.split(":")[0]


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
    """Draws the devices and remembers where each terminal must reach its track."""

    def __init__(self, drawing):
        self.draw = drawing
        self.regions = []    # (row index, net, x, li1 low, li1 high, met1 low or None, met1 high)
        self.pads = []       # (row index, net, x, pad y, flipped)

    def strip(self, strip, x, bottom, index, flipped):
        draw, top = self.draw, bottom + strip.width
        draw.box("diff", x, bottom, x + strip.span, top)

        for number, net in enumerate(strip.regions):
            centre = strip.region_centre(x, number)
            if not strip.strap:
                # contacts are drawn around the track, once its height is known
                self.regions.append((index, net, centre, bottom, top, None, None))
                continue
            licons = spread(bottom + 0.06, top - 0.06, LICON_PITCH, CONTACT)
            for y in licons:
                draw.square("licon", centre, y, CONTACT)
            li_low, li_high = licons[0] - CONTACT / 2 - 0.1, licons[-1] + CONTACT / 2 + 0.1
            draw.box("li1", centre - CONTACT / 2, li_low, centre + CONTACT / 2, li_high)
            mcons = spread(li_low, li_high, MCON_PITCH, CONTACT)
            for y in mcons:
                draw.square("mcon", centre, y, CONTACT)
            self.regions.append((index, net, centre, li_low, li_high,
                                 mcons[0] - CONTACT / 2 - 0.06, mcons[-1] + CONTACT / 2 + 0.06))

        # Pads of a strip right of the centre line, and of a gate right of it in a strip that
        # spans it, count from the strip's right end, so that every pad has the height of its
        # mirror image.
        spans_centre = x < CENTRE < x + strip.span
        count = len(strip.gates)
        pad_ends = []
        for number, net in enumerate(strip.gates):
            left = strip.gate_x(x, number)
            length = strip.lengths[number]
            centre = left + length / 2
            right = centre > CENTRE + 1e-6 if spans_centre else x > CENTRE
            order = count - 1 - number if right else number
            raise_by = STAGGER if strip.tight(number) and order % 2 else 0
            pad_half = max(CONTACT / 2 + 0.05, length / 2)
            if flipped:
                licon_high = bottom - PAD_RAISE - raise_by
                licon_low = licon_high - CONTACT
                draw.box("poly", left, licon_low - 0.08, left + length, top + 0.13)
            else:
                licon_low = top + PAD_RAISE + raise_by
                licon_high = licon_low + CONTACT
                draw.box("poly", left, bottom - 0.13, left + length, licon_high + 0.08)
            draw.box("poly", centre - pad_half, licon_low - 0.08, centre + pad_half, licon_high + 0.08)
            draw.square("licon", centre, licon_low + CONTACT / 2, CONTACT)
            draw.box("li1", centre - CONTACT / 2, licon_low - 0.1, centre + CONTACT / 2, licon_high + 0.1)
            # A dummy's gate ties to its own outer region on li1, so it needs no track.
            outer = 0 if number == 0 else len(strip.regions) - 1 if number == count - 1 else None
            if outer is not None and strip.regions[outer] == net:
                region = strip.region_centre(x, outer)
                reach = (bottom + 0.3, licon_low - 0.1) if flipped else (top - 0.3, licon_high + 0.1)
                draw.box("li1", region - CONTACT / 2, reach[0], region + CONTACT / 2, reach[1])
                draw.box("li1", min(region, centre) - CONTACT / 2, licon_low - 0.1, max(region, centre) + CONTACT / 2,
                         licon_high + 0.1)
            else:
                draw.square("mcon", centre, licon_low + CONTACT / 2, CONTACT)
                self.pads.append((index, net, centre, licon_low + CONTACT / 2, flipped))
            pad_ends.append(licon_low if flipped else licon_high)
            if strip.lvt[number]:
                draw.box("lvtn", left - 0.18, bottom - 0.25, left + length + 0.18, top + 0.25)

        first = strip.gate_x(x, 0) + strip.lengths[0] / 2 - CONTACT / 2 - 0.1
        last = strip.gate_x(x, count - 1) + strip.lengths[-1] / 2 + CONTACT / 2 + 0.1
        if flipped:
            draw.box("npc", first, bottom - 0.13, last, min(pad_ends) - 0.1)
        else:
            draw.box("npc", first, top + 0.13, last, max(pad_ends) + 0.1)

    def tap(self, x, bottom, top, row, index):
        draw = self.draw
        low = top - TAP_HEIGHT if not row.flipped else bottom
        draw.box("tap", x, low, x + TAP, low + TAP_HEIGHT)
        centre, middle = x + TAP / 2, low + TAP_HEIGHT / 2
        draw.square("licon", centre, middle, CONTACT)
        draw.box("li1", centre - CONTACT / 2, middle - CONTACT / 2 - 0.1, centre + CONTACT / 2, middle + CONTACT / 2 + 0.1)
        draw.square("mcon", centre, middle, CONTACT)
        self.regions.append((index, row.well_net, centre, middle - 0.185, middle + 0.185,
                             middle - CONTACT / 2 - 0.06, middle + CONTACT / 2 + 0.06))
        return low

    def row(self, row, bottom, index):
        """Strips centred across the block with a well tap at each end, taps on the pad side."""
        draw = self.draw
        x = CENTRE - row.span / 2
        start = x
        for number, strip in enumerate(row.strips):
            # strips narrower than the row line up on its pad side
            strip_bottom = bottom if row.flipped else bottom + row.height - strip.width
            self.strip(strip, x, strip_bottom, index, row.flipped)
            x += strip.span + (row.gaps[number] if number < len(row.gaps) else 0)
        end = start + row.span
        top = bottom + row.height
        left_tap, right_tap = start - TAP_GAP - TAP, end + TAP_GAP
        if row.ring:
            left_tap, right_tap = ring_x(), WIDTH - ring_x() - TAP
        tap_low = self.tap(left_tap, bottom, top, row, index)
        self.tap(right_tap, bottom, top, row, index)

        device_implant, tap_implant = ("nsdm", "psdm") if row.kind != "p" else ("psdm", "nsdm")
        draw.box(device_implant, start - TAP_GAP / 2, bottom - 0.2, end + TAP_GAP / 2, top + 0.2)
        for tap_x, inner in ((left_tap - 0.2, start - TAP_GAP / 2), (right_tap + TAP + 0.2, end + TAP_GAP / 2)):
            draw.box(tap_implant, tap_x, tap_low - 0.2, inner, tap_low + TAP_HEIGHT + 0.2)
        if row.kind == "p":
            draw.box("nwell", left_tap - 0.2, bottom - 0.2, right_tap + TAP + 0.2, top + 0.2)


def ring_x():
    """Left edge of the tap ring's columns, outside the widest row it holds."""
    return CENTRE - max(row.span for row in ROWS if row.ring) / 2 - TAP_GAP - TAP


def tap_ring(draw, upper_top, lower_bottom, well_low, well_high):
    """Bars above the upper pfet row and below the lower core row, clear of their gate pads, and
    columns down both sides, n-tap in the well and p-tap below it. The columns are contacted by
    the rows' own taps, which they take in."""
    left, right = ring_x(), WIDTH - ring_x()
    top_bar = (upper_top + RING_CLEAR, upper_top + RING_CLEAR + RING_BAR)
    bottom_bar = (lower_bottom - RING_CLEAR - RING_BAR, lower_bottom - RING_CLEAR)
    middle = (well_low + well_high) / 2
    pieces = [("nsdm", [(left, top_bar[0], right, top_bar[1]), (left, middle + 0.4, left + TAP, top_bar[1]),
                        (right - TAP, middle + 0.4, right, top_bar[1])]),
              ("psdm", [(left, bottom_bar[0], right, bottom_bar[1]), (left, bottom_bar[0], left + TAP, middle - 0.4),
                        (right - TAP, bottom_bar[0], right, middle - 0.4)])]
    for implant, boxes in pieces:
        for x0, y0, x1, y1 in boxes:
            draw.box("tap", x0, y0, x1, y1)
            draw.box(implant, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
            if x1 - x0 > y1 - y0:
                y = (y0 + y1) / 2
                for x in spread(x0 + 0.06, x1 - 0.06, 0.51, CONTACT):
                    draw.square("licon", x, y, CONTACT)
                draw.box("li1", x0 + 0.06, y - CONTACT / 2 - 0.08, x1 - 0.06, y + CONTACT / 2 + 0.08)

    # the n-tap bar and columns sit in the pfet rows' well
    draw.box("nwell", left - 0.2, well_high, right + 0.2, top_bar[1] + 0.2)
    draw.box("nwell", left - 0.2, middle + 0.2, left + TAP + 0.23, well_high)
    draw.box("nwell", right - TAP - 0.23, middle + 0.2, right + 0.2, well_high)


def scratch_block():
    """Every terminal's x, from a drawing at y = 0; positions across the block do not depend on height."""
    scratch_layout = db.Layout()
    block = Block(Drawing(scratch_layout, scratch_layout.create_cell("scratch")))
    for index, row in enumerate(ROWS):
        block.row(row, 0.0, index)
    return block


def bands():
    """Gate bands in order: each is a list of (row index, side of the row it lies on)."""
    found, index = [], 0
    while index < len(ROWS):
        row = ROWS[index]
        if row.flipped:
            members = [(index, "below")]
            if index + 1 < len(ROWS) and not ROWS[index + 1].flipped:
                members.append((index + 1, "above"))
                index += 1
            found.append(members)
        else:
            found.append([(index, "above")])
        index += 1
    return found


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hacsa_periph")
    draw = Drawing(layout, cell)

    scratch = scratch_block()
    gate_bands = bands()
    band_of_row = {row: number for number, members in enumerate(gate_bands) for row, _ in members}

    # keys: ("zone", row) for the tracks over a row's devices, ("band", number) for a gate band
    stub_xs = {}
    tiers = {}
    pad_sides = {}
    for index, net, x, *_ in scratch.regions:
        stub_xs.setdefault((("zone", index), net), []).append(x)
    for index, net, x, _, _ in scratch.pads:
        band = ("band", band_of_row[index])
        stub_xs.setdefault((band, net), []).append(x)
        # in a shared band the upper row's nets take the upper levels, so no stubs cross
        members = gate_bands[band_of_row[index]]
        from_above = members[0][0] == index and members[0][1] == "below"
        pad_sides.setdefault(band, []).append((net, x, from_above))
        where = 2 if len(members) == 2 and members[0][0] == index else 0
        previous = tiers.get((band, net))
        tiers[(band, net)] = where if previous in (None, where) else 1
    order = []
    for number, members in enumerate(gate_bands):
        first_row = members[0][0]
        if members[0][1] == "above":
            order.append(("band", number))
            order.append(("zone", first_row))
        else:
            order.append(("zone", first_row))
            order.append(("band", number))
            if len(members) == 2:
                order.append(("zone", members[1][0]))

    lanes = assign_lanes(stub_xs, order)
    index_of = {place: number for number, place in enumerate(order)}

    def lane_xs(net, place):
        return [x for x, first, last in lanes.get(base(net), []) if first <= index_of[place] <= last]

    segments = {}
    for (place, net), xs in stub_xs.items():
        segments[(place, net)] = xs + lane_xs(net, place)
    # In the switch rows the data lines' tracks cross every bitline lane once.
    for place in SWITCH_ZONES:
        segments[(place, "dl")] += [BITLINES["blb2"] + 0.3]
    segments = {(place, net): xs + [WIDTH - x for x in segments.get((place, mirror_key(net)), [])]
                for (place, net), xs in segments.items()}

    def shield_net(place):
        return next(net for net in ("vss", "vdd") if lane_xs(net, place))

    levels, counts = pack(segments, tiers, order, shield_net, lane_xs)
    separate_stubs(levels, counts, pad_sides)

    # vertical placement, top down
    block = Block(draw)
    tracks, y = {}, 0.0
    previous = None
    ring_rows = []
    for place in order:
        kind, number = place
        count = counts.get(place, 0)
        if kind == "band":
            members = gate_bands[number]
            above_row = members[0][0] if members[0][1] == "below" else None
            top_clear = pad_clearance(ROWS[above_row]) + 0.3 if above_row is not None else BAND_EDGE
            if previous is None:
                top_clear = 0.3
            first = y - top_clear
            for (other, net), level in levels.items():
                if other == place:
                    tracks[(place, net)] = first - level * TRACK_PITCH
            below_row = next((row for row, side in members if side == "above"), None)
            bottom_clear = pad_clearance(ROWS[below_row]) + 0.3 if below_row is not None else BAND_EDGE
            y = first - max(count - 1, 0) * TRACK_PITCH - bottom_clear
        else:
            row = ROWS[number]
            if previous is not None and previous[0] == "zone":
                above = ROWS[previous[1]]
                y -= ABUT_GAP if above.kind == row.kind or {above.kind, row.kind} == {"n", "nlvt"} else WELL_GAP
            # tracks over the row, from its pad side inwards, and past its far edge if they must
            needed = count * TRACK_PITCH
            spill = max(0.0, needed - row.height)
            if row.flipped:
                top = y - spill
                bottom = top - row.height
                first = bottom + 0.21
                for (other, net), level in levels.items():
                    if other == place:
                        tracks[(place, net)] = first + level * TRACK_PITCH
                y = bottom
            else:
                top = y
                bottom = top - row.height
                first = top - 0.21
                for (other, net), level in levels.items():
                    if other == place:
                        tracks[(place, net)] = first - level * TRACK_PITCH
                y = bottom - spill
            block.row(row, bottom, number)
            if previous is not None and previous[0] == "zone" and ROWS[previous[1]].kind == row.kind:
                above = ROWS[previous[1]]
                half = min(above.span, row.span) / 2 + TAP_GAP / 2
                implant = "psdm" if row.kind == "p" else "nsdm"
                draw.box(implant, CENTRE - half, bottom + row.height, CENTRE + half, above_bottom)
                if row.kind == "p":
                    draw.box("nwell", CENTRE - half, bottom + row.height, CENTRE + half, above_bottom)
            above_bottom = bottom
            if row.ring:
                ring_rows.append((row, bottom))
        previous = place

    pfets = [(row, bottom) for row, bottom in ring_rows if row.kind == "p"]
    core = [(row, bottom) for row, bottom in ring_rows if row.kind != "p"]
    tap_ring(draw, max(bottom + row.height for row, bottom in pfets), min(bottom for row, bottom in core),
             max(bottom for row, bottom in core) + core[0][0].height, min(bottom for row, bottom in pfets))

    # terminals to tracks; a terminal close to another's via on the same track shares it
    vias = {}

    def via(x, track):
        near = [other for other in vias.get(track, []) if abs(other - x) < 0.32]
        if near:
            draw.box("met1", min(x, near[0]) - STUB / 2, track - 0.16, max(x, near[0]) + STUB / 2, track + 0.16)
            return
        vias.setdefault(track, []).append(x)
        draw.square("via", x, track, 0.15)

    def span(place, net):
        other = partner_level(levels, place, net)
        ys = [tracks[(place, net)]] + ([tracks[(place, mirror_key(net))]] if other is not None else [])
        return min(ys), max(ys)

    for index, net, x, li_low, li_high, strap_low, strap_high in block.regions:
        track = tracks[(("zone", index), net)]
        reach_low, reach_high = span(("zone", index), net)
        if strap_low is None:
            # Contacts only within a short window at the track, so that the li1 of neighbouring
            # regions, which land on other tracks, hardly face each other.
            bottom, top = li_low, li_high
            low = min(max(track - SHORT_CONTACT / 2, bottom + 0.06), top - 0.06 - SHORT_CONTACT)
            high = low + SHORT_CONTACT
            licons = spread(low, high, LICON_PITCH, CONTACT)
            for y in licons:
                draw.square("licon", x, y, CONTACT)
            draw.box("li1", x - CONTACT / 2, min(licons[0] - CONTACT / 2 - 0.1, track - 0.185), x + CONTACT / 2,
                     max(licons[-1] + CONTACT / 2 + 0.1, track + 0.185))
            draw.square("mcon", x, track, CONTACT)
            draw.box("met1", x - STUB / 2, track - 0.17, x + STUB / 2, track + 0.17)
        else:
            low, high = min(strap_low, reach_low - 0.16), max(strap_high, reach_high + 0.16)
            # A strap that ends across one track of a crossing pair runs on past the other, so
            # that both nets of the pair pass over the same met1.
            for key, level in levels.items():
                other = partner_level(levels, key[0], key[1])
                if key[0] != ("zone", index) or other is None or other < level:
                    continue
                ys = sorted((tracks[key], tracks[(key[0], mirror_key(key[1]))]))
                covers = [low < y + TRACK / 2 and high > y - TRACK / 2 for y in ys]
                if any(covers) and not all(covers):
                    low, high = min(low, ys[0] - 0.16), max(high, ys[1] + 0.16)
            draw.box("met1", x - STUB / 2, low, x + STUB / 2, high)
        via(x, track)
    pad_stubs = {}
    for index, net, x, pad_y, flipped in block.pads:
        place = ("band", band_of_row[index])
        track = tracks[(place, net)]
        reach_low, reach_high = span(place, net)
        if flipped:
            stub = (pad_y + CONTACT / 2 + 0.06, reach_low - 0.16)
        else:
            stub = (pad_y - CONTACT / 2 - 0.06, reach_high + 0.16)
        draw.box("met1", x - STUB / 2, stub[0], x + STUB / 2, stub[1])
        via(x, track)
        pad_stubs.setdefault((place, net), []).append((x, min(stub), max(stub)))

    # Stubs of one net from the two rows of a band that come closer than the met1 spacing
    # are filled in between where they run side by side.
    for stubs in pad_stubs.values():
        for number, (x, low, high) in enumerate(stubs):
            for other_x, other_low, other_high in stubs[number + 1:]:
                if 1e-6 < abs(other_x - x) < STUB + 0.14 and min(high, other_high) > max(low, other_low):
                    draw.box("met1", min(x, other_x), max(low, other_low), max(x, other_x), min(high, other_high))

    # lanes between places
    top_edge = 0.0
    ends = {}
    def reached(net, first, last):
        return [track for (place, key), track in tracks.items() if base(key) == net and first <= index_of[place] <= last]

    for net, spans in lanes.items():
        for x, first, last in spans:
            # a pair's two lanes run as far as each other, so each sees the same neighbours
            both = reached(net, first, last) + reached(mirror_key(net), first, last)
            high, low = max(both), min(both)
            if net in BITLINES:
                # every bitline lane reaches as far down, so a data line's lane beside a pair
                # runs along both of them alike
                low = min(track for (place, key), track in tracks.items() if key in BITLINES)
            ends.setdefault(net, (x, high, low))
            draw.box("met3", x - LANE / 2, low - 0.2, x + LANE / 2, top_edge if net in BITLINES else high + 0.2)
            for track in reached(net, first, last):
                draw.square("via2", x, track, 0.2)

    # tracks
    for (place, net), xs in segments.items():
        track = tracks[(place, net)]
        draw.box("met2", min(xs) - 0.2, track - TRACK / 2, max(xs) + 0.2, track + TRACK / 2)

    # ports
    for net in PORTS:
        if net in lanes:
            x, high, low = ends[net]
            where = top_edge - 0.3 if net in BITLINES else (high + low) / 2
            draw.label("met3", net, x, where, LANE / 2, 0.15)
        else:
            place = next(place for place in order if (place, net) in segments)
            xs = segments[(place, net)]
            draw.label("met2", net, (min(xs) + max(xs)) / 2, tracks[(place, net)], 0.15, TRACK / 2)

    return layout, cell


def pad_clearance(row):
    """Room between a row's diffusion and its gate band, more where the gate pads are staggered."""
    return 0.75 if row.staggered else 0.3


def pack(segments, tiers, order, shield_net, lane_xs):
    """Level of each track within its place, and the place's count of levels. A track and its
    mirror image share a level, so every level is symmetric about the centre line. A pair of
    tracks that cross the centre line takes two adjacent levels between two supply shields, so
    that each sees the other and the same shield, whichever is on top. In a shared gate band the
    upper row's nets are packed above the lower row's."""
    levels, counts, crossings = {}, {}, {}
    for place in order:
        keys = [net for other, net in segments if other == place]
        spans = {net: (min(segments[(place, net)]) - 0.2, max(segments[(place, net)]) + 0.2) for net in keys}
        groups = {}
        for net in keys:
            groups.setdefault(tiers.get((place, net), 0) if place[0] == "band" else 0, []).append(net)
        total = 0
        shields = []
        for tier in sorted(groups, reverse=True):
            tier_levels, used, tier_shields = pack_levels(
                sorted(groups[tier], key=lambda net: (spans[net][0], net)), spans, crossings)
            for net, level in tier_levels.items():
                levels[(place, net)] = total + level
            shields += [(total + level, low, high) for level, low, high in tier_shields]
            total += used
        net = shield_net(place) if shields else None
        for number, (level, low, high) in enumerate(shields):
            key = f"{net}:{number}"
            levels[(place, key)] = level
            segments[(place, key)] = [low + 0.2, high - 0.2] + lane_xs(net, place)
        counts[place] = total
    return levels, counts


def pack_levels(keys, spans, crossings):
    taken, levels, shields = [], {}, {}

    def fits(level, net):
        left, right = spans[net]
        return all(other_right + 0.3 <= left or right + 0.3 <= other_left
                   for other_left, other_right in (taken[level] if level < len(taken) else []))

    def empty(level):
        return level >= len(taken) or not taken[level]

    def reserve(level, span=(-WIDTH, 2 * WIDTH)):
        while len(taken) <= level:
            taken.append([])
        taken[level].append(span)

    def put(level, net):
        reserve(level, spans[net])
        levels[net] = level

    for net in keys:
        if net in levels:
            continue
        other = mirror_key(net)
        group = [net] + ([other] if other != net and other in spans else [])
        if len(group) == 2 and not fits_apart(spans[group[0]], spans[group[1]]):
            # The pair changes order from one such place to the next, so both nets have the
            # same stubs under the other's track.
            pair = tuple(sorted(group))
            crossings[pair] = crossings.get(pair, 0) + 1
            group.sort()
            if crossings[pair] % 2 == 0:
                group.reverse()
            low = min(spans[group[0]][0], spans[group[1]][0])
            high = max(spans[group[0]][1], spans[group[1]][1])
            level = next(k for k in range(1, len(taken) + 3)
                         if (empty(k - 1) or k - 1 in shields) and all(empty(k + step) for step in (0, 1, 2)))
            put(level, group[0])
            put(level + 1, group[1])
            for spacer in (level - 1, level + 2):
                if spacer not in shields:
                    reserve(spacer)
                    shields[spacer] = (low, high)
                else:
                    shields[spacer] = (min(low, shields[spacer][0]), max(high, shields[spacer][1]))
            continue
        level = next(k for k in range(len(taken) + 1) if all(fits(k, member) for member in group))
        for member in group:
            put(level, member)
    shield_list = [(level, low, high) for level, (low, high) in sorted(shields.items())]
    return levels, (max(len(taken), 1) if levels else 0), shield_list


def partner_level(levels, place, net):
    """The level of a net's partner when the two are a crossing pair on adjacent levels."""
    other = mirror_key(net)
    if other != net and (place, other) in levels and abs(levels[(place, other)] - levels[(place, net)]) == 1:
        return levels[(place, other)]
    return None


def reach(levels, place, net, downward):
    """The level a net's stubs run to. Each net of a crossing pair runs its stubs past its own
    track to its partner's, so both have the same length of met1."""
    own, other = levels[(place, net)], partner_level(levels, place, net)
    if other is None:
        return own
    return max(own, other) if downward else min(own, other)


def separate_stubs(levels, counts, pad_sides):
    """A stub from the row above a band and a stub from the row below it pass each other in
    met1 unless the lower one's level is two below the upper one's. Levels are pushed apart
    where two such stubs come within a stub and a spacing of each other."""
    for place, pads in pad_sides.items():
        for _ in range(50):
            conflict = None
            for net, x, from_above in pads:
                if not from_above:
                    continue
                upper = reach(levels, place, net, True)
                for other, other_x, other_above in pads:
                    if other_above or other == net or abs(other_x - x) >= STUB + 0.14:
                        continue
                    lower = reach(levels, place, other, False)
                    if lower < upper + 2:
                        conflict = (upper, lower, other)
                        break
                if conflict:
                    break
            if not conflict:
                break
            upper, lower, other = conflict
            if partner_level(levels, place, other) is not None and lower <= upper:
                raise SystemExit(f"a crossing pair's stubs meet {other}'s in {place}")
            if lower > upper:
                shift = upper + 2 - lower
                for key, level in levels.items():
                    if key[0] == place and level >= lower:
                        levels[key] = level + shift
                counts[place] += shift
                continue
            # the lower row's net sits above the upper row's: it moves to two levels below
            moved = [key for key in ((place, other), (place, mirror_key(other)))
                     if levels.get(key) == lower]
            for key, level in levels.items():
                if key[0] == place and level > upper:
                    levels[key] = level + 2
            for key in moved:
                levels[key] = upper + 2
            counts[place] += 2


def fits_apart(one, other):
    """A track and its mirror image face each other across the centre line at no less than the
    met2 spacing; other tracks on a level keep 0.3 um apart."""
    return one[1] + 0.16 <= other[0] or other[1] + 0.16 <= one[0]


def assign_lanes(stub_xs, order):
    """Vertical met3 lanes on a grid of LANE_PITCH, mirrored about the centre line, for every
    net that reaches more than one place: for each net a list of (x, first place, last place)."""
    extent = {}
    for place, net in stub_xs:
        extent.setdefault(net, []).append(order.index(place))
    for net in BITLINES:
        extent[net].append(-2)
    wanted = {}
    for net, spots in extent.items():
        if len(set(spots)) < 2:
            continue
        if net in LANE_SPLITS:
            split = order.index(LANE_SPLITS[net])
            parts = [[spot for spot in spots if spot <= split], [spot for spot in spots if spot >= split]]
        else:
            parts = [spots]
        for number, part in enumerate(parts):
            wanted[(net, number)] = (min(part), max(part))
    for key in list(wanted):
        other = (mirror_key(key[0]), key[1])
        if other in wanted:
            both = wanted[key] + wanted[other]
            wanted[key] = wanted[other] = (min(both), max(both))
    slots = int(round(WIDTH / LANE_PITCH)) - 1
    middle = (slots + 1) // 2
    taken = {k: [] for k in range(1, slots + 1)}
    found = {}

    def overlaps(one, other):
        return not (one[0] > other[1] or one[1] < other[0])

    def free(slot, key):
        if any(overlaps(wanted[key], span) for span, _ in taken[slot]):
            return False
        # a moving net keeps off the neighbours of a data line's lane
        if key[0] in NOISY:
            for side in (slot - 1, slot + 1):
                if any(net in ("dl", "dlb") and overlaps(wanted[key], span) for span, net in taken.get(side, [])):
                    return False
        return True

    def take(key, slot):
        taken[slot].append((wanted[key], key[0]))
        first, last = wanted[key]
        found.setdefault(key[0], []).append((slot * LANE_PITCH, first, last))

    for net, x in BITLINES.items():
        take((net, 0), int(round(x / LANE_PITCH)))

    # The lane of a one-sided net goes on its own side.
    stub_sides = {}
    for (place, net), xs in stub_xs.items():
        stub_sides.setdefault(net, set()).update("left" if x < CENTRE else "right" for x in xs if abs(x - CENTRE) > 1e-6)

    for net, slot in FIXED_LANES.items():
        take((net, 0), slot)
        if slot != middle:
            take((mirror_key(net), 0), slots + 1 - slot)
    for key in sorted(wanted, key=lambda key: (wanted[key][0] - wanted[key][1], key)):
        net, part = key
        if any(first == wanted[key][0] and last == wanted[key][1] for _, first, last in found.get(net, [])):
            continue
        other = (mirror_key(net), part)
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
        if stub_sides.get(net) == {"right"} or (stub_sides.get(other[0]) == {"left"} and stub_sides.get(net) != {"left"}):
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
