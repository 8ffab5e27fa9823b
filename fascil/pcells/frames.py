"""The empty current-mode template cell: rails, ptap ring and bias track."""
from __future__ import annotations

import math

from .. import tech as t
from ..template import RING_ACT_W, RING_INSET, SITE_W
from ..template.frame import current_mode_frame
from . import Param, PCellDef, register


#: narrowest frame: two ring sides with their insets, and between them the Activ space
#: or two pSD enclosures of the ring plus the pSD space, whichever is larger
_INNER = max(t.Activ.min_space, 2 * t.PSD_ACTIV_ENC + t.pSD.min_space)
MIN_SITES = math.ceil((2 * (RING_INSET + RING_ACT_W) + _INNER) / SITE_W - 1e-9)


def frame(sites: int = 8, name: str | None = None):
    if int(sites) != sites or sites < MIN_SITES:
        raise ValueError(f"sites={sites}: the ptap ring needs at least {MIN_SITES} sites "
                         f"(two ring sides, their pSD inset, pSD enclosure and space rules pSD.b/Act.b)")
    return current_mode_frame(name or f"fascil_frame{sites}", sites * SITE_W, [])


FRAME = register(PCellDef(
    name="frame",
    description="Fascil current-mode template frame (no devices)",
    params=(Param("sites", "int", 8, "Width in 0.48 um sites"),),
    generator=frame,
))
