import klayout.db as db

DBU = 0.005

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# RULES USED BELOW (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
SD_EXTENT = 0.29  # diff beyond the gate, one contact column
POLY_CONTACT_GAP = 0.235  # gate contact to diff
TRACK = 0.32  # met2 strap width, holds via and via2 with margin
TRACK_PITCH = 0.5
TRUNK = 0.4  # met3 width
TRUNK_PITCH = 0.8
TAP = 0.17
TAP_GAP = 0.34  # diff to guard ring


def snap(value):
    return round(value / DBU) * DBU


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, layer, text, x, y):
        for table in (LABELS, PINS):
            index = self.layout.layer(*table[layer])
            self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, layer, text, left, bottom, right, top):
        self.box(layer, left, bottom, right, top)
        index = self.layout.layer(*PINS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))
        self.label(layer, text, (left + right) / 2, (bottom + top) / 2)

    def contacts(self, layer, left, bottom, right, top, size, pitch, along):
        # a centred row of square cuts along x or y inside the given span
        low, high = (bottom, top) if along == "y" else (left, right)
        across = snap((left + right) / 2) if along == "y" else snap((bottom + top) / 2)
        count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
        start = snap((low + high) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            x, y = (across, start + k * pitch) if along == "y" else (start + k * pitch, across)
            self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y):
        # narrow in x so that the pads of a short device's source and drain keep apart
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.2, y - 0.16, x + 0.2, y + 0.16)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def write(self, path):
        self.layout.write(path)


class Device:
    """One transistor with a vertical gate, contacted at both ends, centred on (x, y)."""

    def __init__(self, kind, width, length, x, y):
        self.kind, self.width, self.length, self.x, self.y = kind, width, length, x, y
        self.half = length / 2 + SD_EXTENT  # half width of the diff

    @property
    def left(self):
        return self.x - self.half

    @property
    def right(self):
        return self.x + self.half

    def gate_top(self):
        return self.y + self.width / 2 + POLY_CONTACT_GAP + CONTACT + 0.08

    def terminal_x(self, side):
        column = self.length / 2 + 0.06 + CONTACT / 2
        return self.x - column if side == "s" else self.x + column

    def gate_strap_y(self, end):
        middle = self.width / 2 + POLY_CONTACT_GAP + CONTACT / 2
        return self.y + middle if end == "top" else self.y - middle

    def draw(self, out, ends=("top", "bottom")):
        x, y, w, l = self.x, self.y, self.width, self.length
        out.box("diff", x - self.half, y - w / 2, x + self.half, y + w / 2)
        implant = "psdm" if self.kind.startswith("p") else "nsdm"
        out.box(implant, x - self.half - 0.125, y - w / 2 - 0.125, x + self.half + 0.125, y + w / 2 + 0.125)
        if self.kind == "nlvt":
            out.box("lvtn", x - l / 2 - 0.18, y - w / 2 - 0.18, x + l / 2 + 0.18, y + w / 2 + 0.18)
        poly_end = w / 2 + POLY_CONTACT_GAP + CONTACT + 0.08
        out.box("poly", x - l / 2, y - poly_end, x + l / 2, y + poly_end)

        # gate contacts, both ends unless told
        for end in ends:
            cy = self.gate_strap_y(end)
            poly_left, poly_right = x - l / 2, x + l / 2
            if l < 0.5:
                # short gates widen the poly head to hold one contact
                poly_left, poly_right = x - 0.25, x + 0.25
                out.box("poly", poly_left, cy - CONTACT / 2 - 0.08, poly_right, cy + CONTACT / 2 + 0.08)
            # spans keep li 0.08 and met1 0.06 beyond the end cuts
            out.contacts("licon", poly_left + 0.08, cy - CONTACT / 2, poly_right - 0.08, cy + CONTACT / 2,
                         CONTACT, CONTACT_PITCH, "x")
            out.box("npc", poly_left - 0.0, cy - CONTACT / 2 - 0.1, poly_right + 0.0, cy + CONTACT / 2 + 0.1)
            out.box("li", poly_left, cy - CONTACT / 2, poly_right, cy + CONTACT / 2)
            out.contacts("mcon", poly_left + 0.08, cy - CONTACT / 2, poly_right - 0.08, cy + CONTACT / 2,
                         CONTACT, MCON_PITCH, "x")
            out.box("met1", poly_left + 0.02, cy - 0.115, poly_right - 0.02, cy + 0.115)

        # source and drain columns
        for side in ("s", "d"):
            cx = self.terminal_x(side)
            out.contacts("licon", cx - CONTACT / 2, y - w / 2 + 0.06, cx + CONTACT / 2, y + w / 2 - 0.06,
                         CONTACT, CONTACT_PITCH, "y")
            out.box("li", cx - CONTACT / 2, y - w / 2 - 0.02, cx + CONTACT / 2, y + w / 2 + 0.02)
            out.contacts("mcon", cx - CONTACT / 2, y - w / 2 + 0.1, cx + CONTACT / 2, y + w / 2 - 0.1,
                         CONTACT, MCON_PITCH, "y")
            out.box("met1", cx - 0.115, y - w / 2, cx + 0.115, y + w / 2)


