import math
import os
import re
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "m4label": (71, 5),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "m1label": (68, 5), "m3label": (70, 5),
}

# kit rules
GRID = 0.005
CONT = 0.17
CONT_PITCH = 0.36
CONT_ENCLOSURE = 0.06
TAP_ENCLOSURE = 0.12
LI_END = 0.1
MCON_STRIP = 0.23
SD = 0.29
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
TAP = 0.41
LATCHUP = 15.0
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
VIA3_PITCH = 0.8
MIM_ENCLOSURE = 0.14
RES_HEAD = 2.08
RES_SLOT = (2.0, 0.19)
RES_IMPLANT = 0.11
RES_NPC = 0.095
RES_RPM = 0.2
RPM_WIDTH = 1.27
M4_SPACE = 0.4
VIA_PITCH = 0.5

# floorplan
# long bias devices take tall fingers, the fast ones short fingers with shared drains
FINGER_MAX = {"long": 12.0, "short": 4.5}
CELL_MARGIN = 0.4
COLUMN_PITCH = 0.6
COLUMN = 0.3
BAR = 0.3
BAR_GAP = 0.25
GATE_BAR = 0.37
GATE_GAP = 0.2
RAIL = (0.0, 0.6)
SOURCE_BAR = (0.85, 1.15)
DIFF_LOWEST = 1.45
TRACK = 0.4
TRACK_SPACE = 0.4
STAGE_SPACE = 0.6
CAP_GAP = 1.6
CAP_CLEAR = 1.6
FILTER_ROW = 2.5
FILTER_OFFSET = 2.6

# Stage 1 is mirrored so that its inverter meets stage 2's. The feedback from stage 3 then spans two
# stages rather than three.
# Each cascode pfet sits in a well of its own on its source, so an nfet stands between it and every
# other pfet.
ORDER = ["XMNB", "XMNBQ", "XMPGQ", "XMNG", "XMPG", "XMPH", "XMNGQ", "XMPHQ", "XMSB", "XMNH", "XMNF", "XMNT", "XMND", "XMPC2", "XMPC", "XMPC3", "XMPY", "XMPZ", "XMNK", "XMNC"]
for stage in "123":
    cells = ["XMP" + stage, "XMN" + stage] + ["XMS%s%d" % (stage, bit) for bit in range(4)]
    ORDER += cells[::-1] if stage == "1" else cells
ORDER += ["XMPTAP", "XMNTAP"]

# The stage nodes run above the devices next to the capacitors, everything else below the rail. Stage
# 1's track is short and goes between the other two, which keeps their long runs apart.
UPPER = ["STAGE2", "STAGE1", "STAGE3"]
# VSS is strapped on metal4 over the tracks above VREG, and VREG over its own track and those below it
# as far as BAND3.
LOWER = ["RAIL", "DEGEN", "IBF", "SB", "IB", "IBC", "SG", "IBP", "YG", "YH", "CTLN", "CTLP", "VREG", "LOADBAL", "FAST", "VCTRL",
         "BAND0", "BAND1", "BAND2", "BAND3", "CKR"]
WIDE = {"VREG": 0.8, "RAIL": 0.8}
PORTS = ["VREG", "IB", "FAST", "VCTRL", "BAND0", "BAND1", "BAND2", "BAND3", "CKR"]

# the filter capacitors sit above the two tail devices, which have the room
FILTER_OWNERS = {"XCB1": "XMNF", "XCB2": "XMNT"}
STAGES = {"1": ["XMP1", "XMN1"], "2": ["XMP2", "XMN2"], "3": ["XMP3", "XMN3"]}
# a stage pfet's source takes three columns to its track, which fit within the cell as it is
SOURCE_COLUMNS = 3
TECH = "sky130A/libs.tech/magic/sky130A.tech"


def snap(value):
    return round(value / GRID) * GRID


