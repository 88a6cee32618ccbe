# ------------------------------------------------------------------------------
# horvik_layout.py : comparator, SR latch and input switch layouts
# ------------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE layout/horvik_layout.py OUTDIR [CELL ...]

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya               # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
M2TEXT  = (10, 25)

GRID       = 5        # nm
UNIT_GAP   = 300      # activ to activ between units
TAP_GAP    = 600      # activ to activ beside a tap
CENTRE_GAP = 1200     # keeps every terminal clear of the pair crossovers
PITCH      = 550      # track pitch in a channel
CROSS      = 500      # offset of a crossover's bridge from the axis
SPINE_STEP = 600      # least pitch of the Metal3 spines

RAIL = {"nmos": "VSS", "pmos": "VDD"}


def snap(value):
    return int(round(value / GRID)) * GRID


# ------------------------------------------------------------------------------
# Circuits, left half of each mirrored row
# ------------------------------------------------------------------------------
#
# A unit is (kind, w, l, left net, gate net, right net). A mirrored row lists
# its left half from the outer end to the axis; the right half is its mirror
# image with every pair swapped, so the S and R sides see the same geometry
# and the same neighbours. "dummy" is a unit with every terminal on its rail.

def mos(kind, w, l, left, gate, right):
    return (kind, w, l, left, gate, right)


def dummy(kind, w, l):
    rail = RAIL[kind]
    return (kind, w, l, rail, rail, rail)


PTAP = ("ptap1", 1.0, 1.0, None, None, "VSS")
NTAP = ("ntap1", 1.0, 1.0, None, None, "VDD")

