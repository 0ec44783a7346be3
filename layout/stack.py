# ----------------------------------------------------------------------------
# stack.py  MOS finger strips and their stress figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

KINDS = {
    "nfet_01v8_lvt": dict(implant="nsdm", tap_implant="psdm", well=False, l_min=0.15),
    "pfet_01v8_lvt": dict(implant="psdm", tap_implant="nsdm", well=True, l_min=0.35),
}

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "met1.label": (68, 5),
    "met1.pin":   (68, 16),
}

W_MIN = 0.42

# ----------------------------------------------------------------------------
# Drawing rules, nm
# ----------------------------------------------------------------------------

END_DIFF      = 290    # outer gate edge to diffusion edge
GAP_DIFF      = 280    # gate to gate, one contact column
CUT           = 170    # licon1 and mcon squares
LICON_PITCH   = 340
MCON_PITCH    = 360
DIFF_ENCLOSE  = 60     # diffusion around licon1, along the column
LI_ENCLOSE    = 80
M1_ENCLOSE    = 30
M1_END        = 60
M1_LENGTH_MIN = 370    # 0.083 um2 on a 0.23 um strap
PAD_GAP       = 300    # diffusion edge to poly licon1 (licon.14, licon.9 + psdm.5a)
POLY_ENCLOSE  = 50
POLY_END      = 80
PAD_MIN       = 270    # poly pad width for one licon1
POLY_SPACE    = 210
ENDCAP        = 130
NPC_ENCLOSE   = 100
IMPLANT       = 125
LVTN_ENCLOSE  = 180
WELL_ENCLOSE  = 180
TAP_WIDTH     = 410
TAP_CLEARANCE = 400    # strip's diffusion, poly and npc to the tap ring

PAD_REACH = PAD_GAP + CUT + POLY_END


class StackError(ValueError):
    pass


@dataclass
class Finger:
    device: str
    index: int          # position on the strip, dummies counted
    x: float            # gate's left edge, um
    gate: str
    drain: str
    source: str
    left: str           # nets of the diffusions either side
    right: str
    sa: float
    sb: float
    as_: float
    ad: float
    ps: float
    pd: float


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    side: str                               # "top" or "bottom", the gate contact row
    fingers: list = field(default_factory=list)


