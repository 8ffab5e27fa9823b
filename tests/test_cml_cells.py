"""The hand-written CDL of every current-mode cell carries the sizes the sizing
method gives (fascil.cells.cml.devices): a re-sized cell whose CDL was not
updated fails here with the device named, before LVS does."""
import re

import pytest

from fascil.catalog import CELLS
from fascil.cells import cml

CML = [e for e in CELLS if e.pcell.startswith("cml_")]
FAMILY = {"cml_buf": ("buf", 3), "cml_dlatch": ("latch", 6), "cml_dff": ("latch", 6),
          "cml_div2": ("latch", 6)}


def _cdl_devices(path):
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^(M\w+)\s.*sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", line)
        if m:
            out[m.group(1)] = (float(m.group(2)), float(m.group(3)), int(m.group(4)))
        m = re.match(r"^(R\w+)\s.*\s(rppd|rsil)\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if m:
            out[m.group(1)] = (m.group(2), float(m.group(3)), float(m.group(4)))
    return out


@pytest.mark.parametrize("entry", CML, ids=lambda e: e.name)
def test_cdl_sizes_follow_the_sizing(entry):
    fam, levels = FAMILY[entry.pcell]
    res = entry.params.get("res", "rppd")
    dev = cml.devices(entry.params["i_tail_ua"] * 1e-6, res,
                      max_wf=cml._fit(fam, levels, res))
    got = _cdl_devices(entry.cdl_path)
    sw = (dev.switch.w, dev.switch.l, dev.switch.ng)
    tail = (dev.tail.w, dev.tail.l, dev.tail.ng)
    load = (dev.res_kind, dev.res_w, dev.res_l)
    latch = {"M1": sw, "M2": sw, "M3": sw, "M4": sw, "M5": tail, "M6": tail,
             "RP": load, "RN": load}
    if fam == "buf":
        want = {"M1": sw, "M2": sw, "MT": tail, "RP": load, "RN": load}
    elif entry.pcell == "cml_dlatch":
        want = latch
    else:                                   # master-slave: the latch twice
        want = {f"{k}{s}": v for s in ("M", "S") for k, v in latch.items()}
    assert got == want, \
        f"{entry.cdl}: {got} != sizing {want}"


def test_latch_is_wider_than_buffer_rows_allow():
    """The latch row has six gate buses: its finger cap must be below the buffer's."""
    assert cml.max_finger_w(6, "rppd") < cml.max_finger_w(3, "rppd")
    with pytest.raises(ValueError, match="no longer fits"):
        cml.MAX_WF["probe"] = 5.0
        try:
            cml._fit("probe", 6, "rppd")
        finally:
            del cml.MAX_WF["probe"]
