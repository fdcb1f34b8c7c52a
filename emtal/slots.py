# ==============================================================================
# slots.py : complex cells drawn from a column list and a routing table
# ==============================================================================

from .draw import RowCell, r3
from .template import TemplateError

# Horizontal levels of li1 and the met1 tracks that a routing table names.
LI_LEVELS = ("nR", "M", "pL", "pH")
MET_TRACKS = {"m1": 1, "m2": 2, "m3": 3, "m4": 4, "m5": 5}
MET_BELOW = {"m1": "nR", "m2": "M", "m3": "M", "m4": "pL", "m5": "pH"}
SUPPLIES = {"G": "VGND", "V": "VPWR"}


class Column:
    def __init__(self, kind, first, second, wide):
        self.kind = kind
        self.wide = wide
        if kind == "c":
            self.nnet = None if first == "." else first
            net, _, level = second.partition(":")
            self.pnet = None if net == "." else net
            self.plevel = level or None
        else:
            self.signal = first
            self.rows = second
        self.x = None

    @property
    def contacted(self):
        return self.kind == "c" and (self.nnet is not None or self.pnet is not None)

    @property
    def side(self):
        """-1 or 1 where the routing li1 of a contact column sits off its
        contacts toward the left or right, else 0."""
        return ("<" in self.wide and -1) or (">" in self.wide and 1) or 0


