import dataclasses

from . import kit
from .route import rect, ring, contacts_in

TAP_W = 0.30          # Activ ring width, one Cont (0.16) plus Cnt.c (0.07) on each side
PSD_ENC = 0.03        # pSD.c1
NW_ENC_TAP = 0.24     # NW.e, NWell enclosure of an NWell tie


@dataclasses.dataclass
class Ring:
    kind: str
    net: str
    activ: tuple      # outer edge of the tap Activ ring
    outer: tuple      # everything the ring draws (implant, well)
    m1_left_x: float  # centre of the left Metal1 side, where a stub can drop
    m1_bottom_y: float
    m1_top_y: float


def grow(b, d):
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


def _contact_sides(cell, a, w):
    """A Cont row on each side of an Activ ring with outer edge a and width w."""
    x1, y1, x2, y2 = a
    n = 0
    n += contacts_in(cell, x1, y1, x2, y1 + w)                 # bottom
    n += contacts_in(cell, x1, y2 - w, x2, y2)                 # top
    g = kit.RULES["Cnt.b"] - kit.RULES["Cnt.c"]   # clear of the corner rows by Cnt.b
    n += contacts_in(cell, x1, y1 + w + g, x1 + w, y2 - w - g)  # left, between the corners
    n += contacts_in(cell, x2 - w, y1 + w + g, x2, y2 - w - g)  # right
    return n


def tap_ring(cell, inner, kind, net, gap):
    """A closed tap ring whose Activ starts `gap` outside `inner`; kind 'ptap' or 'ntap'."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind {kind!r}: allowed ptap, ntap")
    a_in = grow(inner, gap)
    a = grow(a_in, TAP_W)
    ring(cell, "Activ", a, TAP_W)
    if kind == "ptap":
        ring(cell, "pSD", grow(a, PSD_ENC), TAP_W + 2 * PSD_ENC)
        outer = grow(a, PSD_ENC)
    else:
        ring(cell, "NWell", grow(a, NW_ENC_TAP), TAP_W + 2 * NW_ENC_TAP)
        outer = grow(a, NW_ENC_TAP)
    _contact_sides(cell, a, TAP_W)
    ring(cell, "Metal1", a, TAP_W)
    return Ring(kind, net, a, outer, a[0] + TAP_W / 2, a[1] + TAP_W / 2, a[3] - TAP_W / 2)


def isolated_well(cell, inner, body_net, iso_net, body_gap):
    """An isolated p-well as the kit's isolbox draws it; returns (body Ring, isolation Ring)."""
    body = tap_ring(cell, inner, "ptap", body_net, body_gap)
    # nmosi.b wants nBuLay 1.24 past the body tie, and the nBuLay reaches only 0.65 past the
    # ring's inner edge (ISO_RING_WIDTH less ISO_NBL_INSET), so the NWell ring starts ISO_BODY_TO_NWELL out.
    nw_in = grow(body.activ, kit.ISO_BODY_TO_NWELL)
    nw = grow(nw_in, kit.ISO_RING_WIDTH)
    ring(cell, "NWell", nw, kit.ISO_RING_WIDTH)
    rect(cell, "nBuLay", *grow(nw, -kit.ISO_NBL_INSET))
    a = grow(nw, -kit.ISO_TAP_INSET)
    aw = kit.ISO_RING_WIDTH - 2 * kit.ISO_TAP_INSET
    ring(cell, "Activ", a, aw)
    _contact_sides(cell, a, aw)
    ring(cell, "Metal1", a, aw)
    iso = Ring("ntap", iso_net, a, nw, a[0] + aw / 2, a[1] + aw / 2, a[3] - aw / 2)
    return body, iso


def well_around(cell, inner, body_net, gap):
    """An NWell around `inner` with an ntap body ring on body_net, for a PMOS."""
    r = tap_ring(cell, inner, "ntap", body_net, gap)
    rect(cell, "NWell", *r.outer)   # the ring's own NWell would leave a hole
    return r
