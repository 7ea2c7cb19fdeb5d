"""Finger rows, guard rings and bus-and-trunk routing for the drawn core, in klayout.db."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# nets that carry the pump current get wide buses and trunks
WIDE = {"out", "dummy", "tail_p", "tail_n", "vdd", "vss"}

SPACE = 0.3          # between buses, trunks and blocks
RING = 0.29          # tap ring width
CLEAR = 0.45         # from devices to the inner edge of a ring
BAR = 0.41           # gate bar height


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def cuts(self, layer, x1, y1, x2, y2, size, gap):
        """An array of square cuts centred in a box."""
        columns = max(1, int((x2 - x1 + gap) / (size + gap) + 1e-6))
        rows = max(1, int((y2 - y1 + gap) / (size + gap) + 1e-6))
        left = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * gap) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * gap) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + gap), bottom + row * (size + gap)
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.box("met1", x1, y1, x2, y2)
        self.box("met2", x1, y1, x2, y2)
        self.cuts("via1", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)

    def via2(self, x1, y1, x2, y2):
        self.box("met2", x1, y1, x2, y2)
        self.box("met3", x1, y1, x2, y2)
        self.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)

    def via3(self, x1, y1, x2, y2):
        self.box("met3", x1, y1, x2, y2)
        self.box("met4", x1, y1, x2, y2)
        self.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, 0.2)

    def write(self, path):
        for layer, region in self.regions.items():
            if not region.is_empty():
                self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        for layer, text, x, y in self.texts:
            self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))
        self.layout.write(str(path))


class Island:
    """One piece of diffusion: strips[i] and strips[i + 1] lie either side of the finger with gate gates[i]."""

    def __init__(self, strips, gates):
        assert len(gates) == len(strips) - 1
        self.strips, self.gates = list(strips), list(gates)


def dummy_island(tie):
    return Island([tie, tie], [tie])


def mirror_row(drains, source, gate, tie=None):
    """Two fingers a unit around their own drain, sources shared, dummies at both ends."""
    tie = tie or source
    strips, gates = [source], []
    for drain in drains:
        strips += [drain, source]
        gates += [gate, gate]
    if source == tie:
        return [Island([tie] + strips + [tie], [tie] + gates + [tie])]
    return [dummy_island(tie), Island(strips, gates), dummy_island(tie)]


def pair_row(units, source, tie=None):
    """units are (drain, gate); sources shared."""
    tie = tie or source
    strips, gates = [source], []
    for drain, gate in units:
        strips += [drain, source]
        gates += [gate, gate]
    if source == tie:
        return [Island([tie] + strips + [tie], [tie] + gates + [tie])]
    return [dummy_island(tie), Island(strips, gates), dummy_island(tie)]


def cascode_row(units, gate, tie):
    """units are (source, drain); a unit of another device starts a new island."""
    islands = [dummy_island(tie)]
    previous = None
    for source, drain in units:
        if (source, drain) != previous:
            islands.append(Island([source], []))
        islands[-1].strips += [drain, source]
        islands[-1].gates += [gate, gate]
        previous = (source, drain)
    return islands + [dummy_island(tie)]


class Row:
    def __init__(self, kind, length, width, islands, lvt=False, strip=0.29):
        self.kind, self.length, self.width, self.islands = kind, length, width, islands
        self.tie = "vss" if kind == "n" else "vdd"
        self.lvt, self.strip = lvt, strip
        gates = []
        for island in islands:
            for gate in island.gates:
                if gate != self.tie and gate not in gates:
                    gates.append(gate)
        assert 1 <= len(gates) <= 2, gates
        self.bar_gate = gates[0]
        self.pad_gate = gates[1] if len(gates) > 1 else None
        nets = []
        for island in islands:
            for net in island.strips:
                if net not in nets:
                    nets.append(net)
        self.drain_nets = nets
        self.gate_nets = [gate for gate in (self.bar_gate, self.pad_gate) if gate]

    def layout_x(self):
        """Strip and finger x positions from 0, with 0.27 um between islands."""
        pitch, x = self.length + self.strip, 0.0
        strips, fingers = [], []
        for number, island in enumerate(self.islands):
            if number:
                x += 0.27
            for index, net in enumerate(island.strips):
                strips.append((x + index * pitch, net))
                if index < len(island.gates):
                    fingers.append((x + index * pitch + self.strip, island.gates[index]))
            x += (len(island.strips) - 1) * pitch + self.strip
        return strips, fingers, x


def bus_height(net):
    return 1.0 if net in WIDE else 0.5


def draw_row(canvas, row, x0, y0, buses):
    """Draw row and its buses from y0 up, adding the met2 buses to buses; returns the top and the ring's outline."""
    half = 0.085
    strips, fingers, length = row.layout_x()
    width, gate_len = row.width, row.length

    # gate buses below the ring
    y = y0
    gate_bus = {}
    for net in reversed(row.gate_nets):
        gate_bus[net] = (y, y + bus_height(net))
        y += bus_height(net) + SPACE
    ring_bottom = y
    bar_drop = 0.85 if row.pad_gate else 0.40
    yd = snap(ring_bottom + RING + CLEAR + BAR + bar_drop)
    exit_left = x0 - 0.9
    exit_right = x0 + length + 0.9
    ring_left = exit_left - 0.2 - CLEAR
    ring_right = exit_right + 0.13 + CLEAR
    ring_top = yd + width + 0.53 + CLEAR
    xd = x0

    # diffusion, implant, threshold
    for island_x, island_end in _island_spans(row, xd):
        canvas.box("diff", island_x, yd, island_end, yd + width)
    implant = "nsdm" if row.kind == "n" else "psdm"
    canvas.box(implant, xd - 0.125, yd - 0.125, xd + length + 0.125, yd + width + 0.125)
    if row.lvt:
        canvas.box("lvtn", xd - 0.18, yd - 0.18, xd + length + 0.18, yd + width + 0.18)

    # source and drain strips
    for x, net in strips:
        x = xd + x
        centre = x + row.strip / 2
        canvas.cuts("licon", centre - half, yd + 0.08, centre + half, yd + width - 0.08, 0.17, 0.17)
        canvas.box("li", centre - half, yd, centre + half, yd + width)
        canvas.cuts("mcon", centre - half, yd + 0.06, centre + half, yd + width - 0.06, 0.17, 0.19)

    # fingers and their gate connections
    bar_y = (yd - bar_drop - BAR, yd - bar_drop)
    bar_fingers, pad_fingers = [], []
    for x, gate in fingers:
        x = xd + x
        centre = x + gate_len / 2
        if gate == row.tie:
            canvas.box("poly", x, yd - 0.13, x + gate_len, yd + width + 0.53)
            pad = max(gate_len, 0.33) / 2
            canvas.box("poly", centre - pad, yd + width + 0.2, centre + pad, yd + width + 0.53)
            canvas.box("licon", centre - half, yd + width + 0.28, centre + half, yd + width + 0.45)
            canvas.box("npc", centre - half - 0.1, yd + width + 0.18, centre + half + 0.1, yd + width + 0.55)
            outer = _tie_strip(strips, xd, x, gate_len, row.strip, xd + length / 2)
            canvas.box("li", min(outer, centre - pad), yd + width + 0.28, max(outer + 2 * half, centre + pad), yd + width + 0.45)
            canvas.box("li", outer, yd, outer + 2 * half, yd + width + 0.45)
        elif gate == row.bar_gate:
            canvas.box("poly", x, bar_y[0], x + gate_len, yd + width + 0.13)
            bar_fingers.append(centre)
        else:
            canvas.box("poly", x, yd - 0.53, x + gate_len, yd + width + 0.13)
            pad = max(gate_len, 0.33) / 2
            canvas.box("poly", centre - pad, yd - 0.53, centre + pad, yd - 0.2)
            canvas.box("licon", centre - half, yd - 0.445, centre + half, yd - 0.275)
            canvas.box("li", centre - pad, yd - 0.445, centre + pad, yd - 0.275)
            canvas.box("mcon", centre - half, yd - 0.445, centre + half, yd - 0.275)
            pad_fingers.append((centre, pad))

    # pads of one gate that sit one pitch apart are joined
    for (left, pad), (right, _) in zip(pad_fingers, pad_fingers[1:]):
        if right - left - 2 * pad < 0.21:
            canvas.box("poly", left, yd - 0.53, right, yd - 0.2)
            canvas.box("li", left, yd - 0.445, right, yd - 0.275)
    if pad_fingers:
        first = pad_fingers[0][0] - pad_fingers[0][1]
        canvas.box("npc", first - 0.1, yd - 0.545, xd + length + 0.1, yd - 0.175)
        canvas.box("met1", first, yd - 0.475, exit_right + 0.13, yd - 0.245)
        low, high = gate_bus[row.pad_gate]
        canvas.box("met1", exit_right - 0.13, low, exit_right + 0.13, yd - 0.245)
        canvas.via1(exit_right - 0.13, low + 0.02, exit_right + 0.13, high - 0.02)

    # gate bar, contacted at every finger and brought out on the left
    canvas.box("poly", exit_left - 0.2, bar_y[0], bar_fingers[-1] + 0.2, bar_y[1])
    canvas.box("npc", exit_left - 0.2, bar_y[0], bar_fingers[-1] + 0.2, bar_y[1])
    middle = (bar_y[0] + bar_y[1]) / 2
    for centre in bar_fingers + [exit_left]:
        canvas.box("licon", centre - half, middle - half, centre + half, middle + half)
    canvas.box("li", exit_left - half - 0.08, middle - half, bar_fingers[-1] + half + 0.08, middle + half)
    canvas.box("mcon", exit_left - half, middle - half, exit_left + half, middle + half)
    low, high = gate_bus[row.bar_gate]
    canvas.box("met1", exit_left - 0.13, low, exit_left + 0.13, middle + half + 0.06)
    canvas.via1(exit_left - 0.13, low + 0.02, exit_left + 0.13, high - 0.02)

    # guard ring
    ring = (ring_left, ring_bottom, ring_right, ring_top + RING)
    _ring(canvas, row.kind, *ring)

    # drain buses above the ring, one strap a strip
    y = ring[3] + SPACE
    drain_bus = {}
    for net in row.drain_nets:
        drain_bus[net] = (y, y + bus_height(net))
        y += bus_height(net) + SPACE
    for x, net in strips:
        centre = xd + x + row.strip / 2
        low, high = drain_bus[net]
        canvas.box("met1", centre - 0.13, yd, centre + 0.13, high - 0.02)
        canvas.via1(centre - 0.13, low + 0.02, centre + 0.13, high - 0.02)
        if net == row.tie:
            canvas.box("mcon", centre - half, ring_top + RING / 2 - half, centre + half, ring_top + RING / 2 + half)

    for net, (low, high) in list(gate_bus.items()) + list(drain_bus.items()):
        buses.append((net, ring_left, low, high))
    return y, (ring_left, ring_bottom, ring_right, ring_top + RING)


