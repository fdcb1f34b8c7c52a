# ==============================================================================
# draw.py : row frame, devices and contacts on the rule table
# ==============================================================================

from .mag import Layout
from .template import GRID, TEMPLATE


def r3(value):
    return round(value, 3)


class RowCell:
    """A cell on the emtal7t row; every coordinate is in um from its origin."""

    def __init__(self, name, sites, ports, template=TEMPLATE, lef_class="CORE"):
        self.t = template
        self.name = name
        self.sites = sites
        self.w = template.width(sites)
        self.h = template.height
        self.ports = {port: index + 1 for index, port in enumerate(ports)}
        self.layout = Layout(name, self.w, self.h)
        self.layout.properties.update({
            "LEFclass": lef_class,
            "LEFsite": template.site_name,
            "LEFsymmetry": "X Y",
        })

    # --------------------------------------------------------------------------
    # Frame
    # --------------------------------------------------------------------------

    def rails(self):
        t, w, h = self.t, self.w, self.h
        half, li_half = t.rail_width / 2, t.li_rail_width / 2
        for y in (0.0, h):
            self.layout.rect("metal1", 0, r3(y - half), w, r3(y + half))
            self.layout.rect("locali", 0, r3(y - li_half), w, r3(y + li_half))
            for index in range(self.sites):
                x = r3(t.vtrack(index) - t.mcon / 2)
                self.layout.rect("viali", x, r3(y - t.mcon / 2), r3(x + t.mcon), r3(y + t.mcon / 2))
        self.power_label("VGND", 0.0, "ground")
        self.power_label("VPWR", h, "power")

    def power_label(self, name, y, use):
        t = self.t
        x = r3(t.vtrack(0) - t.mcon / 2)
        self.layout.label("metal1", x, r3(y - t.mcon / 2), r3(x + t.mcon), r3(y + t.mcon / 2),
                          name, self.ports[name], use, "bidirectional", "abutment")

    def wells(self, bodies=True):
        t, w = self.t, self.w
        side = t.nwell_overhang
        self.layout.rect("nwell", -side, t.nwell_bottom, r3(w + side), t.nwell_top)
        if not bodies:
            return
        x = r3(t.vtrack(0) - t.mcon / 2)
        ytop = r3(t.height - t.mcon / 2)
        self.layout.label("nwell", x, ytop, r3(x + t.mcon), t.height,
                          "VPB", self.ports["VPB"], "power", "bidirectional")
        self.layout.rect("pwell", x, 0, r3(x + t.mcon), r3(t.mcon / 2))
        self.layout.label("pwell", x, 0, r3(x + t.mcon), r3(t.mcon / 2),
                          "VNB", self.ports["VNB"], "ground", "bidirectional")

    def implants(self, hvtp=True, npc=True):
        """Full-width bands that run 0.19 um into the next row, so that a band
        meets the next row's bands over one implant width wherever they touch."""
        t, w = self.t, self.w
        over = t.implant_overhang
        self.layout.hint("NSDM", 0, -over, w, t.implant_split)
        self.layout.hint("PSDM", 0, t.implant_split, w, r3(t.height + over))
        if hvtp:
            self.layout.hint("HVTP", 0, t.nwell_bottom, w, r3(t.height + over))
        if npc:
            grow = t.npc_licon_encl
            self.layout.hint("NPC", 0, r3(t.gate_contact_bottom - grow), w, r3(t.gate_contact_top + grow))

    def frame(self):
        self.rails()
        self.wells()
        self.implants()

    # --------------------------------------------------------------------------
    # Contacts
    # --------------------------------------------------------------------------

    def cut(self, kind, x, y):
        c = self.t.licon
        return self.layout.rect(kind, r3(x), r3(y), r3(x + c), r3(y + c))

    def cut_column(self, kind, x, y0, y1):
        """Licons stacked from y0 up to y1 at most, at the licon.2 pitch."""
        t = self.t
        pitch = t.licon + t.licon_space
        count = int((y1 - y0 - t.licon) / pitch + 1e-6) + 1
        span = t.licon + (count - 1) * pitch
        start = r3(y0 + (y1 - y0 - span) / 2)
        start = round(start / GRID) * GRID
        for index in range(count):
            self.cut(kind, x, r3(start + index * pitch))
        return r3(start), r3(start + span)

    def mcon(self, x, y):
        c = self.t.mcon
        return self.layout.rect("viali", r3(x - c / 2), r3(y - c / 2), r3(x + c / 2), r3(y + c / 2))

    # --------------------------------------------------------------------------
    # Devices and wiring
    # --------------------------------------------------------------------------

    def gate(self, kind, x, length, y0, y1):
        self.layout.rect(kind, r3(x), r3(y0), r3(x + length), r3(y1))

    def rect(self, layer, x0, y0, x1, y1):
        return self.layout.rect(layer, r3(x0), r3(y0), r3(x1), r3(y1))

    def pin(self, name, x0, y0, x1, y1, direction):
        self.rect("locali", x0, y0, x1, y1)
        self.layout.label("locali", r3(x0), r3(y0), r3(x1), r3(y1), name,
                          self.ports[name], "signal", direction)

    # --------------------------------------------------------------------------
    # Bands shared by every logic cell
    # --------------------------------------------------------------------------

    @property
    def pin_band(self):
        """Input pins span the mcon footprints of horizontal tracks 2 and 3."""
        t = self.t
        return r3(t.htrack(2) - t.mcon / 2), r3(t.htrack(3) + t.mcon / 2)

    @property
    def pad_band(self):
        t = self.t
        return (r3(t.gate_contact_bottom - t.poly_licon_encl_end),
                r3(t.gate_contact_top + t.poly_licon_encl_end))

    @property
    def low_cut(self):
        """Lowest licon of an nMOS signal contact whose li1 clears the VGND rail."""
        t = self.t
        return r3(t.li_rail_width / 2 + t.li_space + t.li_licon_encl_end)

    def track_box(self, i, j):
        """The mcon footprint at vertical track i and horizontal track j."""
        t = self.t
        x, y, c = t.vtrack(i), t.htrack(j), t.mcon / 2
        return r3(x - c), r3(y - c), r3(x + c), r3(y + c)

    # --------------------------------------------------------------------------
    # Columns of the small logic cells
    # --------------------------------------------------------------------------

    def columns(self, lengths, gap, first=None):
        """x of the contact columns and of the gate columns between them along
        one diffusion run, which starts at the cell's left side unless its
        first licon is given."""
        t = self.t
        x = r3(t.diff_edge + t.diff_licon_encl) if first is None else r3(first)
        contacts, gates = [x], []
        for length in lengths:
            gates.append(r3(x + t.licon + gap))
            x = r3(gates[-1] + length + gap)
            contacts.append(x)
        return contacts, gates

    def side_pad(self, gate, length, side):
        """Gate pad from a gate out to the left (side -1) or right (side 1)
        cell side, with its poly licon at that side; returns the licon's x."""
        t = self.t
        pad_bottom, pad_top = self.pad_band
        edge = r3(t.poly_space / 2)
        if side < 0:
            cut = r3(edge + t.poly_licon_encl)
            self.rect("poly", edge, pad_bottom, gate + length, pad_top)
        else:
            cut = r3(self.w - edge - t.poly_licon_encl - t.licon)
            self.rect("poly", gate, pad_bottom, self.w - edge, pad_top)
        self.cut("polycont", cut, t.gate_contact_bottom)
        return cut

    def ground_contact(self, x, nbottom):
        """One nMOS source licon in the corner of its run, on li1 to VGND."""
        t = self.t
        y = r3(nbottom + t.diff_licon_encl_corner)
        self.cut("ndiffc", x, y)
        self.rect("locali", x, -t.li_rail_width / 2, x + t.licon, y + t.licon + t.li_licon_encl_end)

    def supply_contacts(self, x, y0, y1):
        """pMOS source licons from y0 up to y1 at most, on li1 to VPWR."""
        t = self.t
        low, _ = self.cut_column("pdiffc", x, y0, y1)
        self.rect("locali", x, low - t.li_licon_encl_end, x + t.licon, t.height + t.li_rail_width / 2)
