"""The fixed cells `make cells` builds: PCell name, parameters, LVS reference.

Each entry becomes build/gds/<name>.gds (one top cell of that name).  ``cdl`` names the
hand-written reference in cdl/ (never derived from the layout); an entry without one
carries the reason in ``no_lvs`` and is checked by DRC only.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CDL_DIR = ROOT / "cdl"


@dataclass(frozen=True)
class Entry:
    name: str
    pcell: str
    params: dict = field(default_factory=dict)
    cdl: str | None = None          # file name in cdl/
    no_lvs: str | None = None       # why there is no LVS (DRC only)
    in_arrays: bool = True          # take part in the abutment array
    #: a row cell without its own taps: checked placed between two tap cells
    #: (DRC and LVS), and always next to a tap cell in the abutment array
    tapless: bool = False
    #: a mixed cell (current-mode part in a ptap ring + CMOS part with NWell, own
    #: taps: the converters): in the abutment array's single rows only, never stacked
    #: (docs/template.md, "Mixed cells")
    mixed: bool = False

    @property
    def cdl_path(self) -> Path | None:
        return CDL_DIR / self.cdl if self.cdl else None


CELLS: list[Entry] = [
    Entry("fascil_frame5", "frame", {"sites": 5},
          no_lvs="template frame without devices: nothing to compare"),
    Entry("fascil_frame8", "frame", {"sites": 8},
          no_lvs="template frame without devices: nothing to compare"),
    Entry("cml_buf_500u", "cml_buf", {"i_tail_ua": 500}, cdl="cml_buf_500u.cdl"),
    Entry("cml_buf_1000u", "cml_buf", {"i_tail_ua": 1000}, cdl="cml_buf_1000u.cdl"),
    Entry("cml_buf_2000u", "cml_buf", {"i_tail_ua": 2000}, cdl="cml_buf_2000u.cdl"),
    Entry("cml_dlatch_1000u", "cml_dlatch", {"i_tail_ua": 1000}, cdl="cml_dlatch_1000u.cdl"),
    Entry("cml_dff_1000u", "cml_dff", {"i_tail_ua": 1000}, cdl="cml_dff_1000u.cdl"),
    Entry("cml_div2_1000u", "cml_div2", {"i_tail_ua": 1000}, cdl="cml_div2_1000u.cdl"),
    # CMOS row cells (docs/rowcells.md)
    Entry("fascil_tap", "tap", {}, no_lvs="tap cell: ties only, no devices"),
    Entry("fascil_inv_x1", "inv", {"drive": 1}, cdl="fascil_inv_x1.cdl", tapless=True),
    Entry("fascil_inv_x4", "inv", {"drive": 4}, cdl="fascil_inv_x4.cdl", tapless=True),
    Entry("fascil_buf_x1", "buf", {"drive": 1}, cdl="fascil_buf_x1.cdl", tapless=True),
    Entry("fascil_buf_x4", "buf", {"drive": 4}, cdl="fascil_buf_x4.cdl", tapless=True),
    Entry("fascil_tiehi", "tiehi", {}, cdl="fascil_tiehi.cdl", tapless=True),
    Entry("fascil_tielo", "tielo", {}, cdl="fascil_tielo.cdl", tapless=True),
    Entry("fascil_fill1", "fill", {"sites": 1}, no_lvs="fill: no devices", tapless=True),
    Entry("fascil_fill2", "fill", {"sites": 2}, no_lvs="fill: no devices", tapless=True),
    Entry("fascil_fill4", "fill", {"sites": 4}, no_lvs="fill: no devices", tapless=True),
    Entry("fascil_fill8", "fill", {"sites": 8}, no_lvs="fill: no devices", tapless=True),
    # current-mode cells with folded rsil loads (0.25 V swing)
    Entry("cml_buf_1000u_rsil", "cml_buf", {"i_tail_ua": 1000, "res": "rsil"},
          cdl="cml_buf_1000u_rsil.cdl"),
    Entry("cml_dff_1000u_rsil", "cml_dff", {"i_tail_ua": 1000, "res": "rsil"},
          cdl="cml_dff_1000u_rsil.cdl"),
    # the rsil latch and divider, shipped with pairs sized for the rsil latch gain
    # (fascil.sizing.catalogue.LATCH_GAIN, docs/sizing.md "rsil latch gain"; they were held
    # back while their gain-1.5 pairs settled too slowly at ss: reports/settling.md)
    Entry("cml_dlatch_1000u_rsil", "cml_dlatch", {"i_tail_ua": 1000, "res": "rsil"},
          cdl="cml_dlatch_1000u_rsil.cdl"),
    Entry("cml_div2_1000u_rsil", "cml_div2", {"i_tail_ua": 1000, "res": "rsil"},
          cdl="cml_div2_1000u_rsil.cdl"),
    # divider tail-current variants (toggle rate and sensitivity per variant)
    Entry("cml_div2_500u", "cml_div2", {"i_tail_ua": 500}, cdl="cml_div2_500u.cdl"),
    Entry("cml_div2_2000u", "cml_div2", {"i_tail_ua": 2000}, cdl="cml_div2_2000u.cdl"),
    # CMOS row D-latch (docs/rowcells.md)
    Entry("fascil_dlatch_x1", "dlatch", {"drive": 1}, cdl="fascil_dlatch_x1.cdl",
          tapless=True),
    # CMOS row flip-flop, positive edge (two latches of the dlatch's style)
    Entry("fascil_dff_x1", "dff", {"drive": 1}, cdl="fascil_dff_x1.cdl", tapless=True),
    # 1:2 DEMUX, MS + MSS flip-flops (fascil/cells/demux.py)
    Entry("cml_demux12_500u", "cml_demux12", {"i_tail_ua": 500}, cdl="cml_demux12_500u.cdl"),
    # CML/CMOS converters (fascil/cells/conv.py): mixed cells
    Entry("cmos2cml_500u", "cmos2cml", {"i_tail_ua": 500}, cdl="cmos2cml_500u.cdl",
          mixed=True),
    Entry("cml2cmos_da", "cml2cmos_da", {}, cdl="cml2cmos_da.cdl", mixed=True),
    Entry("cml2cmos_sb", "cml2cmos_sb", {}, cdl="cml2cmos_sb.cdl", mixed=True),
    # clock control (fascil/cells/clkctl.py): divider with its 0/90 degree
    # outputs, phase shifter, EXOR bit rotator, 2:1 selector
    Entry("cml_div2_iq_1000u", "cml_div2_iq", {"i_tail_ua": 1000}, cdl="cml_div2_iq_1000u.cdl"),
    Entry("cml_phase_500u", "cml_phase", {"i_tail_ua": 500}, cdl="cml_phase_500u.cdl"),
    Entry("cml_xor_500u", "cml_xor", {"i_tail_ua": 500}, cdl="cml_xor_500u.cdl"),
    Entry("cml_sel_500u", "cml_sel", {"i_tail_ua": 500}, cdl="cml_sel_500u.cdl"),
    # replica bias of the 0.5 mA buffer family (fascil/cells/replica_bias.py)
    Entry("cml_replica_bias_500u", "cml_replica_bias", {"i_tail_ua": 500},
          cdl="cml_replica_bias_500u.cdl"),
]

TAP_CELL = "fascil_tap"


def by_name(name: str) -> Entry:
    """A catalogue cell by its name.  (A cell the spec asks for and not built yet is no entry
    here: it is a row of the unmet list, spec/targets.toml.)"""
    for e in CELLS:
        if e.name == name:
            return e
    raise KeyError(f"no cell '{name}' in the catalogue; known: {[e.name for e in CELLS]}")