# Common-centroid pair on a mirrored row. The right half repeats the left with
# the pair swapped, so a unit of A at a distance d from the axis has a unit of
# B at d on the other side. Both devices share one centroid only when A's and
# B's distances within the left half add up alike, which ABBA does and ABAB
# does not, so each device needs a multiple of four units.
def centroid(a, b, units):
    if units % 4:
        raise SystemExit("a common-centroid pair needs a multiple of 4 units, not %d" % units)
    return [a, b, b, a] * (units // 4)


# comparator units: width and length of one unit in um, units a device
LATCH_NMOS = (3.0, 0.5, 4)    # M5 and M6
SWITCH     = (2.0, 2.0, 4)    # M7 and M8
LATCH_PMOS = (4.0, 0.71, 8)   # M10 and M11
PRECHARGE  = (2.0, 0.5)       # M9 and M12


def pair_units(kind, size, left_a, gate_a, right_a, left_b, gate_b, right_b):
    w, l, units = size
    return centroid(mos(kind, w, l, left_a, gate_a, right_a), mos(kind, w, l, left_b, gate_b, right_b), units)


COMPARATOR = {
    "ports": "CLKI CINP CINN REFP REFN SB RB VDD VSS".split(),
    "pairs": [("XS", "XR"), ("DS", "DR"), ("SB", "RB"), ("CINP", "CINN"), ("REFN", "REFP")],
    "rows": [
        # quad, lower row: M3 and M2 on opposite diagonals to M4 and M1
        ("mirror", "nmos", [PTAP, mos("nmos", 4, 2, "VSS", "REFP", "XR")]),
        # quad, upper row
        ("mirror", "nmos", [PTAP, mos("nmos", 4, 2, "VSS", "CINP", "XS")]),
        # M5 and M6
        ("mirror", "nmos", [PTAP, dummy("nmos", *LATCH_NMOS[:2])]
                           + pair_units("nmos", LATCH_NMOS, "XS", "RB", "DS", "XR", "SB", "DR")),
        # M7 and M8
        ("mirror", "nmos", [PTAP, dummy("nmos", *SWITCH[:2])]
                           + pair_units("nmos", SWITCH, "DS", "CLKI", "SB", "DR", "CLKI", "RB")),
        # M9, M12 and M10, M11
        ("mirror", "pmos", [NTAP, mos("pmos", *PRECHARGE, "VDD", "CLKI", "SB"),
                            dummy("pmos", *LATCH_PMOS[:2])]
                           + pair_units("pmos", LATCH_PMOS, "VDD", "RB", "SB", "VDD", "SB", "RB")),
    ],
}

SR_LATCH = {
    "ports": "SB RB DOUT VDD VSS".split(),
    "pairs": [("SB", "RB"), ("SBX", "RBX"), ("SBB", "RBB"), ("Q", "QB"), ("NQ", "NB")],
    "rows": [
        # skewed inverters, restoring inverters, NAND pull-downs
        ("mirror", "nmos", [PTAP,
                            mos("nmos", 2.0, 0.5, "VSS", "SB", "SBX"),
                            mos("nmos", 0.5, 0.13, "VSS", "SBX", "SBB"),
                            dummy("nmos", 1.0, 0.13),
                            mos("nmos", 1.0, 0.13, "NQ", "SBB", "Q"),
                            mos("nmos", 1.0, 0.13, "VSS", "Q", "NB")]),
        ("mirror", "pmos", [NTAP,
                            mos("pmos", 0.3, 1.0, "VDD", "SB", "SBX"),
                            mos("pmos", 1.0, 0.13, "VDD", "SBX", "SBB"),
                            dummy("pmos", 1.0, 0.13),
                            mos("pmos", 1.0, 0.13, "VDD", "SBB", "Q"),
                            mos("pmos", 1.0, 0.13, "VDD", "Q", "QB")]),
        # output driver into 20 fF
        ("plain", "nmos", [PTAP,
                           mos("nmos", 0.5, 0.13, "VSS", "Q", "QN"),
                           mos("nmos", 1.5, 0.13, "VSS", "QN", "DOUT"),
                           PTAP]),
        ("plain", "pmos", [NTAP,
                           mos("pmos", 1.0, 0.13, "VDD", "Q", "QN"),
                           mos("pmos", 1.5, 0.13, "VDD", "QN", "DOUT"),
                           mos("pmos", 1.5, 0.13, "DOUT", "QN", "VDD"),
                           NTAP]),
    ],
}

INPUT_SWITCH = {
    "ports": "INP INN VCM CAL CINP CINN VDD VSS".split(),
    "pairs": [("INP", "INN"), ("CINP", "CINN")],
    "rows": [
        # CAL inverters
        ("plain", "nmos", [PTAP,
                           mos("nmos", 0.3, 0.13, "VSS", "CAL", "CALN"),
                           mos("nmos", 0.3, 0.13, "VSS", "CALN", "CALP"),
                           PTAP]),
        ("plain", "pmos", [NTAP,
                           mos("pmos", 0.6, 0.13, "VDD", "CAL", "CALN"),
                           mos("pmos", 0.6, 0.13, "VDD", "CALN", "CALP"),
                           NTAP]),
        # series and shunt gates
        ("mirror", "nmos", [PTAP,
                            mos("nmos", 1, 0.5, "INP", "CALN", "CINP"),
                            mos("nmos", 1, 0.5, "VCM", "CALP", "CINP")]),
        ("mirror", "pmos", [NTAP,
                            mos("pmos", 2, 0.5, "INP", "CALP", "CINP"),
                            mos("pmos", 2, 0.5, "VCM", "CALN", "CINP")]),
    ],
}

CELLS = {
    "horvik_comparator":   COMPARATOR,
    "horvik_sr_latch":     SR_LATCH,
    "horvik_input_switch": INPUT_SWITCH,
}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Block:

    def __init__(self, name, circuit):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.circuit = circuit
        self.swap = {}
        for a, b in circuit["pairs"]:
            self.swap[a], self.swap[b] = b, a
        self.devices = {}
        self.terminals = []   # (channel, net, x, y at the device)
        self.channels = []    # (base y, direction)
        self.label_spot = {}
        self.crossings = {}
        self.mirrored_nets = set()

    def mirror_net(self, net):
        return self.swap.get(net, net)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    # Kit PCells are made one at a time and reused for equal sizes.
    def device(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.devices:
            if kind in ("ptap1", "ntap1"):
                params = {"w": "%gu" % w, "l": "%gu" % l}
            else:
                params = {"w": "%gu" % w, "l": "%gu" % l, "ng": 1}
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit("no PCell %s in SG13_dev" % kind)
            self.devices[key] = cell
        return self.devices[key]

    @staticmethod
    def width(unit):
        kind, w, l = unit[:3]
        if kind in ("ptap1", "ntap1"):
            return 1000
        return snap(680 + l * 1000)

    def row_units(self, style, units):
        if style == "plain":
            placed, x = [], 0
            for i, unit in enumerate(units):
                if i:
                    tap = units[i - 1][3] is None or unit[3] is None
                    x += TAP_GAP if tap else UNIT_GAP
                placed.append((x, unit))
                x += self.width(unit)
            shift = snap(-x / 2)
            return [(x0 + shift, unit) for x0, unit in placed]

        # left half from the axis outwards, then its mirror image
        placed, x = [], -CENTRE_GAP // 2
        inner = None
        for unit in reversed(units):
            if inner is not None:
                tap = unit[3] is None or inner[3] is None
                x -= TAP_GAP if tap else UNIT_GAP
            x -= self.width(unit)
            placed.append((x, unit))
            inner = unit
        mirrored = []
        for x0, unit in placed:
            kind, w, l, left, gate, right = unit
            if left is None:
                image = unit
            else:
                image = (kind, w, l, self.mirror_net(right), self.mirror_net(gate), self.mirror_net(left))
            mirrored.append((-x0 - self.width(unit), image))
        return sorted(placed + mirrored)

    def draw_rows(self):
        y = 0
        for style, kind, units in self.circuit["rows"]:
            placed = self.row_units(style, units)
            gates = len({u[4] for _, u in placed if u[4] is not None})
            y += 600 + PITCH * gates + 600
            base = y
            height = max(int(u[1] * 1000) for _, u in placed)
            gate_channel = len(self.channels)
            self.channels.append((base - 1100, -1))
            sd_channel = len(self.channels)
            self.channels.append((base + height + 600, +1))

            for x0, unit in placed:
                self.place(unit, x0, base, gate_channel, sd_channel)
                if style == "mirror":
                    self.mirrored_nets |= {n for n in (unit[3], unit[4], unit[5]) if n}

            if kind == "pmos":
                left = placed[0][0]
                right = placed[-1][0] + self.width(placed[-1][1])
                # wide enough that the buried layer grown from it covers each ntap1's own
                self.box(NWELL, left - 1300, base - 1300, right + 1300, base + height + 1300)

            sd_nets = len({n for _, u in placed for n in (u[3], u[5]) if n is not None})
            y = base + height + 600 + PITCH * sd_nets

    def place(self, unit, x0, base, gate_channel, sd_channel):
        kind, w, l, left, gate, right = unit
        cell = self.device(kind, w, l)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, base)))
        top = base + int(round(w * 1000))

        if left is None:
            # tap: one strip from its Metal1 square
            self.terminals.append((sd_channel, right, x0 + 500, top - 30))
            return

        length = int(round(l * 1000))
        self.terminals.append((sd_channel, left, x0 + 150, top))
        self.terminals.append((sd_channel, right, x0 + 530 + length, top))

        # gate pad below the activ, contact 0.25 um clear of it
        centre = x0 + 340 + length // 2
        half = max(150, length // 2)
        self.box(GATPOLY, centre - half, base - 480, centre + half, base - 180)
        self.box(CONT, centre - 80, base - 410, centre + 80, base - 250)
        self.terminals.append((gate_channel, gate, centre, base - 200))

    # ------------------------------------------------------------------------
    # Channels: a track a net, pairs on adjacent tracks that cross on the axis
    # ------------------------------------------------------------------------

    def route(self):
        by_channel = {}
        for channel, net, x, y in self.terminals:
            by_channel.setdefault(channel, []).append((net, x, y))

        channels_of = {}
        for channel, items in by_channel.items():
            for net, _, _ in items:
                channels_of.setdefault(net, set()).add(channel)
        spined = sorted(n for n, c in channels_of.items() if len(c) > 1)

        # slot order: pairs first, each on two adjacent slots
        layout_of = {}
        for channel in sorted(by_channel):
            items = by_channel[channel]
            base, direction = self.channels[channel]
            nets = []
            for net, _, _ in items:
                if net not in nets:
                    nets.append(net)
            slots, done = [], set()
            for net in nets:
                if net in done:
                    continue
                partner = self.swap.get(net)
                if partner in nets:
                    a = net if (net, partner) in self.circuit["pairs"] else partner
                    b = self.swap[a]
                    if all(x < 0 for n, x, _ in items if n == a) and \
                       all(x > 0 for n, x, _ in items if n == b):
                        # A only on the left and B only on the right: one slot, no crossing
                        slots.append((a, b, "split"))
                    else:
                        slots.append((a, b))
                    done |= {a, partner}
                else:
                    slots.append((net,))
                    done.add(net)
            track_y, k = {}, 0
            for entry in slots:
                if len(entry) == 3:
                    track_y[entry[0]] = track_y[entry[1]] = base + direction * PITCH * k
                    k += 1
                    continue
                for net in entry:
                    track_y[net] = base + direction * PITCH * k
                    k += 1
            layout_of[channel] = (slots, track_y)

        # Both spines of a pair meet its lower slot, A on the left, B on the right.
        spine_tracks = {}
        for channel, (slots, track_y) in layout_of.items():
            for entry in slots:
                for net in entry[:2]:
                    spine_tracks.setdefault(net, []).append(track_y[entry[0]])
        left_spine, right_spine = self.place_spines(spined, spine_tracks)

        for channel in sorted(by_channel):
            items = by_channel[channel]
            slots, track_y = layout_of[channel]

            # strips and vias
            for net, x, y in items:
                self.strip(net, x, y, slots, track_y)

            # tracks
            for entry in slots:
                if len(entry) == 2:
                    self.crossover(entry, items, track_y, left_spine, right_spine)
                elif len(entry) == 3:
                    a, b = entry[:2]
                    ax = [x for n, x, _ in items if n == a]
                    bx = [x for n, x, _ in items if n == b]
                    if a in left_spine:
                        ax.append(left_spine[a])
                    if b in right_spine:
                        bx.append(right_spine[b])
                    self.track(track_y[a], min(ax) - 200, max(ax) + 200)
                    self.track(track_y[b], min(bx) - 200, max(bx) + 200)
                else:
                    net = entry[0]
                    ends = [x for n, x, _ in items if n == net]
                    if net in left_spine:
                        ends.append(left_spine[net])
                    if net in right_spine:
                        ends.append(right_spine[net])
                    self.track(track_y[net], min(ends) - 200, max(ends) + 200)

        for net, x in list(left_spine.items()) + list(right_spine.items()):
            ys = spine_tracks[net]
            self.box(METAL3, x - 100, min(ys) - 145, x + 100, max(ys) + 145)
            for y in ys:
                self.via2(x, y)

        self.labels()

    # Spines run on Metal3 over the rows, near the middle of their net's
    # terminals, clear of the crossovers and of each other. Pairs and nets of
    # mirrored rows get mirrored spines.
    def place_spines(self, spined, spine_tracks):
        taken = []
        left_spine, right_spine = {}, {}

        def free(x, ys):
            if abs(x) < 1000:
                return False
            low, high = min(ys) - 600, max(ys) + 600
            return all(abs(x - other) >= SPINE_STEP or high < other_low or low > other_high
                       for other, other_low, other_high in taken)

        def find(target, ys, mirrored):
            for step in range(200):
                offset = (step + 1) // 2 * SPINE_STEP * (1 if step % 2 else -1)
                x = snap(target + offset)
                if mirrored and x >= 0:
                    continue
                if free(x, ys) and (not mirrored or free(-x, ys)):
                    return x
            raise SystemExit("%s: no room for a spine" % self.top.name)

        def middle(values):
            values = sorted(values)
            return values[len(values) // 2] if values else -2000

        xs = {}
        for _, net, x, _ in self.terminals:
            xs.setdefault(net, []).append(x)

        for a, b in self.circuit["pairs"]:
            if a not in spined and b not in spined:
                continue
            ys = spine_tracks.get(a, []) + spine_tracks.get(b, [])
            target = middle([x for x in xs.get(a, []) if x < 0] +
                            [-x for x in xs.get(b, []) if x > 0])
            x = find(min(target, -1000), ys, True)
            taken.extend([(x, min(ys), max(ys)), (-x, min(ys), max(ys))])
            if a in spined:
                left_spine[a] = x
            if b in spined:
                right_spine[b] = -x

        for net in spined:
            if net in self.swap:
                continue
            ys = spine_tracks[net]
            if net in self.mirrored_nets:
                x = find(min(-1000, -middle([abs(x) for x in xs[net]])), ys, True)
                taken.extend([(x, min(ys), max(ys)), (-x, min(ys), max(ys))])
                left_spine[net], right_spine[net] = x, -x
            else:
                x = find(middle(xs[net]), ys, False)
                taken.append((x, min(ys), max(ys)))
                left_spine[net] = x
        return left_spine, right_spine

    def strip(self, net, x, y, slots, track_y):
        ty = track_y[net]
        # A net's slot depends on the half for a crossing pair
        for entry in slots:
            if len(entry) == 2 and net in entry and x > 0:
                ty = track_y[entry[1] if net == entry[0] else entry[0]]
        self.box(METAL1, x - 80, y, x + 80, ty)
        self.label_spot.setdefault(net, (x, ty))
        self.via1(x, ty)
        self.box(METAL2, x - 145, ty - 100, x + 145, ty + 100)

    # at least 0.8 um long, for the Metal2 area rule
    def track(self, y, x1, x2):
        if x2 - x1 < 800:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 400, middle + 400
        self.box(METAL2, x1, y - 100, x2, y + 100)

    def crossover(self, pair, items, track_y, left_spine, right_spine):
        a, b = pair
        low, high = track_y[a], track_y[b]
        ax = [x for n, x, _ in items if n == a]
        bx = [x for n, x, _ in items if n == b]
        if a in left_spine:
            ax.append(left_spine[a])
        if b in right_spine:
            bx.append(right_spine[b])

        # The bridged net carries more metal, so the bridge alternates between
        # the two nets of a pair from one channel to the next: every other
        # crossing is the mirror image, with the roles of the two nets swapped.
        count = self.crossings.get(pair, 0)
        self.crossings[pair] = count + 1
        if count % 2:
            low, high, ax, bx = high, low, bx, ax

        # first net: lower slot on the left, upper on the right, joined on Metal2
        self.track(low, min(ax + [-600]) - 200, 100)
        self.track(high, -100, max(ax + [600]) + 200)
        self.box(METAL2, -100, low, 100, high)

        # second net: upper slot on the left, lower on the right, bridged on Metal3
        self.track(high, min(bx + [-CROSS - 500]) - 200, -CROSS + 145)
        self.track(low, CROSS - 145, max(bx + [CROSS + 500]) + 200)
        self.box(METAL3, -CROSS - 100, min(low, high) - 145, -CROSS + 100, max(low, high) + 145)
        self.box(METAL3, -CROSS - 100, low - 100, CROSS + 100, low + 100)
        self.via2(-CROSS, high)
        self.via2(CROSS, low)

    def via1(self, x, y):
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL1, x - 105, y - 145, x + 105, y + 145)

    def via2(self, x, y):
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL2, x - 145, y - 100, x + 145, y + 100)
        self.box(METAL3, x - 100, y - 145, x + 100, y + 145)

    def labels(self):
        layer = self.layer(M2TEXT)
        for net in self.circuit["ports"]:
            spot = self.label_spot.get(net)
            if spot is None:
                raise SystemExit("%s: port %s has no track" % (self.top.name, net))
            self.top.shapes(layer).insert(pya.Text(net, pya.Trans(*spot)))


def build(name, outdir):
    block = Block(name, CELLS[name])
    block.draw_rows()
    block.route()
    path = os.path.join(outdir, name + ".gds")
    block.layout.write(path)
    print("wrote", path)


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: horvik_layout.py OUTDIR [CELL ...]")
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    for name in sys.argv[2:] or CELLS:
        build(name, outdir)


if __name__ == "__main__":
    main()