def _island_spans(row, xd):
    pitch, x, spans = row.length + row.strip, 0.0, []
    for number, island in enumerate(row.islands):
        if number:
            x += 0.27
        end = x + (len(island.strips) - 1) * pitch + row.strip
        spans.append((xd + x, xd + end))
        x = end
    return spans


def _tie_strip(strips, xd, finger_x, gate_len, strip, middle):
    """The left edge of the li of the outer strip beside a dummy finger."""
    if finger_x < middle:
        chosen = finger_x - strip
    else:
        chosen = finger_x + gate_len
    assert any(abs(xd + x - chosen) < 1e-6 for x, _ in strips)
    return chosen + strip / 2 - 0.085


def _ring(canvas, kind, x1, y1, x2, y2):
    """Tap ring with its li; p+ in the substrate for nfets, n+ in the n-well for pfets."""
    for box in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        canvas.box("tap", *box)
    implant = "psdm" if kind == "n" else "nsdm"
    outer = db.Region(db.Box(nm(x1 - 0.125), nm(y1 - 0.125), nm(x2 + 0.125), nm(y2 + 0.125)))
    inner = db.Region(db.Box(nm(x1 + RING + 0.125), nm(y1 + RING + 0.125), nm(x2 - RING - 0.125), nm(y2 - RING - 0.125)))
    canvas.regions[implant].insert(outer - inner)
    if kind == "p":
        canvas.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    half, middle = 0.085, RING / 2
    for a, b, fixed, horizontal in ((x1, x2, y1, True), (x1, x2, y2 - RING, True), (y1, y2, x1, False), (y1, y2, x2 - RING, False)):
        if horizontal:
            canvas.box("li", a, fixed + middle - half, b, fixed + middle + half)
            canvas.cuts("licon", a + 0.4, fixed + middle - half, b - 0.4, fixed + middle + half, 0.17, 0.17)
        else:
            canvas.box("li", fixed + middle - half, a, fixed + middle + half, b)
            canvas.cuts("licon", fixed + middle - half, a + 0.4, fixed + middle + half, b - 0.4, 0.17, 0.17)


