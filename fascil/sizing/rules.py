"""Rules and limits the sizing method enforces (um, V)."""

GRID = 0.005               # layout grid [um]

# MOS (sg13_lv_nmos)
MOS_MIN_L = 0.13
MOS_MIN_W = 0.15           # per finger
MAX_FINGER_W = 2.5         # cell template p-region is ~2.5-3 um tall

# poly resistors (rppd, rsil)
RES_MIN_W = 0.5
RES_MIN_L = 0.5
RES_MAX_W = 10.0           # search limit of the automatic width choice
RES_MAX_SEGMENT_L = 10.0   # longer resistors are split into series segments

# supply
VDD_NOM = 1.20