def guard_ring(out, kind, left, bottom, right, top):
    """A tap ring just outside the box, contacted on li and on met1 along its whole length."""
    implant = "nsdm" if kind == "n" else "psdm"
    outer = (left - TAP_GAP - TAP, bottom - TAP_GAP - TAP, right + TAP_GAP + TAP, top + TAP_GAP + TAP)
    inner = (left - TAP_GAP, bottom - TAP_GAP, right + TAP_GAP, top + TAP_GAP)
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for index, (x0, y0, x1, y1) in enumerate(sides):
        out.box("tap", x0, y0, x1, y1)
        out.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        out.box("li", x0, y0, x1, y1)
        along = "x" if index < 2 else "y"
        if along == "x":
            out.contacts("licon", x0 + 0.12, y0, x1 - 0.12, y1, CONTACT, CONTACT_PITCH, "x")
            out.contacts("mcon", x0 + 0.12, y0, x1 - 0.12, y1, CONTACT, MCON_PITCH, "x")
        else:
            # kept clear of the corner contacts of the long sides
            out.contacts("licon", x0, y0 + 0.3, x1, y1 - 0.3, CONTACT, CONTACT_PITCH, "y")
            out.contacts("mcon", x0, y0 + 0.3, x1, y1 - 0.3, CONTACT, MCON_PITCH, "y")
        out.box("met1", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if kind == "n":
        out.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


class Array:
    """Rows of equal devices, strapped on met2 over each row and joined on met3 trunks at the right."""

    def __init__(self, out, kind, width, length, pitch, x0, y0):
        self.out, self.kind, self.width, self.length, self.pitch = out, kind, width, length, pitch
        self.x0, self.y0 = x0, y0
        self.row_pitch = width + 2 * (POLY_CONTACT_GAP + CONTACT + 0.08) + 1.0
        self.rows = []

    def add_row(self, devices, shift=0.0, spread=False):
        """devices: list of (drain, gate, source) nets, or 'dummy' for one tied to the rail.
        shift moves the row right by a fraction of the pitch. spread puts the row's straps
        on tracks as far apart as the device allows, with the rail on top, next to the gate
        strap, where it shields the others."""
        self.rows.append(devices)
        self.shifts = getattr(self, "shifts", []) + [shift]
        self.spreads = getattr(self, "spreads", []) + [spread]

    def tracks(self):
        count = int((self.width - TRACK) / TRACK_PITCH + 1e-9) + 1
        start = -(count - 1) * TRACK_PITCH / 2
        return [start + k * TRACK_PITCH for k in range(count)]

    def draw(self, rail, trunks):
        """Draws the rows and returns {net: [(x_end, y) of every met2 track end]} for the trunks."""
        ends = {}
        self.devices = []
        slots = self.tracks()
        for row_index, row in enumerate(self.rows):
            y = self.y0 - row_index * self.row_pitch
            row_nets = []
            for entry in row:
                terms = (rail, rail, rail) if entry == "dummy" else entry
                for net in (terms[0], terms[2]):
                    if net not in row_nets:
                        row_nets.append(net)
            if len(row_nets) > len(slots):
                raise ValueError(f"row {row_index} needs {len(row_nets)} tracks, {len(slots)} fit")
            track = {net: slots[k] for k, net in enumerate(row_nets)}
            if self.spreads[row_index] and len(row_nets) > 1:
                order = [net for net in row_nets if net != rail] + [rail] * (rail in row_nets)
                step = (len(slots) - 1) / (len(order) - 1)
                track = {net: slots[round(k * step)] for k, net in enumerate(order)}
            gates = {rail if entry == "dummy" else entry[1] for entry in row}
            gates.discard(rail)
            if len(gates) > 1:
                raise ValueError(f"row {row_index} mixes gate nets {sorted(gates)}")
            gate_net = gates.pop() if gates else rail
            right = self.x0
            for column, entry in enumerate(row):
                x = self.x0 + (column + self.shifts[row_index]) * self.pitch
                device = Device(self.kind, self.width, self.length, x, y)
                device.draw(self.out)
                self.devices.append((device, entry))
                drain, gate, source = (rail, rail, rail) if entry == "dummy" else entry
                for net, side in ((drain, "d"), (source, "s")):
                    self.out.via(device.terminal_x(side), y + track[net])
                gate_y = device.gate_strap_y("top")
                if entry == "dummy":
                    # the dummy gate meets its own source strap on met1
                    sx, dx = device.terminal_x("s"), device.terminal_x("d")
                    reach = x + 0.2
                    if 0 < dx - 0.115 - reach < 0.14:
                        reach = dx  # closes a notch against the drain column
                    self.out.box("met1", sx - 0.115, y, reach, gate_y + 0.115)
                else:
                    self.out.via(x, gate_y)
                right = device.right
            # straps out to the trunks
            for net in row_nets:
                track_y = y + track[net]
                ends.setdefault(net, []).append(track_y)
                self.out.box("met2", self.x0 - self.pitch / 2, track_y - TRACK / 2, trunks[net], track_y + TRACK / 2)
            gate_y = y + self.width / 2 + POLY_CONTACT_GAP + CONTACT / 2
            if gate_net != rail:
                ends.setdefault(gate_net, []).append(gate_y)
                self.out.box("met2", self.x0 - self.pitch / 2, gate_y - TRACK / 2, trunks[gate_net], gate_y + TRACK / 2)
            self.right = right
        return ends

    def tap_strips(self, kind, left, right):
        """Tap strips in the gaps between rows, joined to the ring at both ends, for latch-up."""
        implant = "nsdm" if kind == "n" else "psdm"
        for row_index in range(len(self.rows) - 1):
            y = self.y0 - (row_index + 0.5) * self.row_pitch
            x0, x1 = left - TAP_GAP - TAP, right + TAP_GAP + TAP
            self.out.box("tap", x0, y - 0.13, x1, y + 0.13)
            self.out.box(implant, x0, y - 0.255, x1, y + 0.255)
            self.out.box("li", x0, y - 0.13, x1, y + 0.13)
            self.out.contacts("licon", x0 + 0.2, y - 0.085, x1 - 0.2, y + 0.085, CONTACT, 2.0, "x")

    def extent(self):
        top = self.y0 + self.width / 2 + POLY_CONTACT_GAP + CONTACT + 0.08
        bottom = self.y0 - (len(self.rows) - 1) * self.row_pitch - (top - self.y0)
        left = self.x0 - self.length / 2 - SD_EXTENT
        right = self.x0 + (max(len(row) for row in self.rows) - 1) * self.pitch + self.length / 2 + SD_EXTENT
        return left, bottom, right, top


def trunk_columns(nets, x_start, pitch=TRUNK_PITCH):
    return {net: x_start + index * pitch for index, net in enumerate(nets)}


def draw_trunks(out, columns, ends, bottom, top, pins=()):
    for net, x in columns.items():
        ys = ends.get(net, [])
        if not ys:
            if net in pins:
                # a port with nothing on it inside the block still gets its pin
                out.box("met3", x - TRUNK / 2, top - 1.0, x + TRUNK / 2, top)
                out.label("met3", net, x, top - 0.5)
            continue
        low, high = min(ys), max(ys + [min(ys) + 0.4])  # at least the minimum met3 area
        out.box("met3", x - TRUNK / 2, low - 0.2, x + TRUNK / 2, high + 0.2)
        for y in ys:
            out.via2(x, y)
        if net in pins:
            out.label("met3", net, x, high)


class Rows:
    """Rows of devices of mixed size and nets. Sources and drains rise on met1 to met2 tracks above
    their row, gates fall to tracks below it, and every track runs right to its net's trunk."""

    def __init__(self, out, x0, y0, gap=0.7):
        self.out, self.x0, self.y0, self.gap = out, x0, y0, gap
        self.rows = []
        self.extra = []  # nets given a track in the first channel, such as the ring's

    def add_row(self, devices):
        """devices: list of (kind, width, length, drain, gate, source)."""
        self.rows.append(devices)

    def plan(self):
        y = self.y0
        self.placed = []
        for index, row in enumerate(self.rows):
            up, down = [], []
            for _, _, _, drain, gate, source in row:
                for net in (drain, source):
                    if net not in up:
                        up.append(net)
                if gate not in down:
                    down.append(gate)
            if index == 0:
                up += [net for net in self.extra if net not in up]
            widest = max(device[1] for device in row)
            up_y = [y - k * TRACK_PITCH for k in range(len(up))]
            centre = up_y[-1] - 0.5 - widest / 2
            lowest_gate = centre - widest / 2 - POLY_CONTACT_GAP - CONTACT / 2
            down_y = [lowest_gate - 0.55 - k * TRACK_PITCH for k in range(len(down))]
            xs, x = [], self.x0
            for column, device in enumerate(row):
                half = device[2] / 2 + SD_EXTENT
                x += half if column == 0 else previous + self.gap + half
                xs.append(x)
                previous = half
            self.placed.append((row, centre, dict(zip(up, up_y)), dict(zip(down, down_y)), xs))
            y = down_y[-1] - 0.8

    def extent(self):
        self.plan()
        left = self.x0
        right = max(xs[-1] + row[-1][2] / 2 + SD_EXTENT for row, _, _, _, xs in self.placed)
        bottom = min(min(down.values()) for _, _, _, down, _ in self.placed) - 0.2
        return left, bottom, right, self.y0 + 0.2

    def draw(self, trunks):
        """Draws the rows and returns {net: [y of every met2 track]} for the trunks."""
        self.plan()
        ends = {}
        out = self.out
        for row, centre, up, down, xs in self.placed:
            spans = {}
            for (kind, width, length, drain, gate, source), x in zip(row, xs):
                device = Device(kind, width, length, x, centre)
                device.draw(out, ends=("bottom",))
                for net, side in ((drain, "d"), (source, "s")):
                    tx, ty = device.terminal_x(side), up[net]
                    out.box("met1", tx - 0.115, centre + width / 2 - 0.1, tx + 0.115, ty)
                    out.via(tx, ty)
                    spans.setdefault((net, ty), []).append(tx)
                gy, ty = device.gate_strap_y("bottom"), down[gate]
                out.box("met1", x - 0.115, ty, x + 0.115, gy)
                out.via(x, ty)
                spans.setdefault((gate, ty), []).append(x)
            for net, ty in list(up.items()) + list(down.items()):
                # a track runs to its trunk on either side
                # a ring's own track with no device on it starts at the ring
                right = max(xs[-1] + row[-1][2] / 2 + SD_EXTENT for row, _, _, _, xs in self.placed)
                xs_net = spans.get((net, ty), [right + TAP_GAP + TAP]) + [trunks[net]]
                out.box("met2", min(xs_net) - 0.2, ty - TRACK / 2, max(xs_net) + 0.2, ty + TRACK / 2)
                ends.setdefault(net, []).append(ty)
        return ends


def tie_ring(out, ring, ys, side="right"):
    """Joins a guard ring to the met2 tracks of its net where they cross one of its sides."""
    x = ring[2] - 0.085 if side == "right" else ring[0] + 0.085
    for y in ys:
        out.via(x, y)


def cap_mim_m3_1(out, left, bottom, width, length):
    """A MIM capacitor with its top plate on met4 and its bottom plate brought up to a met4 strip
    below it, spaced as the kit's generator does. Returns the y of the top and bottom straps.
    The corner goes on the grid first, so that every row of cuts keeps its 0.2 um spacing."""
    left, bottom = snap(left), snap(bottom)
    right, top = left + width, bottom + length
    out.box("capm", left, bottom, right, top)
    out.box("met3", left - 0.2, bottom - 1.66, right + 0.2, top + 0.2)
    out.box("met4", left + 0.195, bottom + 0.195, right - 0.195, top - 0.195)
    rows = int((length - 0.8) / 0.4 + 1e-9) + 1
    start = (bottom + top) / 2 - (rows - 1) * 0.2
    for k in range(rows):
        y = start + k * 0.4
        out.contacts("via3", left + 0.3, y - 0.1, right - 0.3, y + 0.1, 0.2, 0.4, "x")
    strip = bottom - 1.4
    out.box("met4", left - 0.14, strip - 0.24, right + 0.14, strip + 0.24)
    out.contacts("via3", left, strip - 0.1, right, strip + 0.1, 0.2, 0.4, "x")
    return snap((bottom + top) / 2), snap(strip)


