import sys

from sky130_draw import (TAP, TAP_GAP, TRUNK_PITCH, Array, Drawing, Rows, cap_mim_m3_1, draw_trunks, guard_ring,
                         tie_ring, trunk_columns)

# DEVICES
# name: (kind, drain, gate, source, body, W, L), as in the schematic
DEVICES = {
    "ml1": ("nlvt", "dl1", "ga", "sa", "vss", 3.5, 1.4),
    "ml2": ("nlvt", "dl2", "gb", "sb", "vss", 3.5, 1.4),
    "ml3": ("nlvt", "dl3", "gb", "sa", "vss", 3.5, 1.4),
    "ml4": ("nlvt", "dl4", "ga", "sb", "vss", 3.5, 1.4),
    "s1g": ("nlvt", "dl1", "bg_ga1", "ga", "vss", 1.0, 0.35),
    "s2g": ("nlvt", "dl2", "bg_gb1", "gb", "vss", 1.0, 0.35),
    "s3o": ("nlvt", "dl3", "bg_os1", "os", "vss", 1.0, 0.35),
    "s4o": ("nlvt", "dl4", "bg_os1", "os", "vss", 1.0, 0.35),
    "s3g": ("nlvt", "dl3", "bg_gb2", "gb", "vss", 1.0, 0.35),
    "s4g": ("nlvt", "dl4", "bg_ga2", "ga", "vss", 1.0, 0.35),
    "s1o": ("nlvt", "dl1", "bg_os2", "os", "vss", 1.0, 0.35),
    "s2o": ("nlvt", "dl2", "bg_os2", "os", "vss", 1.0, 0.35),
    "k1": ("n", "dk1", "df", "vss", "vss", 48.0, 1.0),
    "k2": ("n", "dk2", "df", "vss", "vss", 48.0, 1.0),
    "c1a": ("nlvt", "sa", "cg1", "dk1", "vss", 30.0, 0.35),
    "c2b": ("nlvt", "sb", "cg1", "dk2", "vss", 30.0, 0.35),
    "c1b": ("nlvt", "sb", "cg2", "dk1", "vss", 30.0, 0.35),
    "c2a": ("nlvt", "sa", "cg2", "dk2", "vss", 30.0, 0.35),
    "ff": ("nlvt", "df", "vff", "sa", "vss", 0.84, 0.5),
    "ffb": ("p", "df", "vbp", "vdd", "vdd", 4.0, 2.0),
    "fsb": ("p", "sb", "vbp", "vdd", "vdd", 4.0, 2.0),
    "ht": ("n", "ht", "vbn", "vss", "vss", 2.0, 2.0),
    "hga": ("n", "vff", "ga", "ht", "vss", 0.42, 2.0),
    "hgb": ("n", "vff", "gb", "ht", "vss", 0.42, 2.0),
    "hr1": ("nlvt", "hd", "vref", "ht", "vss", 2.0, 1.0),
    "hr2": ("nlvt", "hd", "vref", "ht", "vss", 2.0, 1.0),
    "hl1": ("p", "hd", "hd", "vdd", "vdd", 2.0, 1.0),
    "hl2": ("p", "vff", "hd", "vdd", "vdd", 2.0, 1.0),
    "vb": ("p", "vref", "vbp", "vdd", "vdd", 4.0, 2.0),
    "vd": ("n", "vref", "vref", "vss", "vss", 0.84, 1.0),
    "voff": ("n", "vref", "enb", "vss", "vss", 0.42, 0.5),
    "g1p": ("nlvt", "vcas", "ph2b", "cg1", "vss", 1.0, 0.35),
    "g1n": ("n", "cg1", "ph2", "vss", "vss", 0.42, 0.15),
    "g2p": ("nlvt", "vcas", "ph1b", "cg2", "vss", 1.0, 0.35),
    "g2n": ("n", "cg2", "ph1", "vss", "vss", 0.42, 0.15),
    "cbp": ("p", "vcas", "vbp", "vdd", "vdd", 4.0, 2.0),
    "cbd": ("nlvt", "vcas", "vcas", "vss", "vss", 0.84, 2.0),
    "mq9": ("p", "iq", "gq", "vdd", "vdd", 2.0, 2.0),
    "lf": ("nlvt", "vdd", "os", "lf", "vss", 2.0, 0.35),
    "lfb": ("n", "lf", "vbn", "vss", "vss", 2.0, 2.0),
    "st": ("n", "st", "vbn", "vss", "vss", 2.0, 2.0),
    "so1": ("n", "sd1", "os", "st", "vss", 0.42, 2.0),
    "so2": ("n", "sd1", "os", "st", "vss", 0.42, 2.0),
    "sga": ("n", "sd2", "ga", "st", "vss", 0.42, 2.0),
    "sgb": ("n", "sd2", "gb", "st", "vss", 0.42, 2.0),
    "sl1": ("p", "sd1", "sd1", "vdd", "vdd", 2.0, 1.0),
    "sl2": ("p", "sd2", "sd2", "vdd", "vdd", 2.0, 1.0),
    "sp1": ("p", "gq", "sd1", "vdd", "vdd", 2.0, 1.0),
    "sp2": ("p", "sn", "sd2", "vdd", "vdd", 2.0, 1.0),
    "sn1": ("n", "sn", "sn", "vss", "vss", 1.0, 2.0),
    "sn2": ("n", "gq", "sn", "vss", "vss", 1.0, 2.0),
    "pdq": ("p", "gq", "en", "vdd", "vdd", 0.42, 0.5),
    "pdk": ("n", "df", "enb", "vss", "vss", 0.42, 0.15),
    "vfoff": ("n", "vff", "enb", "vss", "vss", 0.42, 0.15),
    "hoff": ("p", "hd", "en", "vdd", "vdd", 0.42, 0.5),
}
for unit in range(1, 9):
    DEVICES[f"mq{unit}"] = ("p", "os", "gq", "vdd", "vdd", 2.0, 2.0)

