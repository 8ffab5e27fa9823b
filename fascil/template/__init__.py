"""The Fascil cell template: every number of docs/template.md, in one place.

Coordinates are in um, origin at the cell's lower-left corner, VSS at the bottom edge
and VDD at the top edge (rows alternate by flipping about x, so VSS meets VSS and VDD
meets VDD, as in the kit's rows).  Values derived from kit rules are computed from the
PDKMaster tech object (:mod:`fascil.tech`); the template's own choices are plain
numbers with their reason in docs/template.md.
"""
from __future__ import annotations

from .. import tech as t
from ..layout import half_space, snap, snap_up

# --- the grid of rows and sites -------------------------------------------------------
HEIGHT = 7.56            # 18 Metal1/3/5 tracks of 0.42 um; 2 x the kit's 3.78 um row
SITE_W = 0.48            # the kit's Metal2/4 pitch: vertical tracks fall on site edges
SITE_NAME = "FascilSite"
H_PITCH = 0.42           # tech LEF: Metal1/3/5 horizontal, pitch 0.42, offset 0
V_PITCH = 0.48           # tech LEF: Metal2/4 vertical, pitch 0.48, offset 0
assert abs(HEIGHT / H_PITCH - round(HEIGHT / H_PITCH)) < 1e-9

# --- supply rails (Metal1, full cell width, centred on the bottom/top edge) ------------
RAIL_W = 0.60            # 0.30 um inside each of the two abutting rows
VSS_Y = 0.0
VDD_Y = HEIGHT
RAIL_IN = RAIL_W / 2     # part of the rail inside one cell

# --- NWell: the upper half is the CMOS (PMOS) half of every cell -----------------------
NWELL_Y = HEIGHT / 2     # 3.78: NWell from here to the top edge, across the whole width
NWELL_TOP = HEIGHT       # flipped rows meet VDD-to-VDD, their NWell merges

# --- bias: its own horizontal Metal3 track, in the p-substrate half ---------------------
BIAS_TRACK = 4           # Metal3 track index (y = 4 x 0.42 = 1.68 um)
BIAS_Y = BIAS_TRACK * H_PITCH
BIAS_W = t.Metal3.min_width   # gate bias carries no DC current; one track wide
BIAS_NET = "VB"

# --- CMOS outputs on Metal2 tracks --------------------------------------------------------
OUT_W = t.Metal2.min_width


def metal2_tracks(width: float) -> list[float]:
    """x of the Metal2 tracks inside a cell of ``width`` (edges excluded: shared)."""
    n = round(width / V_PITCH)
    return [round(k * V_PITCH, 6) for k in range(1, n)]


# --- edge keep-out: half the spacing rule of each layer, so any two cells abut -----------
HALO = {
    "Activ": half_space(t.Activ),
    "GatPoly": half_space(t.GatPoly),
    "Metal1": half_space(t.Metal1),
    "Metal2": half_space(t.Metal2),
    "Metal3": half_space(t.Metal3),
    "pSD": half_space(t.pSD),
}

# --- the ptap ring (current-mode cells) -------------------------------------------------
#: ring Activ width: one contact plus the Activ enclosure of Cont on both sides
RING_ACT_W = snap_up(t.Cont.width + 2 * t.enclosure(t.Cont, t.Activ)[0])
#: ring Metal1 width: kept below 0.30 um so the 0.18 um (not the wide-metal 0.22 um)
#: Metal1 spacing applies between the rings of two abutted cells
RING_M1_W = snap_up(t.Cont.width + 2 * t.enclosure(t.Cont, t.Metal1, top=True)[1])
#: ring Activ outer edge from the cell edge: pSD (which encloses the ring Activ by the
#: implant rule) stays half a pSD space inside the cell, so the neighbour can be anything
RING_INSET = snap_up(HALO["pSD"] + t.PSD_ACTIV_ENC)
#: Metal1 space beside a wide (>= 0.30 um) line such as the rails (M1.e)
M1_WIDE_SPACE = t.Metal1.space_table[0][1]
#: top of the ring's upper side: the ring's Metal1 keeps the wide-metal space from the
#: VDD rail.  Current-mode cells draw no NWell: the whole height inside the ring is
#: p-substrate for the switching pairs, tails, mirrors and loads.
RING_TOP = snap(HEIGHT - RAIL_IN - M1_WIDE_SPACE + (RING_ACT_W - RING_M1_W) / 2)
#: a row cell's NWell reaches its edge; the ring's p+ Activ, inset RING_INSET, keeps the
#: substrate-enclosure distance from it, so current-mode and row cells abut
assert RING_INSET >= t.ACTIV_OUTSIDE_NWELL

# --- the ntap strip along VDD (every cell with NWell but no tap cell) ---------------------
NTAP_ACT_W = RING_ACT_W
NTAP_TOP = snap(HEIGHT - t.ACTIV_IN_NWELL_ENC)
NTAP_INSET = RING_INSET


def ring_inner() -> tuple[float, float]:
    """(bottom, top) of the Activ-free inside of the ring, for devices."""
    return (RING_INSET + RING_ACT_W + t.Activ.min_space,
            RING_TOP - RING_ACT_W - t.Activ.min_space)


def check_width(width: float) -> float:
    n = width / SITE_W
    if abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise ValueError(f"cell width {width} um is not a positive multiple of the "
                         f"{SITE_W} um site")
    return round(round(n) * SITE_W, 6)
