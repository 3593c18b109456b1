from . import template as tpl
from .magic import CellLayout, Rect

TAP_EDGE_MARGIN = 200  # keeps contact arrays of abutted cells 0.4 um apart
NWELL_TIE_INSET = 240  # NW.e holds at the side edges of a cell that ends a row


def frame(layout: CellLayout, nwell: bool = True, bias: str = "input"):
    """Rails, ties, NWell band and BIAS track that every row cell carries unchanged.

    The BIAS pin is an input except in the bias cell, which drives the track.
    """
    width = layout.width

    # RAILS
    vss = Rect(0, tpl.VSS_RAIL.low, width, tpl.VSS_RAIL.high)
    vdd = Rect(0, tpl.VDD_RAIL.low, width, tpl.VDD_RAIL.high)
    layout.rect("metal1", vss)
    layout.rect("metal1", vdd)
    layout.port("VSS", "metal1", vss, use="ground")
    layout.port("VDD", "metal1", vdd, use="power")

    # SUBSTRATE TIE
    contact = Rect(TAP_EDGE_MARGIN, tpl.VSS_TAP_CONTACT.low, width - TAP_EDGE_MARGIN, tpl.VSS_TAP_CONTACT.high)
    layout.rect("ptap", Rect(0, 0, width, contact.y2 + tpl.TAP_DIFFUSION_MARGIN))
    layout.rect("ptapc", contact)

    # NWELL BAND AND ITS TIE
    if nwell:
        layout.rect("nwell", Rect(0, tpl.NWELL_BAND.low, width, tpl.NWELL_BAND.high))
        inset = NWELL_TIE_INSET + tpl.TAP_DIFFUSION_MARGIN
        contact = Rect(inset, tpl.VDD_TAP_CONTACT.low, width - inset, tpl.VDD_TAP_CONTACT.high)
        layout.rect("ntap", contact.grown(tpl.TAP_DIFFUSION_MARGIN))
        layout.rect("ntapc", contact)
        layout.rect("metal1", Rect(0, contact.y1 - 50, width, tpl.VDD_RAIL.high))

    # BIAS TRACK
    track = Rect(0, tpl.BIAS_TRACK.low, width, tpl.BIAS_TRACK.high)
    layout.rect(tpl.BIAS_LAYER, track)
    layout.port("BIAS", tpl.BIAS_LAYER, track, use="signal", direction=bias)
    return layout