# one bootstrap set, {n} naming its node and set
BOOTSTRAP = {
    "bt": ("p", "vdd", "bg_{n}", "bt_{n}", "bt_{n}", 0.42, 0.25),
    "bg": ("p", "bg_{n}", "bp_{n}", "bt_{n}", "bt_{n}", 0.42, 0.25),
    "bu": ("p", "bp_{n}", "bg_{n}", "bt_{n}", "bt_{n}", 0.42, 2.0),
    "bd": ("nlvt", "bp_{n}", "{phb}", "bb_{n}", "vss", 0.42, 0.35),
    "bn": ("nlvt", "bb_{n}", "bg_{n}", "{node}", "vss", 0.42, 0.35),
    "bb": ("n", "bb_{n}", "{ph}", "vss", "vss", 0.42, 0.15),
    "bs": ("n", "bg_{n}", "vdd", "bm_{n}", "vss", 0.42, 0.15),
    "bz": ("n", "bm_{n}", "{ph}", "vss", "vss", 0.42, 0.15),
}
SETS = {"1": ("ph1b", "ph1"), "2": ("ph1", "ph1b")}  # set: (ph, phb)
NODES = ["ga", "gb", "os"]
BOOTS = [node + number for node in NODES for number in SETS]
for boot in BOOTS:
    ph, phb = SETS[boot[-1]]
    for role, entry in BOOTSTRAP.items():
        fields = [field.format(n=boot, ph=ph, phb=phb, node=boot[:-1]) if isinstance(field, str) else field
                  for field in entry]
        DEVICES[f"{role}_{boot}"] = tuple(fields)

# name: (top plate, bottom plate, W, L)
CAPS = {"cfd": ("sa", "df", 10, 10), "cvf": ("vff", "vss", 24, 24), "cbc": ("vcas", "vss", 20, 20), "cc": ("lf", "gq", 30, 30),
        "cos": ("os", "vss", 14, 14)}
for boot in BOOTS:
    CAPS[f"bc_{boot}"] = (f"bt_{boot}", f"bb_{boot}", 9, 9)

# PLACEMENT
# Matched groups as arrays with dummies, everything else in rows. Each bootstrap is a cell of
# its own with its switches, its capacitor and short local trunks, because wiring on bt and bg
# divides the boost. The fast nodes ga, gb and os have their cells next to the loop and the
# mirror, ga above the loop and gb below it, and their trunks come first.
# The servo stands under the mirror, apart from its ga and gb pair under the loop, so that
# gq and its inner nets stay short and the drain trunks dl1 to dl4 do not grow.
# The gate level hold, its reference and the follower follow the loop, so that the trunk of
# ga ends at the hold's pair; every femtofarad on ga and gb steals from the IB diodes at the
# signal frequency (ga and gb read 72 and 77 fF of wiring with the pair at the top of the
# block, 32 and 38 fF here). The tall sink and cascode arrays close the block, under
# the gb cells, where only sa, sb, df and the cascode gates reach them.
LOOP = [["ml1", "ml4"], ["ml3", "ml2"]]
SINKS = [["k1", "k2"]]
CASCODES = [["c1a", "c2b"], ["c2a", "c1b"]]
MIRROR = [["mq1", "mq2", "mq3"], ["mq4", "mq9", "mq5"], ["mq6", "mq7", "mq8"]]
CASGATE = [["g1n", "g1p", "g2n", "g2p", "cbd"]]
HOLD_N = [["sga", "sgb", "ht", "hga", "hgb", "hr1", "hr2", "vd", "voff"],
          ["ff", "vfoff", "pdk"]]
