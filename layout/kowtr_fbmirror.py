import sys

from sky130_draw import Array, Drawing, draw_trunks, guard_ring, trunk_columns

# UNIT ARRAY
# F and its 80 copies, all of one unit size. Each group of 16 fills two rows of 8, one
# above F and its mirror below, so every group has its centroid on F. A row holds one
# drain net only: with every group in every row the met2 straps of u1 to u4 ran side by
# side along all rows, and their 0.4 pF each loaded ga and gb through the switches (the
# converter read -13 % at tt with that extraction). gout's rows sit next to F.
ORDER = ["u1", "u2", "u3", "u4", "gout"]
UNITS = 8


def unit_rows():
    """(devices, shift) from top to bottom, with a ring of dummies."""
    edge = ["dummy"] * (UNITS + 2)
    group = lambda net: ["dummy"] + [(net, "vf", "vdd")] * UNITS + ["dummy"]
    # F's row has one column fewer and sits half a pitch right, so F is on the centre line
    centre = ["dummy"] * (UNITS // 2) + [("fd", "vf", "vdd")] + ["dummy"] * (UNITS // 2)
    top = [group(net) for net in ORDER]
    return [(edge, 0.0)] + [(row, 0.0) for row in top] + [(centre, 0.5)] + \
        [(row, 0.0) for row in reversed(top)] + [(edge, 0.0)]


# EXCHANGE SWITCHES (drain, gate, source as in the schematic)
SWITCHES = {
    "ph2": [("u1", "ph2", "ga"), ("u2", "ph2", "gb"), ("u3", "ph2", "os"), ("u4", "ph2", "os")],
    "ph1": [("u1", "ph1", "os"), ("u2", "ph1", "os"), ("u3", "ph1", "ga"), ("u4", "ph1", "gb")],
}

PORTS = ["vdd", "vf", "ga", "gb", "os", "gout", "vcp", "ph1", "ph1b", "ph2", "ph2b"]
NETS = PORTS + ["u1", "u2", "u3", "u4", "fd"]


def build(path):
    out = Drawing("kowtr_fbmirror")
    units = Array(out, "p", 5.0, 16.0, 17.4, 0.0, 0.0)
    for row, shift in unit_rows():
        units.add_row(row, shift=shift, spread=True)
    left, bottom, right, top = units.extent()

    # switches and cascode sit at the trunk end, which keeps ga, gb and os short
    switches = Array(out, "p", 4.0, 0.25, 1.6, right - 9.0, bottom - 4.0)
    for phase in ("ph2", "ph1"):
        switches.add_row(["dummy"] + SWITCHES[phase] + ["dummy"])
    bottom = switches.extent()[1]

    # F's cascode, beside the switches
    cascode = Array(out, "p", 1.0, 0.3, 1.6, right - 1.0, bottom - 2.5)
    cascode.add_row([("vf", "vcp", "fd")])
    bottom = cascode.extent()[1]

    ring = guard_ring(out, "n", left, bottom, right, top)
    units.tap_strips("n", left, right)
    columns = trunk_columns(NETS, ring[2] + 1.0, pitch=1.6)  # spaced: u1 to u4 swing
    ends = units.draw("vdd", columns)
    for section in (switches, cascode):
        for net, ys in section.draw("vdd", columns).items():
            ends.setdefault(net, []).extend(ys)

    # the ring joins vdd wherever a vdd strap crosses it
    for y in ends["vdd"]:
        out.via(ring[2] - 0.085, y)
    draw_trunks(out, columns, ends, ring[1], ring[3], pins=PORTS)
    out.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