def trunks(canvas, buses, x_start, ports, extra=()):
    """One vertical met3 trunk a net right of the rows, each met2 bus run out to its own trunk."""
    nets = []
    for net, *_ in list(buses) + list(extra):
        if net not in nets:
            nets.append(net)
    x, place = x_start, {}
    for net in nets:
        width = 1.5 if net in WIDE else 0.6
        place[net] = (x, x + width)
        x += width + 0.5
    spans = {}
    for net, left, low, high in buses:
        t1, t2 = place[net]
        canvas.box("met2", left, low, t2, high)
        canvas.via2(t1, low, t2, high)
        spans.setdefault(net, []).append((low, high))
    for net, low, high in extra:
        spans.setdefault(net, []).append((low, high))
    for net, pieces in spans.items():
        t1, t2 = place[net]
        bottom, top = min(p[0] for p in pieces), max(p[1] for p in pieces)
        canvas.box("met3", t1, bottom, t2, top)
        if net in ports:
            canvas.label("met3", net, (t1 + t2) / 2, (bottom + top) / 2)
    return place, x


def stack(canvas, rows, x0=0.0, y0=0.0):
    """Rows one above the other; returns the buses, the outlines and the top."""
    buses, outlines, y = [], [], y0
    for row in rows:
        y, outline = draw_row(canvas, row, x0, y, buses)
        outlines.append(outline)
        y += SPACE
    return buses, outlines, y


