"""Rules and limits the sizing method enforces (um, V)."""

from .. import tech as _t
from ..primitives.checks import MOS_MIN_WF as _MOS_MIN_WF

# finger widths and lengths: fingers are drawn centred, so twice the layout grid
GRID = 2 * _t.GRID

# MOS (sg13_lv_nmos), from the tech object / the PCells' own checks
MOS_MIN_L = _t.MOS_MIN_L
MOS_MIN_W = _MOS_MIN_WF    # per finger: a contacted source/drain
MAX_FINGER_W = 2.5         # template: a wired row must fit inside the ptap ring

# poly resistors (rppd, rsil): Rppd/Rsil min width and length from the tech object
RES_MIN_W = max(_t.Rppd.min_width, _t.Rsil.min_width)
RES_MIN_L = max(_t.Rppd.min_length, _t.Rsil.min_length)
RES_MAX_W = 10.0           # search limit of the automatic width choice
RES_MAX_SEGMENT_L = 10.0   # longer resistors are split into series segments

# supply
VDD_NOM = 1.20
