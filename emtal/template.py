# ==============================================================================
# template.py : rule table of the 2.38 um row
# ==============================================================================

import math
from dataclasses import dataclass, fields, replace

GRID = 0.005


class TemplateError(ValueError):
    pass


def to_grid(um):
    """Micrometres to Magic internal units (5 nm at magscale 1 2)."""
    if isinstance(um, bool) or not isinstance(um, (int, float)) or not math.isfinite(um):
        raise TemplateError(f"{um!r} is not a length in um")
    units = round(um / GRID)
    if abs(units * GRID - um) > 1e-9:
        raise TemplateError(f"{um} um is off the {GRID} um grid")
    return units


# ------------------------------------------------------------------------------
# Row values and the kit rules they rest on, in um
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    # row
    site_width:      float = 0.46
    track_pitch:     float = 0.34
    tracks:          int   = 7
    height:          float = 2.38
    site_name:       str   = "emtal7t"

    # rails
    rail_width:      float = 0.48
    li_rail_width:   float = 0.17

    # routing tracks
    vtrack_offset:   float = 0.23
    vtrack_pitch:    float = 0.46
    htrack_offset:   float = 0.17
    htrack_pitch:    float = 0.34

    # wells and implants
    nwell_bottom:    float = 1.13
    nwell_top:       float = 2.57
    nwell_overhang:  float = 0.19
    implant_split:   float = 1.185
    implant_overhang: float = 0.19

    # diffusion bands
    ndiff_bottom:    float = 0.165
    ndiff_top:       float = 0.715
    pdiff_bottom:    float = 1.31
    pdiff_top:       float = 2.21
    diff_edge:       float = 0.135

    # gate contacts
    gate_contact_bottom: float = 0.905
    gate_contact_top:    float = 1.075

    # devices
    nfet:            str   = "nfet_01v8"
    pfet:            str   = "pfet_01v8_hvt"
    length:          float = 0.15
    aoi21_b1_length: float = 0.50
    aoi21_a_length:  float = 0.18
    oai21_a_length:  float = 0.18
    buf2_input_pwidth: float = 0.60
    min_width:       float = 0.42

    # kit rules (sky130 periphery rules, Magic drc(full) values)
    diff_space:      float = 0.27    # difftap.3
    poly_width:      float = 0.15    # poly.1a
    poly_space:      float = 0.21    # poly.2
    poly_diff_space: float = 0.075   # poly.4
    diff_overhang:   float = 0.25    # poly.7
    poly_endcap:     float = 0.13    # poly.8
    licon:           float = 0.17    # licon.1
    licon_space:     float = 0.17    # licon.2
    diff_licon_encl: float = 0.04    # licon.5a
    diff_licon_encl_corner: float = 0.06  # licon.5c, on one of two adjacent sides
    licon_gate_space: float = 0.055  # licon.11
    licon_gate_space_sc: float = 0.05  # licon.11a, gates inside areaid.sc
    poly_licon_encl: float = 0.05    # licon.8
    poly_licon_encl_end: float = 0.08  # licon.8a
    poly_licon_ndiff: float = 0.19   # licon.14
    poly_licon_psdm: float = 0.11    # licon.9
    npc_licon_encl:  float = 0.1     # npc.5
    implant_encl:    float = 0.125   # nsd.5a, psd.5a
    implant_width:   float = 0.38    # nsd.1, psd.1
    nwell_pdiff_encl: float = 0.18   # difftap.8
    nwell_ndiff_space: float = 0.34  # difftap.9
    li_width:        float = 0.17    # li.1
    li_space:        float = 0.17    # li.3
    li_licon_encl_end: float = 0.08  # li.5
    mcon:            float = 0.17    # ct.1
    mcon_space:      float = 0.19    # ct.2
    met1_width:      float = 0.14    # m1.1
    met1_space:      float = 0.14    # m1.2
    met1_mcon_encl:  float = 0.03    # m1.4
    met1_mcon_encl_end: float = 0.06  # m1.5, on one of two adjacent sides
    tap_licon_encl_end: float = 0.12  # licon.7
    nwell_tap_encl:  float = 0.18    # difftap.10
    model_min_width: float = 0.42    # least width with a model bin in the combined library

    def __post_init__(self):
        for field in fields(self):
            if field.type is float:
                try:
                    to_grid(getattr(self, field.name))
                except TemplateError as error:
                    raise TemplateError(f"{field.name}: {error}") from None
        self.check()

    # --------------------------------------------------------------------------
    # Derived extents
    # --------------------------------------------------------------------------

    @property
    def gate_ndiff_bottom(self):
        """Lowest nMOS gate diffusion that keeps poly.2 to a flipped row."""
        return round(max(self.ndiff_bottom, self.poly_space / 2 + self.poly_endcap), 3)

    @property
    def gate_pdiff_top(self):
        return round(min(self.pdiff_top, self.height - self.poly_space / 2 - self.poly_endcap), 3)

    @property
    def max_nwidth(self):
        return round(self.ndiff_top - self.gate_ndiff_bottom, 3)

    @property
    def max_pwidth(self):
        return round(self.gate_pdiff_top - self.pdiff_bottom, 3)

    def vtrack(self, index):
        return round(self.vtrack_offset + index * self.vtrack_pitch, 3)

    def htrack(self, index):
        return round(self.htrack_offset + index * self.htrack_pitch, 3)

    def width(self, sites):
        return round(sites * self.site_width, 3)

    # --------------------------------------------------------------------------
    # Consistency with the kit rules
    # --------------------------------------------------------------------------

    def check(self):
        eps = 1e-9
        problems = []

        def need(ok, text):
            if not ok:
                problems.append(text)

        need(abs(self.height - self.tracks * self.track_pitch) < eps,
             f"height {self.height} is not {self.tracks} tracks of {self.track_pitch}")
        need(abs(self.htrack(0)) <= self.rail_width / 2 + eps
             and abs(self.htrack(self.tracks - 1) - self.height) <= self.rail_width / 2 + eps,
             "horizontal tracks 0 and 6 must lie under the rails")
        need(self.diff_edge >= self.diff_space / 2 - eps,
             f"diffusion {self.diff_edge} from the cell side is under half of difftap.3 ({self.diff_space})")
        need(self.ndiff_bottom >= self.diff_space / 2 - eps,
             f"nMOS diffusion at {self.ndiff_bottom} is under half of difftap.3 from the VGND edge")
        need(self.height - self.pdiff_top >= self.diff_space / 2 - eps,
             f"pMOS diffusion at {self.pdiff_top} is under half of difftap.3 from the VPWR edge")
        need(self.gate_contact_bottom - self.ndiff_top >= self.poly_licon_ndiff - eps,
             f"poly licon {self.gate_contact_bottom - self.ndiff_top:.3f} from n diffusion, licon.14 needs {self.poly_licon_ndiff}")
        need(abs(self.gate_contact_top - self.gate_contact_bottom - self.licon) < eps,
             "gate contact band must hold exactly one licon")
        need(self.implant_split - self.gate_contact_top >= self.poly_licon_psdm - eps,
             f"psdm {self.implant_split - self.gate_contact_top:.3f} from the poly licon, licon.9 needs {self.poly_licon_psdm}")
        need(self.pdiff_bottom - self.implant_split >= self.implant_encl - eps,
             "psdm does not enclose p diffusion by psd.5a")
        need(self.implant_split - self.ndiff_top >= self.implant_encl - eps,
             "nsdm does not enclose n diffusion by nsd.5a")
        need(self.pdiff_bottom - self.nwell_bottom >= self.nwell_pdiff_encl - eps,
             "nwell does not enclose p diffusion by difftap.8")
        need(self.nwell_bottom - self.ndiff_top >= self.nwell_ndiff_space - eps,
             "n diffusion is too close to nwell (difftap.9)")
        need(self.nwell_top - self.pdiff_top >= self.nwell_pdiff_encl - eps,
             "nwell top does not enclose p diffusion by difftap.8")
        need(self.nwell_top >= self.height - eps,
             "nwell must reach the VPWR edge so that flipped rows share it")
        need(self.diff_edge + self.nwell_overhang >= self.nwell_pdiff_encl - eps,
             "nwell past the cell side does not enclose p diffusion by difftap.8")
        need(2 * self.implant_overhang >= self.implant_width - eps,
             "implant bands past the row edges must overlap the next row by nsd.1/psd.1")
        need(self.min_width >= self.model_min_width - eps,
             f"least width {self.min_width} is below the least modelled width {self.model_min_width}")
        need(self.length >= self.poly_width - eps, "default length is under poly.1a")
        need(self.aoi21_b1_length >= self.poly_width - eps, "aoi21 B1 nMOS length is under poly.1a")
        need(self.aoi21_a_length >= self.poly_width - eps, "aoi21 A1 and A2 nMOS length is under poly.1a")
        need(self.oai21_a_length >= self.poly_width - eps, "oai21 A1 and A2 nMOS length is under poly.1a")
        need(self.buf2_input_pwidth >= self.min_width - eps,
             f"buf2 input pMOS width {self.buf2_input_pwidth} is under the least width {self.min_width}")
        need(self.buf2_input_pwidth <= self.max_pwidth + eps,
             f"buf2 input pMOS width {self.buf2_input_pwidth} is over the {self.max_pwidth} um of the pMOS band")
        need(self.max_nwidth >= self.min_width - eps,
             f"nMOS band allows only {self.max_nwidth} um of gate width")
        need(self.max_pwidth >= self.min_width - eps,
             f"pMOS band allows only {self.max_pwidth} um of gate width")
        need(self.li_rail_width >= self.li_width - eps, "li1 rail is under li.1")
        need(self.rail_width >= self.mcon + 2 * self.met1_mcon_encl_end - eps, "met1 rail cannot enclose mcon")
        if problems:
            raise TemplateError("; ".join(problems))

    def with_values(self, **changes):
        return replace(self, **changes)


TEMPLATE = Template()