def high_po_resistor(canvas, cx, cy, width, length):
    """Vertical res_high_po; returns the met1 boxes of the bottom and top terminals."""
    half, end = length / 2, 2.08
    canvas.box("poly", cx - width / 2, cy - half - end, cx + width / 2, cy + half + end)
    canvas.box("polyres", cx - width / 2, cy - half, cx + width / 2, cy + half)
    for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        canvas.box(layer, cx - width / 2 - grow, cy - half - end - grow, cx + width / 2 + grow, cy + half + end + grow)
    terminals = []
    for sign in (-1, 1):
        inner, outer = cy + sign * half, cy + sign * (half + end)
        # slotted poly contacts, 0.19 by 2.0 um
        for offset in (-0.355, 0.355):
            canvas.box("licon", cx + offset - 0.095, inner, cx + offset + 0.095, inner + sign * 2.0)
        canvas.box("li", cx - width / 2, inner - sign * 0.08, cx + width / 2, outer)
        low, high = min(inner, outer), max(inner, outer)
        canvas.cuts("mcon", cx - 0.6, low + 0.1, cx + 0.6, high - 0.1, 0.17, 0.19)
        box = (cx - 0.655, low + 0.04, cx + 0.655, high - 0.04)
        canvas.box("met1", *box)
        terminals.append(box)
    return terminals


def mim_capacitor(canvas, x, y, width, length):
    """cap_mim_m3_1 with its lower left capm corner at (x, y); met3 is the bottom plate, met4 the top."""
    canvas.box("capm", x, y, x + width, y + length)
    canvas.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    canvas.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    canvas.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, 0.2)