def _count(span, pitch):
    return max(0, (span - CUT) // pitch + 1)


def _spread(low, high, pitch):
    """Cut positions (lower edges) centred in low..high."""
    count = _count(high - low, pitch)
    used = CUT + (count - 1) * pitch
    start = low + (high - low - used) // 2
    return [start + k * pitch for k in range(count)]


class Stack:
    """One diffusion strip of fingers for one or two devices.

    stack() builds it; the geometry is fixed at construction and draw()
    places it in a cell. Local coordinates are um with the strip's diffusion
    from (0, 0) to (length, w).

    Attributes
      kind, w, l, nf, dummies   as given (w and l per finger, um)
      left_dummies, right_dummies
      order                     finger letters without dummies, "A" for the
                                first device of devices, "B" for the second
      devices                   {name: Device}, each with its fingers
      fingers                   every real finger, left to right
      diffusions                net of every diffusion, left to right,
                                dummies included
      length                    diffusion length along the strip, um
      bbox                      (x0, y0, x1, y1) of all drawn layers, um
      pins                      {net: [(layer, (x0, y0, x1, y1)), ...]} in
                                local um, the met1 straps of every net

    Stress figures, per device name
      sa_eff(name), sb_eff(name)    1/Inv_sa - l/2 and alike, um
      inv_sa(name), inv_sb(name)    BSIM4 sums (1/nf) sum 1/(SA_i + l/2), 1/um
      alpha(name)                   1/(1/(2 SA) + 1/(2 SB)), um

    Every Finger carries sa, sb (um), as_, ad (um2) and ps, pd (um); a
    diffusion shared by two fingers, dummy or real, is split between them.
    """

    def __init__(self, kind, w, l, nf, dummies, order, devices, bulk, tap):
        if kind not in KINDS:
            raise StackError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
        for name, value in (("w", w), ("l", l)):
            if not isinstance(value, (int, float)) or value != value:
                raise StackError(f"{name} must be a number in um, not {value!r}")
        if w < W_MIN:
            raise StackError(f"w {w} um is below the {W_MIN} um least finger width")
        if l < KINDS[kind]["l_min"]:
            raise StackError(f"l {l} um is below the {KINDS[kind]['l_min']} um least length of {kind}")
        if not isinstance(nf, int) or nf < 1:
            raise StackError(f"nf must be a whole number of fingers of at least 1, not {nf!r}")
        ends = dummies if isinstance(dummies, tuple) else (dummies, dummies)
        if len(ends) != 2 or any(not isinstance(end, int) or end < 0 for end in ends):
            raise StackError(f"dummies must be a whole number of at least 0, or two, not {dummies!r}")
        if not devices or len(devices) > 2:
            raise StackError("a strip holds one or two devices")

        self.kind, self.w, self.l, self.nf, self.dummies = kind, w, l, nf, dummies
        self.left_dummies, self.right_dummies = ends
        self.bulk, self.tap = bulk, tap
        self.w_nm, self.l_nm = round(w * 1000), round(l * 1000)
        if (self.w_nm % 5) or (self.l_nm % 5):
            raise StackError(f"w {w} and l {l} must lie on the 5 nm grid")

        letters = "AB"[:len(devices)]
        order = letters[0] * nf if order is None else order
        if set(order) - set(letters):
            raise StackError(f"order {order!r} names a device other than {' and '.join(letters)}")
        for letter in letters:
            if order.count(letter) != nf:
                raise StackError(f"order {order!r} has {order.count(letter)} fingers of {letter}, not nf = {nf}")
        self.order = order

        self.devices = {}
        for index, (name, nets) in enumerate(devices.items()):
            drain, gate, source = nets
            if drain == source:
                raise StackError(f"{name} has its drain and source on one net, {drain}")
            self.devices[name] = Device(name, drain, gate, source, ("top", "bottom")[index])
        self._by_letter = dict(zip(letters, self.devices.values()))

        self._pitch = self.l_nm + GAP_DIFF
        if self.l_nm < PAD_MIN and self._pitch - PAD_MIN < POLY_SPACE:
            raise StackError(f"l {l} um is too short for a contacted gate at this pitch")

        self.diffusions = self._assign_nets()
        self.length = (2 * END_DIFF + self._gates() * self.l_nm + (self._gates() - 1) * GAP_DIFF) / 1000
        self.fingers = self._measure()
        self.pins = {}
        self._shapes = []
        self._layout()

    # ------------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------------

    def _gates(self):
        return len(self.order) + self.left_dummies + self.right_dummies

    def _walk(self, start):
        """Nets of the real diffusions from a start net, or the first join found."""
        nets = [start]
        for position, letter in enumerate(self.order):
            device = self._by_letter[letter]
            here = nets[-1]
            if here == device.source:
                nets.append(device.drain)
            elif here == device.drain:
                nets.append(device.source)
            else:
                return None, (position, here, device)
        return nets, None

    def _assign_nets(self):
        first = self._by_letter[self.order[0]]
        failures = []
        for start in (first.source, first.drain):
            nets, failure = self._walk(start)
            if nets is not None:
                break
            failures.append(failure)
        else:
            position, net, device = max(failures, key=lambda item: item[0])
            raise StackError(
                f"order {self.order!r} joins {net} to {device.name} ({device.drain}, {device.source}) "
                f"on the diffusion before finger {position}")
        return [nets[0]] * self.left_dummies + nets + [nets[-1]] * self.right_dummies

    # ------------------------------------------------------------------------
    # Stress and junctions
    # ------------------------------------------------------------------------

    def _gate_x(self, index):
        return END_DIFF + index * self._pitch

    def _diffusion(self, index):
        """Width (nm) and number of gates sharing diffusion index."""
        last = self._gates()
        width = END_DIFF if index in (0, last) else GAP_DIFF
        return width, 1 if index in (0, last) else 2

    def _share(self, index):
        width, sharing = self._diffusion(index)
        area = width * self.w_nm / sharing / 1e6
        perimeter = 2 * (width + self.w_nm) / sharing / 1e3
        return area, perimeter

    def _measure(self):
        total = round(self.length * 1000)
        fingers = []
        for position, letter in enumerate(self.order):
            index = position + self.left_dummies
            device = self._by_letter[letter]
            x = self._gate_x(index)
            left, right = self.diffusions[index], self.diffusions[index + 1]
            area_left, perimeter_left = self._share(index)
            area_right, perimeter_right = self._share(index + 1)
            if left == device.source:
                as_, ps, ad, pd = area_left, perimeter_left, area_right, perimeter_right
            else:
                as_, ps, ad, pd = area_right, perimeter_right, area_left, perimeter_left
            finger = Finger(device.name, index, x / 1000, device.gate, device.drain, device.source,
                            left, right, sa=x / 1000, sb=(total - x - self.l_nm) / 1000,
                            as_=as_, ad=ad, ps=ps, pd=pd)
            fingers.append(finger)
            device.fingers.append(finger)
        return fingers

    def _device(self, name):
        if name not in self.devices:
            raise KeyError(f"no device {name!r} on this strip; it holds {', '.join(self.devices)}")
        return self.devices[name]

    def inv_sa(self, name):
        fingers = self._device(name).fingers
        return sum(1 / (finger.sa + self.l / 2) for finger in fingers) / len(fingers)

    def inv_sb(self, name):
        fingers = self._device(name).fingers
        return sum(1 / (finger.sb + self.l / 2) for finger in fingers) / len(fingers)

    def sa_eff(self, name):
        return 1 / self.inv_sa(name) - self.l / 2

    def sb_eff(self, name):
        return 1 / self.inv_sb(name) - self.l / 2

    def alpha(self, name):
        return 1 / (1 / (2 * self.sa_eff(name)) + 1 / (2 * self.sb_eff(name)))

    # ------------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------------

    def _box(self, layer, x0, y0, x1, y1, net=None):
        self._shapes.append((layer, (x0, y0, x1, y1)))
        if net is not None:
            self.pins.setdefault(net, []).append((layer, tuple(v / 1000 for v in (x0, y0, x1, y1))))

    def _row(self, side):
        """y range of licon1 on the gate contact row of one side."""
        if side == "top":
            return self.w_nm + PAD_GAP, self.w_nm + PAD_GAP + CUT
        return -PAD_GAP - CUT, -PAD_GAP

    def _pad(self, index, side, strap):
        """Poly pad and its contacts on one gate; strap adds mcon for met1."""
        x0 = self._gate_x(index)
        x1 = x0 + self.l_nm
        if x1 - x0 < PAD_MIN:
            middle = (x0 + x1) // 2
            x0, x1 = middle - PAD_MIN // 2, middle + PAD_MIN // 2
        c0, c1 = self._row(side)
        if side == "top":
            self._box("poly", x0, c0 - POLY_ENCLOSE, x1, c1 + POLY_END)
        else:
            self._box("poly", x0, c0 - POLY_END, x1, c1 + POLY_ENCLOSE)
        cuts = _spread(x0 + POLY_ENCLOSE, x1 - POLY_ENCLOSE, LICON_PITCH)
        for cx in cuts:
            self._box("licon1", cx, c0, cx + CUT, c1)
        self._box("li1", cuts[0], c0 - LI_ENCLOSE, cuts[-1] + CUT, c1 + LI_ENCLOSE)
        if not strap:
            return None
        vias = _spread(cuts[0], cuts[-1] + CUT, MCON_PITCH)
        for vx in vias:
            self._box("mcon", vx, c0, vx + CUT, c1)
        return vias[0], vias[-1] + CUT

    def _layout(self):
        w, gates = self.w_nm, self._gates()
        total = round(self.length * 1000)

        # diffusion and gates
        self._box("diff", 0, 0, total, w)
        sides = [None] * gates
        for finger in self.fingers:
            sides[finger.index] = self.devices[finger.device].side
        # dummy ties sit opposite the neighbouring real finger's contacts
        left, right = self.left_dummies, self.right_dummies
        for end in range(left):
            sides[end] = "bottom" if sides[left] == "top" else "top"
        for end in range(right):
            sides[gates - 1 - end] = "bottom" if sides[gates - right - 1] == "top" else "top"
        for index in range(gates):
            x = self._gate_x(index)
            low = -PAD_GAP if sides[index] == "bottom" else -ENDCAP
            high = w + PAD_GAP if sides[index] == "top" else w + ENDCAP
            self._box("poly", x, low, x + self.l_nm, high)

        # diffusion columns
        y_cuts = _spread(DIFF_ENCLOSE, w - DIFF_ENCLOSE, LICON_PITCH)
        y_vias = _spread(max(M1_END, y_cuts[0] - LI_ENCLOSE),
                         min(w - M1_END, y_cuts[-1] + CUT + LI_ENCLOSE), MCON_PITCH)
        columns = []
        for index in range(gates + 1):
            width, _ = self._diffusion(index)
            start = 0 if index == 0 else self._gate_x(index - 1) + self.l_nm
            cx = start + (width - CUT) // 2
            columns.append(cx)
            for cy in y_cuts:
                self._box("licon1", cx, cy, cx + CUT, cy + CUT)
            self._box("li1", cx, y_cuts[0] - LI_ENCLOSE, cx + CUT, y_cuts[-1] + CUT + LI_ENCLOSE)
            for vy in y_vias:
                self._box("mcon", cx, vy, cx + CUT, vy + CUT)
            m0, m1 = y_vias[0] - M1_END, y_vias[-1] + CUT + M1_END
            if m1 - m0 < M1_LENGTH_MIN:
                m0, m1 = (m0 + m1 - M1_LENGTH_MIN) // 2, (m0 + m1 + M1_LENGTH_MIN) // 2
            self._box("met1", cx - M1_ENCLOSE, m0, cx + CUT + M1_ENCLOSE, m1, net=self.diffusions[index])

        # gate straps
        for device in self.devices.values():
            span = []
            for finger in device.fingers:
                span.extend(self._pad(finger.index, device.side, strap=True))
            c0, c1 = self._row(device.side)
            self._box("met1", min(span) - M1_END, c0 - M1_END, max(span) + M1_END, c1 + M1_END,
                      net=device.gate)

        # dummies on the end rails
        for first, last, rail_column in ((0, left - 1, left), (gates - right, gates - 1, gates - right)):
            if last < first:
                continue
            side = sides[first]
            for index in range(first, last + 1):
                self._pad(index, side, strap=False)
            c0, c1 = self._row(side)
            reach = (c0 - LI_ENCLOSE, c1 + LI_ENCLOSE)
            low_column = min(first, rail_column)
            high_column = max(last + 1, rail_column)
            self._box("li1", columns[low_column], reach[0], columns[high_column] + CUT, reach[1])
            for column in range(low_column, high_column + 1):
                x = columns[column]
                if side == "top":
                    self._box("li1", x, y_cuts[-1], x + CUT, reach[1])
                else:
                    self._box("li1", x, reach[0], x + CUT, y_cuts[0] + CUT)

        # npc over each contact row
        for side in set(sides):
            c0, c1 = self._row(side)
            self._box("npc", -NPC_ENCLOSE, c0 - NPC_ENCLOSE, total + NPC_ENCLOSE, c1 + NPC_ENCLOSE)

        # implant, threshold and well
        spec = KINDS[self.kind]
        self._box(spec["implant"], -IMPLANT, -IMPLANT, total + IMPLANT, w + IMPLANT)
        y_low = -(PAD_REACH + NPC_ENCLOSE - POLY_END) if "bottom" in sides else -ENDCAP
        y_high = w + PAD_REACH + NPC_ENCLOSE - POLY_END if "top" in sides else w + ENDCAP
        self._box("lvtn", -LVTN_ENCLOSE, min(-LVTN_ENCLOSE, y_low), total + LVTN_ENCLOSE,
                  max(w + LVTN_ENCLOSE, y_high))
        outline = [-LVTN_ENCLOSE, min(-LVTN_ENCLOSE, y_low), total + LVTN_ENCLOSE, max(w + LVTN_ENCLOSE, y_high)]
        if self.tap:
            outline = self._ring(-TAP_CLEARANCE, y_low - TAP_CLEARANCE,
                                 total + TAP_CLEARANCE, y_high + TAP_CLEARANCE)
        if spec["well"]:
            outline = [outline[0] - WELL_ENCLOSE, outline[1] - WELL_ENCLOSE,
                       outline[2] + WELL_ENCLOSE, outline[3] + WELL_ENCLOSE]
            self._box("nwell", *outline)
        self.bbox = tuple(v / 1000 for v in outline)

    def _ring(self, x0, y0, x1, y1):
        """Tap ring whose inner edge is x0, y0, x1, y1; returns its outer edge."""
        implant = KINDS[self.kind]["tap_implant"]
        t = TAP_WIDTH
        sides = [(x0 - t, y0 - t, x1 + t, y0, "x"), (x0 - t, y1, x1 + t, y1 + t, "x"),
                 (x0 - t, y0, x0, y1, "y"), (x1, y0, x1 + t, y1, "y")]
        for a0, b0, a1, b1, axis in sides:
            self._box("tap", a0, b0, a1, b1)
            self._box(implant, a0 - IMPLANT, b0 - IMPLANT, a1 + IMPLANT, b1 + IMPLANT)
            if axis == "x":
                middle = (b0 + b1) // 2 - CUT // 2
                line = (a0 + (t - CUT) // 2 - LI_ENCLOSE, a1 - (t - CUT) // 2 + LI_ENCLOSE)
                for cx in _spread(a0 + 120, a1 - 120, LICON_PITCH):
                    self._box("licon1", cx, middle, cx + CUT, middle + CUT)
                for vx in _spread(a0 + 120, a1 - 120, MCON_PITCH):
                    self._box("mcon", vx, middle, vx + CUT, middle + CUT)
                self._box("li1", line[0], middle, line[1], middle + CUT)
                self._box("met1", a0 + M1_END, middle - M1_ENCLOSE, a1 - M1_END,
                          middle + CUT + M1_ENCLOSE, net=self.bulk)
            else:
                middle = (a0 + a1) // 2 - CUT // 2
                for cy in _spread(b0 + 120, b1 - 120, LICON_PITCH):
                    self._box("licon1", middle, cy, middle + CUT, cy + CUT)
                for vy in _spread(b0 + 120, b1 - 120, MCON_PITCH):
                    self._box("mcon", middle, vy, middle + CUT, vy + CUT)
                self._box("li1", middle, b0 - t + 120, middle + CUT, b1 + t - 120)
                self._box("met1", middle - M1_ENCLOSE, b0 - t + M1_END, middle + CUT + M1_ENCLOSE,
                          b1 + t - M1_END, net=self.bulk)
        return [x0 - t, y0 - t, x1 + t, y1 + t]

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def local(self, x, flip=False):
        """x of a local point (um) on the strip drawn mirrored or not."""
        return self.length - x if flip else x

    def draw(self, cell, origin=(0.0, 0.0), labels=False, flip=False):
        """Draw into a klayout.db cell with its diffusion's corner at origin (um), mirrored
        about the strip's middle when flip is set."""
        import klayout.db as kdb

        layout = cell.layout()
        if abs(layout.dbu - 0.001) > 1e-12:
            raise StackError(f"the layout's database unit is {layout.dbu} um, not 0.001")
        dx, dy = round(origin[0] * 1000), round(origin[1] * 1000)
        total = round(self.length * 1000)
        regions = {}
        for layer, (x0, y0, x1, y1) in self._shapes:
            if flip:
                x0, x1 = total - x1, total - x0
            regions.setdefault(layer, kdb.Region()).insert(kdb.Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        for layer, region in regions.items():
            target = layout.layer(*LAYERS[layer])
            if layer in ("licon1", "mcon"):
                cell.shapes(target).insert(region)
            else:
                cell.shapes(target).insert(region.merged())
        if labels:
            for net, shapes in self.pins.items():
                _, (x0, y0, x1, y1) = shapes[0]
                if flip:
                    x0, x1 = self.length - x1, self.length - x0
                where = kdb.DTrans(origin[0] + (x0 + x1) / 2, origin[1] + (y0 + y1) / 2)
                cell.shapes(layout.layer(*LAYERS["met1.label"])).insert(kdb.DText(net, where))
                cell.shapes(layout.layer(*LAYERS["met1.pin"])).insert(
                    kdb.DBox(x0, y0, x1, y1).moved(origin[0], origin[1]))
        return cell


def stack(kind, w, l, nf, dummies, order=None, devices=None, bulk=None, tap=False,
          cell=None, origin=(0.0, 0.0), labels=False, flip=False):
    """One diffusion strip of nf fingers per device, with dummies at each end.

    kind      "nfet_01v8_lvt" or "pfet_01v8_lvt"
    w, l      finger width and length, um
    nf        fingers of each device
    dummies   fingers at each end, or (left, right); gate and both
              diffusions on the net of the strip's end diffusion, so they
              extract as shorted devices
    order     finger letters, "A" for the first device and "B" for the
              second; default all "A". Units of two fingers around a drain
              are "AA" or "BB". An order that puts two nets of different
              terminals on one diffusion is refused.
    devices   {name: (drain, gate, source)}, one or two entries; the first
              gets its gate row on top, the second below the strip
    bulk      net of the well or substrate, used for the tap ring
    tap       draw a tap ring (n-tap in the n-well for pfet, p-tap for nfet)
    cell      a klayout.db Cell to draw into at origin (um); None draws nothing
    flip      draw the strip mirrored about its middle

    Returns a Stack (its docstring lists what it answers). Raises StackError
    with the reason for a garbled size, an unknown kind or a joining order.
    """
    if devices is None:
        devices = {"A": ("d", "g", "s")}
    strip = Stack(kind, w, l, nf, dummies, order, dict(devices), bulk, tap)
    if cell is not None:
        strip.draw(cell, origin, labels, flip)
    return strip


def units(unit_order, size=2):
    """Finger order from a unit order: "ABBA" with size 2 is "AABBBBAA"."""
    return "".join(letter * size for letter in unit_order)