def read_netlist(path):
    lines = []
    with open(path) as source:
        for raw in source:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = {"nodes": plain[:-1], "model": plain[-1],
                                     "params": {key: float(value) for key, value in params.items()}}
    return devices


def fingers(width, length):
    # the finger width must sit on the grid, so the count with the least rounding error is taken
    least = max(1, math.ceil(width / FINGER_MAX["long" if length >= 0.5 else "short"] - 1e-9))
    return min(range(least, least + 8), key=lambda count: (abs(snap(width / count) * count - width), count))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def contacts(self, low, high, place, layers=("licon", "mcon")):
        count = int((high - low - CONT) / CONT_PITCH + 1e-9) + 1
        start = snap((low + high - (count - 1) * CONT_PITCH) / 2)
        for i in range(count):
            for layer in layers:
                self.square(layer, *place(start + i * CONT_PITCH), CONT)
        return start - CONT / 2, start + (count - 1) * CONT_PITCH + CONT / 2

    def strip(self, x, y1, y2):
        low, high = self.contacts(y1, y2, lambda y: (x, y))
        self.box("li", x - CONT / 2, low - LI_END, x + CONT / 2, high + LI_END)

    def via1(self, x, y):
        self.square("via1", x, y, VIA1)
        self.box("m1", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)
        self.box("m2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Mos:
    def __init__(self, name, device):
        self.name = name
        self.drain, self.gate, self.source, _ = device["nodes"]
        self.pmos = "pfet" in device["model"]
        self.lvt = device["model"].endswith("_lvt")
        self.length = device["params"]["l"]
        self.count = fingers(device["params"]["w"], self.length)
        self.finger = snap(device["params"]["w"] / self.count)
        self.well_tap = 2 * TAP if self.pmos else 0.0
        self.diff_width = self.count * self.length + (self.count + 1) * SD
        # p-diff must lie within the latch-up distance of an n-tap, so a wide pfet gets a tap at each end
        self.taps = 2 if self.pmos and self.well_tap - 0.3 - TAP + self.diff_width >= LATCHUP else 1
        self.height = self.finger + BAR_GAP + BAR + GATE_GAP + GATE_BAR
        self.columns = []
        self.cap = None

    def place(self, x, top):
        self.x = x
        self.diff_bottom = top - self.height
        drain = self.diff_bottom + self.finger + BAR_GAP
        self.bars = {"S": SOURCE_BAR, "D": (drain, drain + BAR), "G": (top - GATE_BAR, top), "RAIL": RAIL}

    def width(self):
        need = max(self.taps * self.well_tap + self.diff_width + 2 * CELL_MARGIN,
                   len(self.columns) * COLUMN_PITCH + 0.5)
        if self.cap:
            need = max(need, self.cap.width + CAP_GAP)
        return snap(need)

    def column_x(self, index):
        return self.x + CELL_MARGIN + index * COLUMN_PITCH + COLUMN / 2

    def bar_y(self, terminal):
        return sum(self.bars[terminal]) / 2 if terminal in self.bars else terminal

    def draw(self, art):
        x0 = self.x
        dx = x0 + CELL_MARGIN + self.well_tap
        y0, y1 = self.diff_bottom, self.diff_bottom + self.finger
        art.box("diff", dx, y0, dx + self.diff_width, y1)
        art.box("psdm" if self.pmos else "nsdm", dx - IMPLANT, y0 - IMPLANT,
                dx + self.diff_width + IMPLANT, y1 + IMPLANT)
        if self.lvt:
            art.box("lvtn", dx - LVT, y0 - LVT, dx + self.diff_width + LVT, y1 + LVT)
        reach = {"S": [], "D": [], "G": []}

        # sources down, drains up
        for k in range(self.count + 1):
            cx = dx + k * (SD + self.length) + SD / 2
            art.strip(cx, y0 + CONT_ENCLOSURE, y1 - CONT_ENCLOSURE)
            if k % 2 == 0:
                art.box("m1", cx - MCON_STRIP / 2, SOURCE_BAR[0], cx + MCON_STRIP / 2, y1)
                reach["S"].append(cx)
            else:
                art.box("m1", cx - MCON_STRIP / 2, y0, cx + MCON_STRIP / 2, self.bars["D"][1])
                reach["D"].append(cx)

        # gates
        bar_low, bar_high = self.bars["G"]
        contact_y = (bar_low + bar_high) / 2
        gate_left = dx + SD
        gate_right = dx + self.diff_width - SD
        for k in range(self.count):
            gx = gate_left + k * (SD + self.length)
            art.box("poly", gx, y0 - ENDCAP, gx + self.length, bar_high)
            for layer in ("licon", "mcon"):
                art.square(layer, gx + self.length / 2, contact_y, CONT)
            reach["G"].append(gx + self.length / 2)
        for layer in ("poly", "npc"):
            art.box(layer, gate_left - 0.1, bar_low, gate_right + 0.1, bar_high)
        art.box("li", reach["G"][0] - CONT / 2 - 0.08, contact_y - CONT / 2,
                reach["G"][-1] + CONT / 2 + 0.08, contact_y + CONT / 2)

        # well and its tap
        if self.pmos:
            art.box("nwell", x0, y0 - WELL, x0 + self.width(), y1 + WELL)
            near = x0 + 0.3 + TAP / 2
            for tx in [near, 2 * dx + self.diff_width - near][:self.taps]:
                art.box("tap", tx - TAP / 2, y0, tx + TAP / 2, y1)
                art.box("nsdm", tx - TAP / 2 - IMPLANT, y0 - IMPLANT, tx + TAP / 2 + IMPLANT, y1 + IMPLANT)
                art.strip(tx, y0 + TAP_ENCLOSURE, y1 - TAP_ENCLOSURE)
                art.box("m1", tx - MCON_STRIP / 2, SOURCE_BAR[0], tx + MCON_STRIP / 2, y1)
                reach["S"].append(tx)

        # bars, each only as long as its strips and columns need
        for index, (net, terminal, target) in enumerate(self.columns):
            if terminal in reach:
                reach[terminal].append(self.column_x(index))
        for terminal, xs in reach.items():
            low, high = self.bars[terminal]
            if terminal == "G":
                low, high = contact_y - BAR / 2, contact_y + BAR / 2
            art.box("m1", min(xs) - 0.2, low, max(xs) + 0.2, high)
        if self.source == "VSS":
            art.box("m1", min(reach["S"]) - 0.2, RAIL[1] - 0.1, max(reach["S"]) + 0.2, SOURCE_BAR[1])


class Mim:
    def __init__(self, name, device):
        self.name = name
        self.top, self.bottom = device["nodes"]
        self.filter = self.top == "VSS"
        self.width = device["params"]["w"]
        self.length = device["params"]["l"]

    def draw(self, art, x, y, plate_x, plate_low, track_y):
        x1, y1 = x + self.width, y + self.length
        art.box("capm", x, y, x1, y1)
        art.box("m3", x - MIM_ENCLOSURE, y - MIM_ENCLOSURE, x1 + MIM_ENCLOSURE, y1 + MIM_ENCLOSURE)
        art.box("m4", x, y, x1, y1)
        across = int((self.width - 2 * MIM_ENCLOSURE - VIA3) / VIA3_PITCH + 1e-9) + 1
        along = int((self.length - 2 * MIM_ENCLOSURE - VIA3) / VIA3_PITCH + 1e-9) + 1
        for i in range(across):
            for j in range(along):
                art.square("via3", x + (self.width - (across - 1) * VIA3_PITCH) / 2 + i * VIA3_PITCH,
                           y + (self.length - (along - 1) * VIA3_PITCH) / 2 + j * VIA3_PITCH, VIA3)

        # bottom plate reaches down towards the channel
        art.box("m3", plate_x - 0.25, plate_low, plate_x + 0.25, y)

        # top plate drop to its stage track, or for a filter capacitor to the VSS strap
        drop = x1 - 0.35
        art.box("m4", drop - 0.2, track_y, drop + 0.2, y + 0.5)
        if not self.filter:
            art.via3(drop, track_y)
        return drop


def draw_resistor(art, device, right, y):
    width, length = device["params"]["w"], device["params"]["l"]
    left = right - length - 2 * RES_HEAD
    y0, y1 = y - width / 2, y + width / 2
    art.box("poly", left, y0, right, y1)
    art.box("polyres", left + RES_HEAD, y0, right - RES_HEAD, y1)
    art.box("psdm", left - RES_IMPLANT, y0 - RES_IMPLANT, right + RES_IMPLANT, y1 + RES_IMPLANT)
    art.box("npc", left - RES_NPC, y0 - RES_NPC, right + RES_NPC, y1 + RES_NPC)
    art.box("rpm", left - RES_RPM, y - RPM_WIDTH / 2, right + RES_RPM, y + RPM_WIDTH / 2)
    heads = []
    for end in (left + RES_HEAD / 2, right - RES_HEAD / 2):
        half = RES_SLOT[0] / 2
        art.box("licon", end - half, y - RES_SLOT[1] / 2, end + half, y + RES_SLOT[1] / 2)
        art.box("li", end - half - 0.08, y0, end + half + 0.08, y1)
        art.contacts(end - half, end + half, lambda x: (x, y), layers=("mcon",))
        art.box("m1", end - half - 0.08, y - 0.2, end + half + 0.08, y + 0.2)
        heads.append(end)
    return heads


def bank_via(art, x, y):
    art.via2(x, y)


def via_stack(art, low, high, y):
    # metal1 to metal4 at the rail, as many vias as the gap between columns takes
    count = int((high - low - 0.4) / VIA_PITCH + 1e-9) + 1
    start = (low + high - (count - 1) * VIA_PITCH) / 2
    art.box("m2", low, y - 0.2, high, y + 0.2)
    art.box("m3", low, y - 0.2, high, y + 0.2)
    for i in range(count):
        x = start + i * VIA_PITCH
        art.square("via1", x, y, VIA1)
        art.square("via2", x, y, VIA2)
        art.square("via3", x, y, VIA3)
    return start, count


def sheet_resistances():
    # ohms per square and per via from the kit's typical extraction style
    wanted = {"m1": "(allm1)/metal1", "m2": "(allm2)/metal2", "m3": "(allm3)/metal3",
              "m4": "(allm4)/metal4", "via1": "m2c", "via2": "m3c", "via3": "via3"}
    path = os.path.join(os.environ.get("PDK_ROOT", ""), TECH)
    found = {}
    inside = False
    with open(path) as tech:
        for line in tech:
            words = line.split()
            if words[:2] == ["style", "ngspice"]:
                inside = True
            elif inside and words[:1] == ["style"]:
                break
            elif inside and len(words) >= 3 and words[0] in ("resist", "contact") and words[1] not in found \
                    and re.fullmatch(r"[0-9.]+", words[2]):
                found[words[1]] = float(words[2]) / 1000
    missing = [name for name in wanted.values() if name not in found]
    if missing:
        raise SystemExit("no resistance for %s in %s" % (", ".join(missing), TECH))
    return {key: found[name] for key, name in wanted.items()}


def resistance(edges, source, sink):
    # nodal analysis with the sink grounded and 1 A into the source; nodes are numbered along the
    # row, so the elimination fills in little
    rows = {}
    for a, b, ohms in edges:
        for i, j, g in ((a, a, 1 / ohms), (b, b, 1 / ohms), (a, b, -1 / ohms), (b, a, -1 / ohms)):
            rows.setdefault(i, {})
            rows[i][j] = rows[i].get(j, 0.0) + g
    del rows[sink]
    for row in rows.values():
        row.pop(sink, None)
    current = {node: 0.0 for node in rows}
    current[source] = 1.0
    order = sorted(rows)
    for k in order:
        pivot = rows[k][k]
        for i in [i for i in rows[k] if i > k]:
            factor = rows[i][k] / pivot
            for j, g in rows[k].items():
                if j >= k:
                    rows[i][j] = rows[i].get(j, 0.0) - factor * g
            current[i] -= factor * current[k]
    voltage = {}
    for k in reversed(order):
        voltage[k] = (current[k] - sum(g * voltage[j] for j, g in rows[k].items() if j > k)) / rows[k][k]
    return voltage[source]


def ladder(lower, upper, links, loads, pin, span):
    # two strips along the row, lower and upper in ohms per um, links as {x: ohms} between them,
    # loads as {name: (x, series ohms)} on the lower strip, which runs over span only, and the pin on
    # the upper one
    xs = sorted(set(links) | {x for x, _ in loads.values()} | {pin})
    index = {x: k for k, x in enumerate(xs)}
    edges = []
    for k in range(1, len(xs)):
        step = xs[k] - xs[k - 1]
        if span[0] <= xs[k - 1] and xs[k] <= span[1]:
            edges.append((2 * k - 2, 2 * k, step * lower))
        edges.append((2 * k - 1, 2 * k + 1, step * upper))
    for x, ohms in links.items():
        edges.append((2 * index[x], 2 * index[x] + 1, ohms))
    worst = None
    for name, (x, series) in loads.items():
        ohms = resistance(edges, 2 * index[x], 2 * index[pin] + 1)
        if worst is None or series + ohms > sum(worst[1:]):
            worst = (name, ohms, series)
    return worst


def main(netlist, gds):
    devices = read_netlist(netlist)
    art = Drawing()
    mos = {name: Mos(name, devices[name]) for name in ORDER}
    caps = [Mim(name, device) for name, device in sorted(devices.items())
            if device["model"].startswith("sky130_fd_pr__cap_mim")]
    resistor = devices["XRD"]
    degen = resistor["nodes"][0]
    filters = [devices["XRF1"], devices["XRF2"]]
    sheet = sheet_resistances()

    # each capacitor sits above its band switch, or the fixed load above the stage's pfet
    for cap in caps:
        if cap.filter:
            owner = mos[FILTER_OWNERS[cap.name]]
        elif cap.bottom == "VSS":
            owner = next(m for m in mos.values() if m.pmos and m.drain == cap.top)
        else:
            owner = next(m for m in mos.values() if m.drain == cap.bottom)
        owner.cap = cap

    # lower channel, from the rail down, and the resistors below it
    tracks = {}
    y = RAIL[0] - 0.5
    for net in LOWER:
        height = WIDE.get(net, TRACK)
        tracks[net] = {"y": y - height / 2, "height": height, "xs": []}
        y -= height + TRACK_SPACE
    res_y = y - 1.0

    # vertical columns, the bottom plate's first; a filter plate rises from its own track
    for m in mos.values():
        if m.cap and m.cap.bottom == "VSS":
            m.columns.append(("VSS", "RAIL", "plate"))
        if m.cap and m.cap.filter:
            m.columns.append((m.cap.bottom, "TRACK", "plate"))
        for terminal, net in (("D", m.drain), ("S", m.source), ("G", m.gate)):
            if net != "VSS":
                plate = m.cap and not m.cap.filter and net == m.cap.bottom
                m.columns.append((net, terminal, "plate" if plate else "track"))
            elif terminal == "D":
                m.columns.append((net, terminal, "rail"))
        if any(m.name == stage[0] for stage in STAGES.values()):
            m.columns += [(m.source, "S", "track")] * (SOURCE_COLUMNS - 1)
        if m.source == degen:
            m.columns.append((degen, res_y, "track"))
        m.columns.sort(key=lambda column: column[2] != "plate")

    # devices hang from one top edge, so the stage nodes stay short
    top = DIFF_LOWEST + max(m.height for m in mos.values())
    x = 0.0
    for name in ORDER:
        mos[name].place(x, top)
        x += mos[name].width()
    row_right = x

    # upper channel and the capacitor row
    y = top + 0.5
    for net in UPPER:
        tracks[net] = {"y": y + TRACK / 2, "height": TRACK, "xs": []}
        y += TRACK + STAGE_SPACE
    channel_top = y - STAGE_SPACE
    cap_bottom = channel_top + CAP_CLEAR
    plate_low = channel_top + 0.4
    rail_y = sum(RAIL) / 2

    for name in ORDER:
        m = mos[name]
        m.draw(art)
        for index, (net, terminal, target) in enumerate(m.columns):
            cx = m.column_x(index)
            if terminal == "TRACK":
                y_from = tracks[net]["y"]
                art.via2(cx, y_from)
                tracks[net]["xs"].append(cx)
            else:
                y_from = m.bar_y(terminal)
                art.via1(cx, y_from)
            if target == "rail":
                y_to = m.bar_y("RAIL")
            else:
                y_to = plate_low + 0.25 if target == "plate" else tracks[net]["y"]
            art.box("m2", cx - COLUMN / 2, min(y_from, y_to) - 0.2, cx + COLUMN / 2, max(y_from, y_to) + 0.2)
            if target == "rail":
                art.via1(cx, y_to)
            elif target == "track":
                art.via2(cx, y_to)
                tracks[net]["xs"].append(cx)
            elif net == "VSS":
                art.via2(cx, y_to)
            else:
                bank_via(art, cx, y_to)
        if m.cap and m.cap.filter:
            m.cap.draw(art, m.x + 0.3, cap_bottom, m.column_x(0), plate_low, rail_y)
        elif m.cap:
            track = tracks[m.cap.top]
            track["xs"].append(m.cap.draw(art, m.x + 0.3, cap_bottom, m.column_x(0), plate_low, track["y"]))

    # resistor under the lower channel, its far end strapped up to the rail
    owner = next(m for m in mos.values() if m.source == degen)
    column = next(i for i, c in enumerate(owner.columns) if c[1] == res_y)
    far, near = draw_resistor(art, resistor, owner.column_x(column) + RES_HEAD / 2, res_y)
    art.box("m1", far - 0.3, res_y - 0.2, far + 0.3, RAIL[1])
    left = min(0.0, far - RES_HEAD)

    # The bias filter folds once, starting under the first tail device where the lower channel has no
    # columns. Each end rises on metal2 to its track, and the two far heads meet on metal1.
    tail = mos[FILTER_OWNERS["XCB1"]]
    rows = [res_y, res_y - FILTER_ROW]
    starts = [tail.column_x(len(tail.columns)) + 0.5]
    starts.append(starts[0] + FILTER_OFFSET)
    ends = []
    for device, row, start in zip(filters, rows, starts):
        right = start - RES_HEAD / 2 + device["params"]["l"] + 2 * RES_HEAD
        if right + RES_RPM > far - RES_HEAD / 2 - 1.0 and start < near:
            raise SystemExit("the bias filter runs into the degeneration resistor")
        head, end = draw_resistor(art, device, right, row)
        net = device["nodes"][0] if device is filters[0] else device["nodes"][1]
        art.via1(head, row)
        art.box("m2", head - COLUMN / 2, row - 0.2, head + COLUMN / 2, tracks[net]["y"] + 0.2)
        art.via2(head, tracks[net]["y"])
        tracks[net]["xs"].append(head)
        ends.append(end)
    art.box("m1", ends[0] - 0.2, rows[0] - 0.2, ends[1] + 0.3, rows[0] + 0.2)
    art.box("m1", ends[1] - 0.3, rows[1] - 0.2, ends[1] + 0.3, rows[0] + 0.2)

    # substrate tap under the rail, the only one
    art.box("tap", left + 0.3, 0.08, row_right - 0.3, 0.52)
    art.box("psdm", left + 0.3 - IMPLANT, 0.08 - IMPLANT, row_right - 0.3 + IMPLANT, 0.52 + IMPLANT)
    art.contacts(left + 0.42, row_right - 0.42, lambda x: (x, 0.3))
    art.box("li", left + 0.34, 0.135, row_right - 0.34, 0.465)
    art.box("m1", left, RAIL[0], row_right, RAIL[1])

    for net, track in tracks.items():
        if not track["xs"]:
            raise SystemExit("track %s has no connection" % net)
        half = track["height"] / 2
        art.box("m3", min(track["xs"]) - 0.3, track["y"] - half, max(track["xs"]) + 0.3, track["y"] + half)
        if net in PORTS and net != "VREG":
            art.label("m3label", net, min(track["xs"]), track["y"])

    # supply straps on metal4, VSS over the rail and the tracks above VREG, VREG from its track to BAND3
    vreg = tracks["VREG"]
    vreg_top = vreg["y"] + vreg["height"] / 2
    vss_low = vreg_top + M4_SPACE
    vreg_low = tracks["BAND3"]["y"] - tracks["BAND3"]["height"] / 2
    art.box("m4", left, vss_low, row_right, RAIL[1])
    art.box("m4", left, vreg_low, row_right, vreg_top)
    pin = left + 1.0
    art.label("m4label", "VSS", pin, (vss_low + RAIL[1]) / 2)
    art.label("m4label", "VREG", pin, (vreg_low + vreg_top) / 2)

    # VSS stacks in every gap between columns that takes one, and vias all along VREG's track
    stacks = {}
    cells = [mos[name] for name in ORDER]
    for m, following in zip(cells, cells[1:] + [None]):
        low = m.column_x(len(m.columns) - 1) + COLUMN / 2 + 0.15 + 0.05
        high = (following.x + CELL_MARGIN if following else row_right) - 0.15 - 0.05
        if high - low >= 0.5:
            start, count = via_stack(art, low, high, rail_y)
            stacks[snap(start + (count - 1) * VIA_PITCH / 2)] = \
                (sheet["via1"] + sheet["via2"] + sheet["via3"]) / count
    vreg_left, vreg_right = min(vreg["xs"]) - 0.3, max(vreg["xs"]) + 0.3
    links = {}
    x = vreg_left + 0.3
    while x < vreg_right - 0.2:
        for dy in (-0.2, 0.2):
            art.square("via3", x, vreg["y"] + dy, VIA3)
        links[snap(x)] = sheet["via3"] / 2
        x += 1.0

    # worst resistance from a stage to each supply pin
    vss_loads, vreg_loads = {}, {}
    for stage, (pfet, nfet) in STAGES.items():
        names = [name for name in ORDER if name[-2:-1] == stage or name in (pfet, nfet)]
        for name in names:
            m = mos[name]
            vss_loads["stage %s (%s)" % (stage, name)] = (snap(m.x + m.width() / 2), 0.0)
        m = mos[pfet]
        index = [i for i, c in enumerate(m.columns) if c[1] == "S"]
        column = abs(m.bar_y("S") - vreg["y"]) / COLUMN * sheet["m2"] + sheet["via1"] + sheet["via2"]
        vreg_loads["stage %s (%s)" % (stage, pfet)] = (snap(m.column_x(index[len(index) // 2])), column / len(index))
    results = [
        ("VSS", ladder(sheet["m1"] / (RAIL[1] - RAIL[0]), sheet["m4"] / (RAIL[1] - vss_low), stacks, vss_loads,
                       snap(pin), (left, row_right))),
        ("VREG", ladder(sheet["m3"] / vreg["height"], sheet["m4"] / (vreg_top - vreg_low), links, vreg_loads,
                        snap(pin), (vreg_left, vreg_right))),
    ]
    for net, (name, ohms, series) in results:
        print("%s pin to %s: %.2f ohm on the rails and straps, %.2f ohm in its own column" % (net, name, ohms, series))

    art.layout.write(gds)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
