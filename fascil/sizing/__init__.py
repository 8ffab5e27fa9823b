"""Sizing method for 1.2 V sg13_lv current-mode (SCFL/CML) cells.

``size_cml(i_tail, v_sw, gain, res_type)`` returns a frozen
:class:`CmlSizes`; :class:`SizingError` names the violated limit."""

from .errors import SizingError

__all__ = ["CmlSizes", "MosSize", "ResSize", "SizingError", "size_cml"]


def __getattr__(name):          # lazy: keeps `python -m fascil.sizing.x` clean
    if name in ("CmlSizes", "MosSize", "size_cml"):
        from . import method
        return getattr(method, name)
    if name == "ResSize":
        from .resistor import ResSize
        return ResSize
    raise AttributeError(name)