HOLD_P = [["hl1", "hl2", "hoff", "vb", "cbp", "ffb", "fsb"]]
SERVO_P = [["sl1", "sl2", "sp1", "sp2", "pdq"]]
SERVO_N = [["so1", "so2", "st"], ["sn1", "sn2", "lf", "lfb"]]
SERVO = ["sd2", "sd1", "sn", "st"]  # sd2 and st apart, the two that reach the loop
LOCAL = ["bt", "bg", "bp", "bb", "bm"]  # nets of one bootstrap cell

PORTS = ["vdd", "vss", "ga", "gb", "os", "iq", "sa", "sb", "vbn", "vbp", "en", "enb", "ph1", "ph1b",
         "ph2", "ph2b"]
FIRST = ["ga", "os", "gb", "dl1", "dl2", "dl3", "dl4", "sa", "sb", "iq", "gq", "vss", "vdd"]
GAP = 2.0  # between rings


def local_nets():
    return {f"{net}_{boot}" for boot in BOOTS for net in LOCAL}


def nets():
    found = set()
    for entry in DEVICES.values():
        found.update(entry[1:5])
    for top, bottom, _, _ in CAPS.values():
        found.update((top, bottom))
    found -= local_nets()
    capped = {net for cap in CAPS.values() for net in cap[:2]} & found
    return FIRST + sorted(found - set(FIRST) - capped) + sorted(capped - set(FIRST))


class Section:
    """A group of arrays or rows inside one guard ring."""

    def __init__(self, kind, net, parts, tie="right"):
        self.kind, self.net, self.parts, self.tie = kind, net, parts, tie

    def extent(self):
        boxes = [part.extent() for part in self.parts]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                max(b[3] for b in boxes))

    def place(self, top):
        """Moves the parts down so that the ring's top is at top, one under the other."""
        cursor = top - TAP - TAP_GAP
        for part in self.parts:
            part.y0 += cursor - part.extent()[3]
            cursor = part.extent()[1] - 1.0
        return self.extent()


def array(out, names):
    kind, _, _, _, _, width, length = DEVICES[names[0][0]]
    pitch = length + 0.58 + 0.7
    part = Array(out, kind, width, length, pitch, length / 2 + 0.29, 0.0)
    columns = len(names[0]) + 2
    part.add_row(["dummy"] * columns)
    for row in names:
        part.add_row(["dummy"] + [DEVICES[name][1:4] for name in row] + ["dummy"])
    part.add_row(["dummy"] * columns)
    part.names = sum(names, [])
    return part


def rows(out, names, extra=()):
    part = Rows(out, 0.0, 0.0)
    for row in names:
        part.add_row([(DEVICES[name][0],) + DEVICES[name][5:7] + DEVICES[name][1:4] for name in row])
    part.extra = list(extra)
    part.names = sum(names, [])
    return part


def bootstrap_cell(out, boot):
    """The pfets in an nwell on bt over the nfets and the switches that bg drives."""
    switches = [name for name, entry in DEVICES.items() if entry[2] == f"bg_{boot}" and name[0] == "s"]
    island = Section("n", f"bt_{boot}", [rows(out, [[f"bt_{boot}", f"bg_{boot}", f"bu_{boot}"]])], "left")
    nfets = [f"bz_{boot}", f"bs_{boot}", f"bb_{boot}", f"bd_{boot}", f"bn_{boot}"] + switches
    return [island, Section("p", "vss", [rows(out, [nfets], extra=["vss"])])]


def check(sections):
    placed = []
    for section in sections:
        for part in section.parts:
            placed += part.names
            for name in part.names:
                if DEVICES[name][4] != section.net:
                    raise ValueError(f"{name} has its body on {DEVICES[name][4]}, its ring is {section.net}")
    missing = set(DEVICES) - set(placed)
    doubled = {name for name in placed if placed.count(name) > 1}
    if missing or doubled:
        raise ValueError(f"not placed: {sorted(missing)}, placed twice: {sorted(doubled)}")


def strap(out, x, y, end, links, net):
    """A met4 strap from a capacitor plate to a met3 trunk at x."""
    out.box("met4", x - 0.2, y - 0.2, end, y + 0.2)
    if all(abs(y - other) > 0.4 for other in links.get(net, [])):
        out.via3(x, y)
        links.setdefault(net, []).append(y)