class SlotCell(RowCell):
    """Contact and gate columns on one diffusion row each, wired on four li1
    levels (nMOS row, gate-contact band, pMOS low and high) and met1 tracks."""

    def __init__(self, name, sites, ports, columns, routes, template, nets=None):
        super().__init__(name, sites, ports, template)
        self.columns = [Column(*parse_column(line)) for line in columns.strip().splitlines()]
        self.check_columns()
        self.routes = parse_routes(routes, len(self.columns))
        self.nets = nets or {}
        self.place()

    # --------------------------------------------------------------------------
    # Column list
    # --------------------------------------------------------------------------

    def check_columns(self):
        cols = self.columns
        if cols[0].kind != "c" or cols[-1].kind != "c":
            raise TemplateError(f"{self.name}: the column list must start and end with a contact column")
        for left, right in zip(cols, cols[1:]):
            if left.kind == "g" and right.kind == "g":
                raise TemplateError(f"{self.name}: two gate columns without a node between them")
        for index, col in enumerate(cols):
            if col.kind == "c" and col.pnet and col.pnet != "V" and col.plevel not in ("l", "h"):
                raise TemplateError(f"{self.name}: column {index} has no pMOS contact level")
            if col.side and (col.kind != "c" or col.nnet == "G" or col.pnet == "V"):
                raise TemplateError(f"{self.name}: column {index} cannot shift its li1")

    def gap_after(self, index):
        t = self.t
        col, nxt = self.columns[index], self.columns[index + 1]
        gap = t.licon_gate_space_sc
        if col.kind == "c" and nxt.kind == "c":
            return r3(2 * t.diff_licon_encl + t.diff_space)
        extra = 0.0
        if "w" in col.wide:
            # li1 of a contact column keeps li.3 to the li1 centred on the gate
            toward = self.shift(index) if col.kind == "c" else -self.shift(index + 1)
            extra += max(0.0, t.li_space + (t.licon - t.length) / 2 - gap + toward)
        if "v" in col.wide:
            # centred gate pads on both sides of a contact column keep poly.2
            pad = t.licon + 2 * t.poly_licon_encl
            node = self.columns[index + 1] if col.kind == "g" else col
            across = t.licon if node.contacted else t.poly_space - 2 * gap
            extra += max(0.0, pad - t.length + t.poly_space - across - 2 * gap)
        return r3(gap + extra)

    def width_of(self, col):
        t = self.t
        if col.kind == "g":
            return t.length
        if col.contacted or self.routed(self.columns.index(col)):
            return t.licon
        return r3(t.poly_space - 2 * t.licon_gate_space_sc)

    def routed(self, index):
        return any(self.routes[level][index] != "." for level in (*LI_LEVELS, *MET_TRACKS))

    def place(self):
        t = self.t
        x = r3(t.diff_edge + t.diff_licon_encl)
        for index, col in enumerate(self.columns):
            col.x = x
            if index + 1 < len(self.columns):
                x = r3(x + self.width_of(col) + self.gap_after(index))
        self.diff_end = r3(self.columns[-1].x + t.licon + t.diff_licon_encl)
        if self.diff_end > self.w - t.diff_edge + 1e-9:
            raise TemplateError(f"{self.name}: the diffusion rows end at {self.diff_end}, past {self.sites} sites")

    def shift(self, index):
        """Offset of the routing li1 of a contact column: the most that keeps
        li.3 to the li1 of the contact column beyond the next gate."""
        t, col = self.t, self.columns[index]
        return r3(col.side * (2 * t.licon_gate_space_sc + t.length - t.li_space))

    def holds_contact(self, index, level):
        col = self.columns[index]
        if col.kind != "c":
            return False
        if level == "nR":
            return col.nnet not in (None, "G")
        if level in ("pL", "pH"):
            return col.pnet not in (None, "V") and col.plevel == level[1].lower()
        return False

    def span(self, index, level=None):
        """li1 extent of a routing cell at a column. A shifted column moves its
        routing li1 and widens the li1 over its contacts to meet it."""
        t, col = self.t, self.columns[index]
        if col.kind == "g":
            return r3(col.x - (t.licon - t.length) / 2), r3(col.x + (t.licon + t.length) / 2)
        if col.contacted:
            left, right = col.x, r3(col.x + t.licon)
        else:
            middle = col.x + self.width_of(col) / 2
            left, right = r3(middle - t.licon / 2), r3(middle + t.licon / 2)
        offset = self.shift(index)
        if not offset:
            return left, right
        if self.holds_contact(index, level):
            return r3(left + min(0.0, offset)), r3(right + max(0.0, offset))
        return r3(left + offset), r3(right + offset)

    def centre(self, index, level=None):
        left, right = self.span(index, level)
        return r3((left + right) / 2)

    # --------------------------------------------------------------------------
    # Level heights
    # --------------------------------------------------------------------------

    def band(self, level):
        t = self.t
        rail = t.li_rail_width / 2
        pin_bottom, pin_top = self.pin_band
        low = r3(pin_top + t.li_space)
        return {
            "nR": (r3(rail + t.li_space), r3(t.htrack(1) + t.mcon / 2)),
            "M": (pin_bottom, pin_top),
            "pL": (low, r3(low + t.licon)),
            "pH": (r3(low + t.licon + t.li_space), r3(t.height - rail - t.li_space)),
        }[level]

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self):
        self.frame()
        self.draw_devices()
        self.draw_contacts()
        self.draw_pads()
        self.draw_li()
        self.draw_met()
        return self.layout

    def breaks(self, row):
        """Diffusion runs of one row, split where two contact columns meet
        with different nets of that row, or where a gate column has no gate
        in that row between two different nets."""
        t = self.t
        runs, start = [], 0
        cols = self.columns
        net = (lambda col: col.nnet) if row == "n" else (lambda col: col.pnet)
        for index in range(len(cols) - 1):
            left, right = cols[index], cols[index + 1]
            if left.kind == "c" and right.kind == "c":
                if net(left) != net(right) or net(left) is None:
                    runs.append((start, index))
                    start = index + 1
            elif left.kind == "g" and row not in left.rows:
                before, after = cols[index - 1], right
                if net(before) and net(after) and net(before) != net(after):
                    gap = r3(after.x - before.x - t.licon - 2 * t.diff_licon_encl)
                    if gap < t.diff_space - 1e-9:
                        raise TemplateError(f"{self.name}: the {row} diffusion split at column {index} "
                                            f"is {gap} wide, difftap.3 needs {t.diff_space}")
                    runs.append((start, index - 1))
                    start = index + 1
        runs.append((start, len(cols) - 1))
        return runs

    def draw_devices(self):
        t = self.t
        nbottom, ntop = t.gate_ndiff_bottom, t.ndiff_top
        pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top
        pad_bottom, pad_top = self.pad_band
        for row, kind, y0, y1 in (("n", "ndiff", nbottom, ntop), ("p", "pdiff", pbottom, ptop)):
            for first, last in self.breaks(row):
                x0 = r3(self.columns[first].x - t.diff_licon_encl)
                x1 = r3(self.columns[last].x + t.licon + t.diff_licon_encl)
                self.rect(kind, x0, y0, x1, y1)
        for col in self.columns:
            if col.kind != "g":
                continue
            if "n" in col.rows:
                self.gate("scnmos", col.x, t.length, nbottom, ntop)
            if "p" in col.rows:
                self.gate("scpmoshvt", col.x, t.length, pbottom, ptop)
            y0 = nbottom - t.poly_endcap if "n" in col.rows else pad_bottom
            y1 = ptop + t.poly_endcap if "p" in col.rows else pad_top
            self.rect("poly", col.x, y0, col.x + t.length, y1)

    def pcut_y(self, level):
        t = self.t
        if level == "l":
            return self.band("pL")[0]
        bottom, top = self.band("pH")
        return r3(bottom + t.li_licon_encl_end)

    def draw_contacts(self):
        t = self.t
        rail = t.li_rail_width / 2
        ground_cut = r3(t.gate_ndiff_bottom + t.diff_licon_encl_corner)
        for index, col in enumerate(self.columns):
            if col.kind != "c":
                continue
            if col.nnet == "G":
                self.cut("ndiffc", col.x, ground_cut)
                self.rect("locali", col.x, -rail, col.x + t.licon, ground_cut + t.licon + t.li_licon_encl_end)
            elif col.nnet:
                self.cut("ndiffc", col.x, self.low_cut)
                self.expect("nR", index, col.nnet)
            if col.pnet == "V":
                y = self.pcut_y("h")
                self.cut("pdiffc", col.x, y)
                self.rect("locali", col.x, self.band("pH")[0], col.x + t.licon, t.height + rail)
            elif col.pnet:
                self.cut("pdiffc", col.x, self.pcut_y(col.plevel))
                self.expect("pL" if col.plevel == "l" else "pH", index, col.pnet)
                if col.plevel == "l":
                    # the low band holds just the licon, so li1 encloses it sideways
                    y0, y1 = self.band("pL")
                    end = t.li_licon_encl_end
                    self.rect("locali", col.x - end, y0, col.x + t.licon + end, y1)

    def expect(self, level, index, net):
        if self.routes[level][index] != net:
            raise TemplateError(f"{self.name}: the {level} level at column {index} is "
                                f"'{self.routes[level][index]}', not the contact's net '{net}'")

    def draw_pads(self):
        """A pad sits on its gate, or on a contact column beside it when the
        column beyond is another gate of the same net (a bridge) or none."""
        t = self.t
        cb = t.gate_contact_bottom
        pad_bottom, pad_top = self.pad_band
        band = self.routes["M"]
        pads = {}
        for index, col in enumerate(self.columns):
            if col.kind != "g":
                continue
            net = self.gate_net(col.signal)
            if band[index] == net:
                pads[index] = [r3(col.x - (t.licon - t.length) / 2), col.x, col.x + t.length]
                continue
            for side in (-1, 1):
                at = index + side
                if not (0 <= at < len(band)) or band[at] != net or self.columns[at].kind != "c":
                    continue
                beyond = index + 2 * side
                if 0 <= beyond < len(self.columns) and self.columns[beyond].kind == "g" \
                        and self.gate_net(self.columns[beyond].signal) != net:
                    continue
                spec = pads.setdefault(at, [self.columns[at].x, col.x, col.x + t.length])
                spec[1], spec[2] = min(spec[1], col.x), max(spec[2], col.x + t.length)
                break
            else:
                raise TemplateError(f"{self.name}: gate column {index} ({col.signal}) has no pad")
        for at in pads:
            if self.columns[at].side:
                raise TemplateError(f"{self.name}: a gate pad sits on the shifted column {at}")
        for cut, x0, x1 in pads.values():
            x0 = min(x0, cut - t.poly_licon_encl)
            x1 = max(x1, cut + t.licon + t.poly_licon_encl)
            self.rect("poly", x0, pad_bottom, x1, pad_top)
            self.cut("polycont", cut, cb)

    def gate_net(self, signal):
        return self.nets.get(signal, signal)

    def draw_li(self):
        t = self.t
        for level in LI_LEVELS:
            y0, y1 = self.band(level)
            for net, first, last in runs(self.routes[level]):
                if level == "nR" and net == "G" or level == "pH" and net == "V":
                    continue
                x0, _ = self.span(first, level)
                _, x1 = self.span(last, level)
                self.rect("locali", x0, y0, x1, y1)
        order = list(LI_LEVELS)
        for lower, upper in zip(order, order[1:]):
            _, y0 = self.band(lower)
            y1, _ = self.band(upper)
            for index, (a, b) in enumerate(zip(self.routes[lower], self.routes[upper])):
                if a == b and a != "." and a not in SUPPLIES:
                    x0, x1 = self.span(index)
                    self.rect("locali", x0, y0, x1, y1)

    def draw_met(self):
        """A met1 strap on its track for each run, with one mcon on each li1
        run below it; pads closer than met1.2 allows are joined at full height.
        A pad that would come within half of met1.2 of a cell side takes its
        m1.5 enclosure above and below the mcon instead of beside it."""
        t = self.t
        strap = t.met1_width / 2
        pad_y = t.mcon / 2 + t.met1_mcon_encl
        for name, track in MET_TRACKS.items():
            y = t.htrack(track)
            row, below = self.routes[name], self.routes[MET_BELOW[name]]
            for net, first, last in runs(row):
                vias = []
                for _, start, end in runs(below[first:last + 1]):
                    if below[first + start] == net:
                        middle = first + (start + end) // 2
                        vias.append(self.centre(middle, MET_BELOW[name]))
                if not vias:
                    raise TemplateError(f"{self.name}: the {name} run of {net} reaches no li1")
                half = {xc: self.via_half(xc) for xc in vias}
                for xc, (_, hy) in half.items():
                    rail = t.rail_width / 2
                    if min(y - hy - rail, t.height - rail - y - hy) < t.met1_space - 1e-9:
                        raise TemplateError(f"{self.name}: the {name} pad of {net} at {xc} stands upright "
                                            f"at the cell side and meets a rail")
                self.rect("metal1", vias[0] - half[vias[0]][0], y - strap, vias[-1] + half[vias[-1]][0], y + strap)
                for xc, nxt in zip(vias, vias[1:] + [None]):
                    hx, hy = half[xc]
                    self.rect("metal1", xc - hx, y - hy, xc + hx, y + hy)
                    self.layout.rect("viali", r3(xc - t.mcon / 2), r3(y - t.mcon / 2),
                                     r3(xc + t.mcon / 2), r3(y + t.mcon / 2))
                    if nxt is not None and nxt - xc < hx + half[nxt][0] + t.met1_space:
                        self.rect("metal1", xc, y - pad_y, nxt, y + pad_y)

    def via_half(self, xc):
        """Half width and half height of the met1 pad of an mcon at xc."""
        t = self.t
        wide = r3(t.mcon / 2 + t.met1_mcon_encl_end)
        narrow = r3(t.mcon / 2 + t.met1_mcon_encl)
        margin = t.met1_space / 2
        if xc - wide < margin - 1e-9 or xc + wide > self.w - margin + 1e-9:
            return narrow, wide
        return wide, narrow

    # --------------------------------------------------------------------------
    # Pins and labels
    # --------------------------------------------------------------------------

    def pin_on_track(self, net, direction, tracks=(2, 3)):
        """Labels the li1 of a net in the gate-contact band over the crossing of
        a vertical track with one of the given horizontal tracks, widening it
        sideways where the band is free."""
        t = self.t
        band = self.routes["M"]
        y0, y1 = self.band("M")
        lefts = [self.span(i, "M")[0] for i in range(len(band))]
        rights = [self.span(i, "M")[1] for i in range(len(band))]
        for net_here, first, last in runs(band):
            if net_here != net:
                continue
            lo = 0.0 + t.li_space / 2
            hi = self.w - t.li_space / 2
            for index in range(first - 1, -1, -1):
                if band[index] != ".":
                    lo = rights[index] + t.li_space
                    break
            for index in range(last + 1, len(band)):
                if band[index] != ".":
                    hi = lefts[index] - t.li_space
                    break
            x0, x1 = lefts[first], rights[last]
            for column in range(self.sites + 1):
                xt = t.vtrack(column)
                a, b = r3(xt - t.mcon / 2), r3(xt + t.mcon / 2)
                if a >= lo - 1e-9 and b <= hi + 1e-9 and self.met_free(xt, tracks):
                    x0, x1 = min(x0, a), max(x1, b)
                    self.rect("locali", x0, y0, x1, y1)
                    self.layout.label("locali", a, y0, b, y1, net, self.ports[net], "signal", direction)
                    return
        raise TemplateError(f"{self.name}: no track crossing can be reached from the pin {net}")

    def met_free(self, x, tracks):
        """True when one of the tracks is clear of met1 at x, so that the
        router can land an mcon there."""
        t = self.t
        for track in tracks:
            name = f"m{track}"
            clear = True
            for net, first, last in runs(self.routes[name]):
                x0 = self.centre(first, MET_BELOW[name]) - t.mcon / 2 - t.met1_mcon_encl_end - t.met1_space
                x1 = self.centre(last, MET_BELOW[name]) + t.mcon / 2 + t.met1_mcon_encl_end + t.met1_space
                if x0 < x + t.mcon / 2 and x - t.mcon / 2 < x1:
                    clear = False
            if clear:
                return True
        return False

    def label_on(self, level, index, text, port=0, use="signal", direction="input"):
        y0, y1 = self.band(level)
        x0, x1 = self.span(index, level)
        if port:
            self.layout.label("locali", x0, y0, x1, y1, text, port, use, direction)
        else:
            self.layout.label("locali", x0, y0, x1, y1, text)


