#!/usr/bin/env python3
import argparse
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# gds layers of the kit
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABEL = (68, 5)

# dimensions in nm
CONTACT = 170
GATE_SPACE = 60
DIFF_ENCLOSURE = 60
DIFF_SPACE = 270
TAP_WIDTH = 410
TAP_GAP = 340
HEAD_ROOM = 1100
PIN_PAD = (260, 320)
TRACK_WIDTH = 320
TRACK_PITCH = 600
TRUNK_PITCH = 640
BLOCK_GAP = 1400
MAX_FINGER = 14000
CHANNEL_MARGIN = 500


def snap(value):
    return int(round(value / 5.0)) * 5


class Block:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.pins = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pin(self, net, x, y, side, layer="met1"):
        self.pins.append({"net": net, "x": x, "y": y, "side": side, "layer": layer})

    def bbox(self):
        xs0, ys0, xs1, ys1 = zip(*[s[1:] for s in self.shapes])
        return min(xs0), min(ys0), max(xs1), max(ys1)


def contact_column(block, x0, y0, y1, pitch=340, size=CONTACT, layer="licon", end=0):
    count = max(1, (y1 - y0 - 2 * end - size) // pitch + 1)
    span = (count - 1) * pitch + size
    start = snap(y0 + (y1 - y0 - span) / 2)
    for index in range(count):
        y = start + index * pitch
        block.rect(layer, x0, y, x0 + size, y + size)
    return start, start + span


def pin_strip(block, net, xc, y_from, side, top):
    # met1 from the contacts to the block edge, with a via pad at the end
    width = 230
    if side == "bottom":
        block.rect("met1", xc - width // 2, -HEAD_ROOM, xc + width // 2, y_from)
        block.rect("met1", xc - PIN_PAD[0] // 2, -HEAD_ROOM, xc + PIN_PAD[0] // 2, -HEAD_ROOM + PIN_PAD[1])
        block.pin(net, xc, -HEAD_ROOM + PIN_PAD[1] // 2, side)
    else:
        block.rect("met1", xc - width // 2, y_from, xc + width // 2, top)
        block.rect("met1", xc - PIN_PAD[0] // 2, top - PIN_PAD[1], xc + PIN_PAD[0] // 2, top)
        block.pin(net, xc, top - PIN_PAD[1] // 2, side)


def sd_strip(block, net, x0, width):
    # one source or drain column: licon, li, mcon, met1 down to the pin
    low, high = contact_column(block, x0, 0, width, end=65)
    block.rect("li", x0, low - 80, x0 + CONTACT, high + 80)
    cut_high = contact_column(block, x0, low, high, pitch=360, layer="mcon")[1]
    pin_strip(block, net, x0 + CONTACT // 2, cut_high + 60, "bottom", None)


def mos_block(name, kind, islands, bulk, lvt=False):
    """islands: lists of fingers (left net, gate net, right net, width, length)"""
    block = Block(name)
    implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    height = max(f[3] for island in islands for f in island)
    assert height <= MAX_FINGER, "%s: fingers too tall for the tap row" % name
    top = height + HEAD_ROOM

    # bulk tap: a column with the pin and a row under the diffusion for latch-up
    tap_height = max(height, 600)
    block.rect("tap", 0, -TAP_GAP - TAP_WIDTH, TAP_WIDTH, tap_height)
    low, high = contact_column(block, 120, 0, tap_height, end=120)
    block.rect("li", 120, -TAP_GAP - 290, 120 + CONTACT, high + 80)
    cut_high = contact_column(block, 120, low, high, pitch=360, layer="mcon")[1]
    pin_strip(block, bulk, 120 + CONTACT // 2, cut_high + 60, "bottom", None)
    block.rect(tap_implant, -125, -TAP_GAP - TAP_WIDTH - 125, TAP_WIDTH + TAP_GAP // 2, tap_height + 125)

    x = TAP_WIDTH + TAP_GAP
    first = x
    for island in islands:
        width = island[0][3]
        x0 = x
        strip = x + DIFF_ENCLOSURE
        gates = []
        sd_strip(block, island[0][0], strip, width)
        for left, gate, right, w, length in island:
            gx = strip + CONTACT + GATE_SPACE
            gates.append((gx, gx + length, gate))
            strip = gx + length + GATE_SPACE
            sd_strip(block, right, strip, width)
        x1 = strip + CONTACT + DIFF_ENCLOSURE
        block.rect("diff", x0, 0, x1, width)

        # gates and their heads, one poly bar where the island has one gate net
        pad_low, pad_high = width + 160, width + 490
        cut_low = width + 240
        for gx0, gx1, gate in gates:
            block.rect("poly", gx0, -130, gx1, pad_low)
        if len({g[2] for g in gates}) == 1:
            bar = [(gates[0][0], gates[-1][1], gates[0][2])]
        else:
            assert all(b[0] - a[1] >= 290 for a, b in zip(gates, gates[1:])), "%s: gate heads collide" % name
            bar = gates
        for bx0, bx1, gate in bar:
            centre = (bx0 + bx1) // 2
            half = max((bx1 - bx0) // 2, 135)
            block.rect("poly", centre - half, pad_low, centre + half, pad_high)
            cuts = [(g0 + g1) // 2 for g0, g1, net in gates if bx0 <= g0 and g1 <= bx1]
            for cx in cuts:
                block.rect("licon", cx - 85, cut_low, cx + 85, cut_low + CONTACT)
            block.rect("li", cuts[0] - 165, cut_low, cuts[-1] + 165, cut_low + CONTACT)
            pin_x = cuts[len(cuts) // 2]
            block.rect("mcon", pin_x - 85, cut_low, pin_x + 85, cut_low + CONTACT)
            block.rect("met1", pin_x - 145, cut_low - 30, pin_x + 145, cut_low + CONTACT + 60)
            pin_strip(block, gate, pin_x, cut_low - 30, "top", top)
        block.rect("npc", gates[0][0] - 200, cut_low - 100, gates[-1][1] + 200, cut_low + CONTACT + 100)
        x = x1 + DIFF_SPACE
    last = x - DIFF_SPACE
    block.rect(implant, first - TAP_GAP // 2, -TAP_GAP // 2, last + 125, height + 125)
    block.rect("tap", 0, -TAP_GAP - TAP_WIDTH, last, -TAP_GAP)
    for cx in range(400, last - 370, 500):
        block.rect("licon", cx, -TAP_GAP - 290, cx + CONTACT, -TAP_GAP - 120)
    block.rect("li", 120, -TAP_GAP - 290, last - 120, -TAP_GAP - 120)
    block.rect(tap_implant, -125, -TAP_GAP - TAP_WIDTH - 125, last + 125, -TAP_GAP // 2)
    if lvt:
        block.rect("lvtn", first - 180, -180, last + 180, height + 180)
    if kind == "p":
        block.rect("nwell", -380, -TAP_GAP - TAP_WIDTH - 380, last + 380, max(height, tap_height) + 380)
    return block


def resistor_block(name, ends, segments, length, width=350):
    """a series chain of straight high-sheet poly segments, joined in li at alternate ends"""
    block = Block(name)
    head = 2080
    pitch = 1200
    total = length + 2 * head
    for index in range(segments):
        y = index * pitch
        block.rect("poly", 0, y, total, y + width)
        block.rect("polyres", head, y, head + length, y + width)
        for hx in (0, total - 2160):
            block.rect("licon", hx + 80, y + 80, hx + 2080, y + 270)
            block.rect("li", hx, y, hx + 2160, y + width)
    for index in range(segments - 1):
        y = index * pitch
        hx = total - 2160 if index % 2 == 0 else 0
        block.rect("li", hx + 300, y, hx + 1800, y + pitch + width)
    top_y = (segments - 1) * pitch
    for net, y, side in ((ends[0], 0, "bottom"), (ends[1], top_y, "top")):
        xc = 600 if side == "bottom" else 1500 if segments % 2 == 0 else total - 1500
        block.rect("mcon", xc - 85, y + 90, xc + 85, y + 260)
        if side == "bottom":
            block.rect("met1", xc - 130, y - 1200, xc + 130, y + 320)
            block.pin(net, xc, y - 1200 + 160, side)
        else:
            block.rect("met1", xc - 130, y + 30, xc + 130, y + 1550)
            block.pin(net, xc, y + 1550 - 160, side)
    block.rect("rpm", -200, -460, total + 200, top_y + width + 460)
    block.rect("psdm", -110, -110, total + 110, top_y + width + 110)
    block.rect("npc", -95, -95, total + 95, top_y + width + 95)
    return block


def mim_block(name, top_net, bottom_net, width, side):
    block = Block(name)
    block.rect("capm", 0, 0, width, side)
    block.rect("met3", -200, -1400, width + 200, side + 200)
    block.rect("met4", 195, 195, width - 195, side - 195)
    for x in range(500, width - 500 + 1, 400):
        for y in range(500, side - 500 + 1, 400):
            block.rect("via3", x - 100, y - 100, x + 100, y + 100)

    # bottom plate down to met2
    centre = width // 2
    for x in range(centre - 1000, centre + 1001, 400):
        block.rect("via2", x - 100, -900, x + 100, -700)
    block.rect("met2", centre - 1200, -985, centre + 1200, -615)
    block.pin(bottom_net, centre, -800, "bottom", "met2")

    # top plate through met4 to a met3 island 1.3 um from the bottom plate, which capm.2b asks for
    block.rect("met4", centre - 600, side - 500, centre + 600, side + 2600)
    block.rect("met3", centre - 600, side + 1500, centre + 600, side + 2600)
    for x in (centre - 300, centre + 100):
        block.rect("via3", x, side + 2300, x + 200, side + 2500)
        block.rect("via2", x, side + 1600, x + 200, side + 1800)
    block.rect("met2", centre - 400, side + 1515, centre + 400, side + 1885)
    block.pin(top_net, centre, side + 1700, "top", "met2")
    return block


# schematic
def read_devices(path):
    devices = {}
    text = open(path).read()
    body = re.search(r"^\.subckt\s+pp_stage\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    ports = body.group(1).split()
    for line in body.group(2).splitlines():
        line = line.split("*")[0].strip() if not line.startswith("*") else ""
        if not line or line[0].lower() != "x":
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        devices[words[0].lower()] = {"nets": nets, "model": model,
                                     "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
                                     "nf": int(params.get("nf", 1)), "m": int(params.get("m", 1))}
    return ports, devices


class Stage:
    def __init__(self, devices):
        self.devices = devices
        self.used = set()

    def fingers(self, name, count=None):
        """a device as fingers (left, gate, right, w, l), alternating so neighbours share diffusion"""
        device = self.devices[name]
        self.used.add(name)
        drain, gate, source, _ = device["nets"]
        count = count or device["nf"]
        width = snap(device["w"] * 1000 / count)
        assert abs(width * count / 1000 - device["w"]) <= 0.005 * device["w"], name
        count *= device["m"]
        length = snap(device["l"] * 1000)
        return [(source, gate, drain, width, length) if k % 2 == 0 else (drain, gate, source, width, length)
                for k in range(count)]

    def resistor_chain(self, names):
        chain = [self.devices[n] for n in names]
        for name, device in zip(names, chain):
            self.used.add(name)
            assert device["nets"][2] == "vss" and device["l"] == chain[0]["l"], name
        for one, other in zip(chain, chain[1:]):
            assert one["nets"][1] == other["nets"][0], names
        return chain[0]["nets"][0], chain[-1]["nets"][1], chain[0]["l"]

    def cap(self, name):
        self.used.add(name)
        device = self.devices[name]
        return device["nets"][0], device["nets"][1], snap(device["w"] * 1000), snap(device["l"] * 1000)


def islands(fingers, share=True):
    out = []
    for finger in fingers:
        if (share and out and out[-1][-1][2] == finger[0] and out[-1][-1][1] == finger[1]
                and out[-1][-1][3:] == finger[3:]):
            out[-1].append(finger)
        else:
            out.append([finger])
    return out


def same_orientation(fingers):
    # each finger drawn source left, drain right, on its own diffusion
    return [(f[0], f[1], f[2], f[3], f[4]) if i % 2 == 0 else (f[2], f[1], f[0], f[3], f[4])
            for i, f in enumerate(fingers)]


def pair_array(stage):
    """g_in and g_fb in one row: source-coupled wells ti | tf | ti, mirrored about the centre"""
    names = {"A": "xgin_p", "B": "xgin_n", "C": "xgfb_p", "D": "xgfb_n"}
    assert len({(stage.devices[n]["w"], stage.devices[n]["l"]) for n in names.values()}) == 1

    # an even count of fingers no taller than the latch-up reach of the tap row
    count = 2 * -(-int(stage.devices["xgin_p"]["w"] * 1000) // (2 * MAX_FINGER))
    pool = {k: same_orientation(stage.fingers(v, count)) for k, v in names.items()}

    def take(letter):
        return [pool[letter].pop()]

    width, length = pool["A"][0][3], pool["A"][0][4]
    outer_left, outer_right, middle = [], [], []
    for _ in range(count // 2):
        outer_left += take("A") + take("B")
        outer_right += take("B") + take("A")
    for _ in range(count // 2):
        middle += take("C") + take("D") + take("D") + take("C")
    assert not any(pool.values())
    blocks = []
    for label, group, well in (("pair_l", outer_left, "ti"), ("pair_m", middle, "tf"),
                               ("pair_r", outer_right, "ti")):
        # dummies held off, every terminal on the well
        dummy = (well, well, well, width, length)
        blocks.append(mos_block(label, "p", islands([dummy] + group + [dummy], share=False), well))
    return blocks


def floorplan(stage):
    s = stage

    def block(name, kind, names, bulk, lvt=False, share=True, fingers=None):
        fingers = fingers or {}
        row = sum((s.fingers(n, fingers.get(n)) for n in names), [])
        return mos_block(name, kind, islands(row, share), bulk, lvt)

    def matched(name, kind, pair, bulk, fingers, pattern):
        # units of two fingers about a shared drain, A and B in the order of pattern
        pools = {"A": s.fingers(pair[0], fingers), "B": s.fingers(pair[1], fingers)}
        row = []
        for letter in pattern:
            row += pools[letter][:2]
            pools[letter] = pools[letter][2:]
        assert not any(pools.values()), pair
        return mos_block(name, kind, islands(row), bulk)

    def chain(prefix):
        names = sorted((n for n in s.devices if n.startswith(prefix)), key=lambda n: int(n[len(prefix):]))
        first, last, length = s.resistor_chain(names)
        return resistor_block(prefix.strip("x_"), (first, last), len(names), snap(length * 1000))

    def cap(name):
        return mim_block(name, *s.cap(name))

    def named(prefix):
        return [n for n in s.devices if n.startswith(prefix)]

    def switches():
        # p side on the left, its mirror image with the n side on the right, so every switch
        # gate has the same neighbours as its mate
        left = [s.fingers(n)[0] for n in ("xsi_inp_p", "xsi_fb_p", "xsi_ref_n", "xsi_inn_n")]
        right = [s.fingers(n)[0] for n in ("xsi_inn_p", "xsi_ref_p", "xsi_fb_n", "xsi_inp_n")]
        right = [f[2::-1] + f[3:] for f in right]
        assert set(named("xsi_")) <= s.used
        return mos_block("switches", "n", [[f] for f in left + right], "vss")

    rows = []

    # input switches, bias diode, switch drivers
    rows.append([switches(),
                 block("bias_p", "p", ["xdp", "xbcn_s"], "vdd"),
                 block("logic_p", "p", named("xlp_"), "vdd", share=False),
                 block("logic_n", "n", named("xln_"), "vss", share=False)])

    # g_in and g_fb
    rows.append(pair_array(s))

    # pMOS sources and cascodes, output steering at the far end from the fold cascodes
    rows.append([matched("tails", "p", ("xtail_in", "xtail_fb"), "vdd", 16, "ABBAABBAABBAABBA"),
                 matched("tail_cascodes", "p", ("xtcas_in", "xtcas_fb"), "vdd", 4, "ABBA")])
    rows.append([block("steering", "n", named("xso_"), "vss", share=False),
                 block("sources", "p", ["xtaz_p", "xtaz_n", "xbt_p", "xbt_n", "xtop_p", "xtcm_p", "xtcm_n", "xtop_n"],
                       "vdd"),
                 block("cascodes", "p", ["xpcas_p", "xpcas_n", "xbcp_d"], "vdd",
                       fingers={"xpcas_p": 2, "xpcas_n": 2, "xbcp_d": 2}),
                 block("az_p", "p", ["xaz_p"], "sap", lvt=True),
                 block("az_n", "p", ["xaz_n"], "san", lvt=True),
                 block("fold_cascodes", "n", ["xncas_p", "xncas_n"], "vss", lvt=True,
                       fingers={"xncas_p": 2, "xncas_n": 2})])

    # nMOS sinks and loads, booster pairs
    rows.append([matched("sinks", "n", ("xsink_p", "xsink_n"), "vss", 4, "ABBA"),
                 block("loads", "n", ["xbl_dp", "xbl_mp", "xbl_mn", "xbl_dn", "xdn", "xbcp_s"], "vss",
                       fingers={"xdn": 2}),
                 block("booster_p", "p", ["xbin_p", "xbrf_p"], "btp", fingers={"xbin_p": 4, "xbrf_p": 4}),
                 block("booster_n", "p", ["xbin_n", "xbrf_n"], "btn", fingers={"xbin_n": 4, "xbrf_n": 4})])

    # poly resistors and mim capacitors
    rows.append([chain("xr_az_"), chain("xr_cp_")])
    rows.append([cap("xcb_p"), cap("xcb_n"), cap("xcc_p"), cap("xcc_n"), chain("xr_cn_")])
    return rows


def via1(cell, x, y):
    cell.add(rect("via1", x - 75, y - 75, x + 75, y + 75))


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)


def mate_order(nets):
    """sort key that puts each net next to its mate of the other side (gpi and gni, fp and fn)"""
    def key(net):
        for index, char in enumerate(net):
            other = {"p": "n", "n": "p"}.get(char)
            if other and net[:index] + other + net[index + 1:] in nets:
                return (net[:index] + "*" + net[index + 1:], char)
        return (net, "")
    return key


def mirrored(nets, order):
    """channel tracks with the p side of each mated pair mirrored by its n side about the centre"""
    keys = {net: order(net) for net in nets}
    sides = {"p": [], "n": []}
    single = []
    for net in sorted(nets, key=order):
        (sides[keys[net][1]] if keys[net][1] else single).append(net)
    half = len(single) // 2
    return single[:half] + sides["p"] + sides["n"][::-1] + single[half:]


def switch_nets(devices):
    """nets of the switch drivers and gates, and the nets that the input switches connect"""
    driven, switched = set(), set()
    for name, device in devices.items():
        if name.startswith(("xlp_", "xln_")):
            driven.update(device["nets"][:3])
        elif name.startswith(("xsi_", "xso_")):
            driven.add(device["nets"][1])
        if name.startswith("xsi_"):
            switched.update(device["nets"][0:3:2])
    return driven - {"vdd", "vss"}, switched


def channel(nets, driven, switched, order):
    """switched nets mirrored, other quiet nets, vss, switch drive, then vdd against the next channel"""
    noisy = nets & driven
    if not noisy or noisy == nets:
        return mirrored(nets, order)
    near = nets & switched
    rest = nets - noisy - near - {"vss", "vdd"}
    vss = ["vss"] if "vss" in nets else []
    vdd = ["vdd"] if "vdd" in nets else []
    return mirrored(near, order) + mirrored(rest, order) + vss + mirrored(noisy, order) + vdd


def assemble(rows, ports, driven, switched):
    cell = gdstk.Cell("pp_stage")
    nets = {p["net"] for row in rows for b in row for p in b.pins}
    order = mate_order(nets)

    # channels: one above each row for its top pins, one below for its bottom pins
    channels = []
    for row in rows:
        for side in ("top", "bottom"):
            nets_here = {p["net"] for b in row for p in b.pins if p["side"] == side}
            channels.append(channel(nets_here, driven, switched, order))
    count = {}
    for members in channels:
        for net in members:
            count[net] = count.get(net, 0) + 1

    # trunks on the left, except those of the switch drive, which go right of their row so that
    # their tracks never run beside or across the tracks and trunks of the switched nets
    trunk_nets = sorted((n for n in count if count[n] > 1), key=order)
    far = [n for n in trunk_nets if n in driven]
    near = [n for n in trunk_nets if n not in driven]
    trunk_x = {net: 500 + i * TRUNK_PITCH for i, net in enumerate(near)}
    left = 500 + len(near) * TRUNK_PITCH + 2000
    width = max((sum(b.bbox()[2] - b.bbox()[0] + BLOCK_GAP for b in row) for row in rows
                 if {p["net"] for b in row for p in b.pins} & set(far)), default=0)
    trunk_x.update({net: left + width + 2000 + i * TRUNK_PITCH for i, net in enumerate(far)})

    # rows from the top down
    y = 0
    tracks = {}
    placed = []
    for index, row in enumerate(rows):
        top_nets, bottom_nets = channels[2 * index], channels[2 * index + 1]
        top_y = {net: y - CHANNEL_MARGIN - i * TRACK_PITCH for i, net in enumerate(top_nets)}
        y -= 2 * CHANNEL_MARGIN + len(top_nets) * TRACK_PITCH if top_nets else 0
        boxes = [b.bbox() for b in row]
        height = max(b[3] - b[1] for b in boxes)
        x = left
        for block, box in zip(row, boxes):
            dx, dy = x - box[0], y - height - box[1]
            placed.append((block, dx, dy))
            x += box[2] - box[0] + BLOCK_GAP
        y -= height
        bottom_y = {net: y - CHANNEL_MARGIN - TRACK_PITCH // 2 - i * TRACK_PITCH for i, net in enumerate(bottom_nets)}
        y -= 2 * CHANNEL_MARGIN + len(bottom_nets) * TRACK_PITCH if bottom_nets else 0
        for block, dx, dy in placed[-len(row):]:
            for p in block.pins:
                ty = (top_y if p["side"] == "top" else bottom_y)[p["net"]]
                px, py = p["x"] + dx, p["y"] + dy
                tracks.setdefault((p["net"], ty), []).append(px)
                if p["layer"] == "met1":
                    via1(cell, px, py)
                via1(cell, px, ty)
                cell.add(rect("met2", px - 130, min(py, ty) - 160, px + 130, max(py, ty) + 160))

        # where a channel holds switch drive, vss and vdd run the length of the drive tracks to screen
        # them, and every switched track spans all the switches, so each gate sees what its mate sees
        for ys in (top_y, bottom_y):
            reach = [x for net, ty in ys.items() if net in driven
                     for x in tracks[(net, ty)] + [trunk_x.get(net, tracks[(net, ty)][0])]]
            if not reach:
                continue
            span = [x for net, ty in ys.items() if net in switched for x in tracks[(net, ty)]]
            for net, ty in ys.items():
                if net in ("vss", "vdd"):
                    tracks[(net, ty)] += [min(reach), max(reach)]
                elif net in switched:
                    tracks[(net, ty)] += [min(span), max(span)]

    # blocks
    for block, dx, dy in placed:
        for layer, x0, y0, x1, y1 in block.shapes:
            cell.add(rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    # tracks, trunks and port labels
    span = {}
    labelled = set()
    for (net, ty), xs in sorted(tracks.items(), key=lambda item: -item[0][1]):
        ends = xs + [trunk_x[net]] if net in trunk_x else xs
        x0 = min(ends)
        cell.add(rect("met1", x0 - 200, ty - TRACK_WIDTH // 2, max(ends) + 200, ty + TRACK_WIDTH // 2))
        if net in trunk_x:
            via1(cell, trunk_x[net], ty)
            low, high = span.get(net, (ty, ty))
            span[net] = (min(low, ty), max(high, ty))
        if net in ports and net not in labelled:
            labelled.add(net)
            cell.add(gdstk.Label(net, ((x0 + 100) / 1000, ty / 1000), layer=LABEL[0], texttype=LABEL[1]))
    for net, (low, high) in span.items():
        x = trunk_x[net]
        cell.add(rect("met2", x - 160, low - 160, x + 160, high + 160))
    missing = [p for p in ports if p not in labelled]
    assert not missing, "ports without metal: %s" % missing
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=os.path.join(ROOT, "ip", "pp_stage.spice"))
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "layout", "pp_stage.gds"))
    args = parser.parse_args()

    ports, devices = read_devices(args.schematic)
    stage = Stage(devices)
    rows = floorplan(stage)
    left_out = sorted(set(devices) - stage.used)
    if left_out:
        sys.exit("devices not drawn: %s" % " ".join(left_out))

    library = gdstk.Library("pp_stage", unit=1e-6, precision=5e-9)
    library.add(assemble(rows, ports, *switch_nets(devices)))
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    library.write_gds(args.output)
    print("wrote %s" % args.output)


if __name__ == "__main__":
    main()