def build(path):
    out = Drawing("kowtr_squarer")

    # SECTIONS, top to bottom
    sections = [Section("n", "vdd", [array(out, MIRROR)])]
    cells = {}
    sections.append(Section("n", "vdd", [rows(out, SERVO_P)]))
    sections.append(Section("p", "vss", [rows(out, SERVO_N, extra=["vss"])]))
    for boot in ("os1", "os2", "ga1", "ga2"):
        cells[boot] = bootstrap_cell(out, boot)
        sections += cells[boot]
    sections.append(Section("p", "vss", [array(out, LOOP)]))
    sections.append(Section("p", "vss", [rows(out, HOLD_N, extra=["vss"])]))
    sections.append(Section("n", "vdd", [rows(out, HOLD_P)]))
    for boot in ("gb1", "gb2"):
        cells[boot] = bootstrap_cell(out, boot)
        sections += cells[boot]
    sections.append(Section("p", "vss", [rows(out, CASGATE, extra=["vss"]), array(out, SINKS), array(out, CASCODES)]))
    check(sections)

    top, rings = 0.0, []
    for section in sections:
        box = section.place(top)
        rings.append(guard_ring(out, section.kind, *box))
        top = rings[-1][1] - GAP

    # TRUNKS
    # Local trunks of the bootstrap cells stand left of the rings, the others right of them.
    # The trunks run the whole height of the block, so they stand wide apart. The hold nets
    # vff and df come first with vss beside them, far from gq, lf and their capacitor and from
    # sa and sb, because a few femtofarads from the isq swing or the source swing onto them
    # cost several percent of the output. ga and gb stand apart with os between them.
    # iq and the servo's inner nets follow at the narrow pitch, so that their tracks stay short
    # without pushing the long trunks further out. Wiring on sd1, sd2, sn and gq slows the
    # servo and raises the isq overshoot after a step.
    short = ["iq"] + SERVO
    start = max(ring[2] for ring in rings) + 1.0
    columns = trunk_columns(["vff", "df", "vss"], start, pitch=2.0)
    columns.update(trunk_columns(short, max(columns.values()) + 2.0, pitch=TRUNK_PITCH))
    rest = [net for net in nets() if net not in columns]
    columns.update(trunk_columns(rest, max(columns.values()) + 2.0, pitch=2.0))
    local = {f"{net}_{boot}": -1.5 - index * 0.8 for boot in BOOTS for index, net in enumerate(LOCAL)}
    ends = {}
    for section, ring in zip(sections, rings):
        found = {}
        for part in section.parts:
            rail = "vdd" if section.kind == "n" else "vss"
            drawn = part.draw(rail, columns) if isinstance(part, Array) else part.draw({**columns, **local})
            for net, ys in drawn.items():
                found.setdefault(net, []).extend(ys)
        tie_ring(out, ring, found[section.net], section.tie)
        for net, ys in found.items():
            ends.setdefault(net, []).extend(ys)
    bottom = min(ring[1] for ring in rings)
    draw_trunks(out, columns, {net: ys for net, ys in ends.items() if net in columns}, bottom, 0.0, pins=PORTS)
    draw_trunks(out, local, {net: ys for net, ys in ends.items() if net in local}, bottom, 0.0)

    # CAPACITORS
    # Bootstrap capacitors sit left of their cells. The others stand in one column right of
    # the trunks, each beside its nets.
    links, cursor = {}, 0.0
    edge = min(local.values()) - 0.2 - 1.8
    for boot in sorted(BOOTS, key=lambda name: -rings[sections.index(cells[name][0])][3]):
        top_net, bottom_net, width, length = CAPS[f"bc_{boot}"]
        upper = min(rings[sections.index(cells[boot][0])][3], cursor)
        top_y, strip_y = cap_mim_m3_1(out, edge - width, upper - length, width, length)
        cursor = upper - length - 1.66 - 1.6
        strap(out, local[top_net], top_y, edge - 0.5, links, top_net)
        strap(out, local[bottom_net], strip_y, edge, links, bottom_net)
        for net, y in ((top_net, top_y), (bottom_net, strip_y)):
            span = ends[net] + [y]
            out.box("met3", local[net] - 0.2, min(span) - 0.2, local[net] + 0.2, max(span) + 0.2)

    left = max(columns.values()) + 2.0
    wanted = []
    for name, (top_net, bottom_net, width, length) in CAPS.items():
        if top_net in columns:
            ys = ends[top_net] + ends[bottom_net]
            wanted.append(((max(ys) + min(ys)) / 2, name))
    cursor = None
    for centre, name in sorted(wanted, reverse=True):
        top_net, bottom_net, width, length = CAPS[name]
        upper = centre + length / 2 if cursor is None else min(centre + length / 2, cursor)
        plate_bottom = upper - length
        top_y, strip_y = cap_mim_m3_1(out, left, plate_bottom, width, length)
        cursor = plate_bottom - 1.66 - 1.6
        for net, y, end in ((top_net, top_y, left + 0.5), (bottom_net, strip_y, left)):
            strap(out, columns[net], y, end, links, net)
            span = ends[net] + [y]
            out.box("met3", columns[net] - 0.2, min(span) - 0.2, columns[net] + 0.2, max(span) + 0.2)
    out.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