def parse_column(line):
    parts = line.split()
    if len(parts) < 3 or parts[0] not in ("c", "g"):
        raise TemplateError(f"column '{line}' is not 'c NMOS PMOS[:LEVEL]' or 'g SIGNAL ROWS'")
    wide = parts[3] if len(parts) > 3 else ""
    return parts[0], parts[1], parts[2], wide


def parse_routes(text, count):
    routes = {}
    for line in text.strip().splitlines():
        parts = line.split()
        if not parts:
            continue
        name, cells = parts[0], parts[1:]
        if name not in LI_LEVELS and name not in MET_TRACKS:
            raise TemplateError(f"unknown routing level '{name}'")
        if len(cells) != count:
            raise TemplateError(f"routing level {name} has {len(cells)} cells for {count} columns")
        routes[name] = cells
    for name in (*LI_LEVELS, *MET_TRACKS):
        routes.setdefault(name, ["."] * count)
    return routes


def runs(cells):
    """Maximal runs of one net along a level, as (net, first, last)."""
    found, index = [], 0
    while index < len(cells):
        net = cells[index]
        if net == ".":
            index += 1
            continue
        start = index
        while index + 1 < len(cells) and cells[index + 1] == net:
            index += 1
        found.append((net, start, index))
        index += 1
    return found
