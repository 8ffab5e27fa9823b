"""A row of MOS fingers on one diffusion strip, wired to its nets.

A row is one or more diffusion *strips* side by side.  A strip is described by the
nets on its source/drain regions and the gate of each finger: ``sd = [n0, ..., nk]``
and ``gates = [g1, ..., gk]`` (finger i lies between ``sd[i-1]`` and ``sd[i]``);
adjacent fingers of a strip share their diffusion.  All strips of a row share the
buses, so a net met in two strips is joined.  PDKMaster's
``transistors_layout`` draws the fingers and the source/drain contacts; this module
adds what it does not:

* gate contacts on poly, above the row, one Metal1 bus per gate net ("level"),
* a Metal1 strap over every source/drain contact column, going down to one
  horizontal Metal2 bus per source/drain net below the row (Via1 at each strap).

Levels are stacked outward in the order the nets are first met, so buses never
cross on the same layer.  Every dimension comes from the tech object.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import tech as t
from ..layout import Canvas, snap, snap_up

# Metal1 over a contact: contact plus the wide Metal1 end enclosure on both sides
M1_STRAP_W = snap_up(t.Cont.width + 2 * t.enclosure(t.Cont, t.Metal1, top=True)[1])
# Metal2 bus carrying Via1: via plus the narrow enclosure, at least the Metal2 width
M2_BUS_W = snap_up(max(t.Metal2.min_width, t.Via1.width + 2 * t.enclosure(t.Via1, t.Metal2, top=True)[0]))
M2_BUS_PITCH = snap_up(M2_BUS_W + t.Metal2.min_space)
# Gate contact: poly pad around the contact; Metal1 bus over it
POLY_PAD = snap_up(t.Cont.width + 2 * t.enclosure(t.Cont, t.GatPoly)[0])
M1_BUS_W = M1_STRAP_W
M1_BUS_PITCH = snap_up(max(M1_BUS_W + t.Metal1.min_space, POLY_PAD + t.GatPoly.min_space))


def bus_space(w1: float, w2: float) -> float:
    """Metal2/Metal3 space between two parallel buses of widths w1, w2 (the wide-metal
    space M2.e/M3.e once one of them is wide; long parallel runs assumed)."""
    sp = t.Metal2.min_space
    for (w_min, _l_min), v in getattr(t.Metal2, "space_table", None) or ():
        if max(w1, w2) >= w_min - 1e-9 and v < 0.5:
            sp = max(sp, v)
    return sp


def gate_offset() -> float:
    """Distance from the diffusion edge to the first gate bus centre: poly contact
    to Activ (Cnt.f), poly pad to Activ (Gat.d), and the bus's Metal1 space to the
    source/drain contacts' Metal1 (which ends its wide enclosure past the contacts)."""
    m1_reach = t.enclosure(t.Cont, t.Metal1, top=True)[1] - t.enclosure(t.Cont, t.Activ)[0]
    return snap_up(max(t.CONT_ACTIV_SPACE + t.Cont.width / 2,
                       t.GATE_POLY_ACTIV_SPACE + POLY_PAD / 2,
                       m1_reach + t.Metal1.min_space + M1_BUS_W / 2))


@dataclass
class Finger:
    gate: str
    l: float


@dataclass
class Strip:
    sd: list[str]               # k+1 source/drain nets
    gates: list[Finger]         # k fingers
    prefix: str = "M"           # instance name prefix of its fingers

    def __post_init__(self):
        if len(self.sd) != len(self.gates) + 1:
            raise ValueError(f"strip {self.prefix}: {len(self.gates)} fingers need "
                             f"{len(self.gates) + 1} source/drain nets, got {len(self.sd)}")


@dataclass
class MosRow:
    """Diffusion strips of fingers of one device type, sharing buses."""
    device: str                 # "sg13_lv_nmos" | "sg13_lv_pmos"
    w: float                    # finger width (um)
    strips: list[Strip]
    bulk: str = "VSS"
    #: gate nets in level order (nearest the diffusion first); default: order met
    gate_order: list[str] | None = None
    #: source/drain bus nets in level order (nearest the diffusion first)
    sd_order: list[str] | None = None
    #: source/drain nets whose straps run straight to a y (e.g. a ring's Metal1 side)
    #: instead of to a bus: {net: y}
    straps_to: dict[str, float] = field(default_factory=dict)
    #: source/drain nets taken the other way, to the gate side, on Metal2: a Via1 on
    #: every such contact column, a Metal2 strap across the gate buses to ``y``, a Via1
    #: there onto the Metal1 below (e.g. a ring side joined to a rail): {net: y}
    straps_down: dict[str, float] = field(default_factory=dict)
    #: width of the Metal2 bus of a source/drain net (default M2_BUS_W): sized by the
    #: caller from the current the bus carries
    bus_w: dict[str, float] = field(default_factory=dict)
    #: bus nets doubled on Metal3 (same track and width, Via2 on every strap's Via1)
    bus_m3: set = field(default_factory=set)
    #: farthest a strap's Via1 may sit from the diffusion (its Metal1 must keep clear
    #: of what lies beyond, e.g. a ring side): a wide bus farther out takes its vias
    #: near its inner edge instead of on its centre line
    via_limit: float | None = None
    # results of draw()
    sd_x: list[float] = field(default_factory=list)
    gate_x: list[float] = field(default_factory=list)
    active: tuple[float, float, float, float] | None = None
    gate_bus_y: dict[str, float] = field(default_factory=dict)
    sd_bus_y: dict[str, float] = field(default_factory=dict)
    sd_via_y: dict[str, float] = field(default_factory=dict)   # the straps' Via1 row
    extent: tuple[float, float, float, float] | None = None

    @property
    def sd(self) -> list[str]:
        return [n for s in self.strips for n in s.sd]

    @property
    def gates(self) -> list[Finger]:
        return [f for s in self.strips for f in s.gates]

    def gate_levels(self) -> list[str]:
        met = list(dict.fromkeys(f.gate for f in self.gates))
        if self.gate_order is None:
            return met
        if sorted(self.gate_order) != sorted(met):
            raise ValueError(f"gate_order {self.gate_order} must list the gate nets {met}")
        return list(self.gate_order)

    def sd_groups(self) -> list[tuple[str, ...]]:
        """Bus levels, nearest the diffusion first: one net each, or a tuple of nets in
        ``sd_order`` that share a level (their buses must not overlap along x)."""
        met = [n for n in dict.fromkeys(self.sd)
               if n not in self.straps_to and n not in self.straps_down]
        if self.sd_order is None:
            return [(n,) for n in met]
        groups = [tuple(g) if isinstance(g, (tuple, list)) else (g,) for g in self.sd_order]
        flat = [n for g in groups for n in g]
        if sorted(flat) != sorted(met):
            raise ValueError(f"sd_order {self.sd_order} must list the bus nets {met}")
        return groups

    def sd_levels(self) -> list[str]:
        """Source/drain nets in level order; each gets a Metal2 bus (except those in
        ``straps_to`` / ``straps_down``)."""
        return [n for g in self.sd_groups() for n in g]

    def bus_width(self, net: str) -> float:
        return self.bus_w.get(net, M2_BUS_W)

    def draw(self, cv: Canvas, x0: float = 0.0, y0: float = 0.0,
             gates_below: bool = False) -> "MosRow":
        """Draw with the left edge of the first diffusion at x0, its bottom at y0.
        Gate buses go above the diffusion and source/drain buses below it, or the
        other way round with ``gates_below``.  Levels are stacked outward in the order
        of :meth:`gate_levels` / :meth:`sd_levels`."""
        from pdkmaster.design.layout import MOSFETInstSpec

        prim = t.mosfet(self.device)
        cgs = t.CONT_GATE_SPACE
        half_c = t.Cont.width / 2
        x_next = x0
        a_l = a_b = a_r = a_t = None
        sd_m1_top = sd_m1_bot = None
        n = 0
        for strip in self.strips:
            specs = []
            for i, f in enumerate(strip.gates):
                inst = cv.ckt.instantiate(prim, name=f"{strip.prefix}{n}", l=f.l, w=self.w)
                n += 1
                cv.net(strip.sd[i]).childports += inst.ports["sourcedrain1"]
                cv.net(strip.sd[i + 1]).childports += inst.ports["sourcedrain2"]
                cv.net(f.gate).childports += inst.ports["gate"]
                cv.net(self.bulk).childports += inst.ports["bulk"]
                specs.append(MOSFETInstSpec(inst=inst, contact_left=t.Cont,
                                            contact_right=t.Cont))
            lay = cv.layouter.transistors_layout(trans_specs=specs)
            act = lay.bounds(mask=t.Activ.mask)
            dx, dy = snap(x_next - act.left), snap(y0 - act.bottom)
            cv.layouter.place(lay, x=dx, y=dy)
            if a_l is None:
                a_l, a_b, a_t = act.left + dx, act.bottom + dy, act.top + dy
            a_r = act.right + dx
            mb = lay.bounds(mask=t.Metal1.mask)
            sd_m1_top = mb.top + dy if sd_m1_top is None else max(sd_m1_top, mb.top + dy)
            sd_m1_bot = mb.bottom + dy if sd_m1_bot is None else min(sd_m1_bot, mb.bottom + dy)
            # x of contact columns and gates, with transistors_layout's spacing
            x = act.left + dx + t.enclosure(t.Cont, t.Activ)[0] + half_c
            self.sd_x.append(snap(x))
            for f in strip.gates:
                self.gate_x.append(snap(x + half_c + cgs + f.l / 2))
                x += half_c + cgs + f.l + cgs + half_c
                self.sd_x.append(snap(x))
            # next strip: Activ space, and room for the poly pads of both strips
            x_next = a_r + max(t.Activ.min_space, POLY_PAD + t.GatPoly.min_space)
        self.active = (a_l, a_b, a_r, a_t)

        # s: +1 when the gates go up (above the diffusion), -1 when they go down
        sgn = -1.0 if gates_below else 1.0
        g_edge, s_edge = (a_b, a_t) if gates_below else (a_t, a_b)
        enc = t.enclosure(t.Cont, t.Activ)[0]
        strap_end = g_edge - sgn * enc            # straps stop at the contacts' end
        # how far the source/drain Metal1 reaches towards the gate side
        sd_m1_reach = sgn * ((sd_m1_bot if gates_below else sd_m1_top) - g_edge)
        sd_m1_reach = max(sd_m1_reach, -enc)
        off = max(gate_offset(), snap_up(sd_m1_reach + t.Metal1.min_space + M1_BUS_W / 2))
        poly_end = g_edge + sgn * t.POLY_ACTIVE_EXT
        for k, net in enumerate(self.gate_levels()):
            y = snap(g_edge + sgn * (off + k * M1_BUS_PITCH))
            self.gate_bus_y[net] = y
            xs = [gx for gx, f in zip(self.gate_x, self.gates) if f.gate == net]
            for gx, f in zip(self.gate_x, self.gates):
                if f.gate != net:
                    continue
                y_a, y_b = sorted((poly_end - sgn * 0.01, y))
                cv.rect(net, t.GatPoly, gx - f.l / 2, y_a, gx + f.l / 2, y_b)
                cv.via(net, t.Cont, gx, y, bottom=t.GatPoly)
                cv.rect(net, t.GatPoly, gx - POLY_PAD / 2, y - POLY_PAD / 2,
                        gx + POLY_PAD / 2, y + POLY_PAD / 2)
            left = min(xs) - M1_BUS_W / 2
            right = max(xs) + M1_BUS_W / 2
            if right - left < t.Metal1.min_area / M1_BUS_W:   # M1.d on a lone contact
                grow = (t.Metal1.min_area / M1_BUS_W - (right - left)) / 2
                left, right = left - grow, right + grow
            cv.rect(net, t.Metal1, left, y - M1_BUS_W / 2, right, y + M1_BUS_W / 2)
        g_far = [y + sgn * M1_BUS_W / 2 for y in self.gate_bus_y.values()]

        # source/drain straps to one Metal2 bus per net on the other side
        via_enc = t.enclosure(t.Via1, t.Metal1)[1]      # wide Metal1 enclosure of Via1
        edge, w_prev = s_edge, None
        for group in self.sd_groups():
            w = max(self.bus_width(n) for n in group)
            space = t.Metal2.min_space if w_prev is None else bus_space(w_prev, w)
            y = snap(edge - sgn * (space + w / 2))
            edge, w_prev = y - sgn * w / 2, w
            spans = []
            yv = y
            if self.via_limit is not None and sgn * (yv - self.via_limit) < 0:
                yv = self.via_limit
                inner = y + sgn * (w / 2 - t.Via1.width / 2
                                   - t.enclosure(t.Via1, t.Metal2, top=True)[0])
                if sgn * (yv - inner) > 1e-9:
                    raise ValueError(f"bus {group}: no room for its vias below "
                                     f"{self.via_limit} um")
            for net in group:
                self.sd_bus_y[net] = y
                self.sd_via_y[net] = yv
                bw = self.bus_width(net)
                xs = [sx for sx, n in zip(self.sd_x, self.sd) if n == net]
                far = yv - sgn * (t.Via1.width / 2 + via_enc)
                for sx in xs:
                    y_a, y_b = sorted((far, strap_end))
                    cv.rect(net, t.Metal1, sx - M1_STRAP_W / 2, y_a, sx + M1_STRAP_W / 2, y_b)
                    cv.via(net, t.Via1, sx, yv, bottom_enclosure="tall", top_enclosure="wide")
                    if net in self.bus_m3:
                        cv.via(net, t.Via2, sx, yv, bottom_enclosure="wide",
                               top_enclosure="wide")
                m2_end = t.enclosure(t.Via1, t.Metal2, top=True)[1]
                left = min(xs) - t.Via1.width / 2 - m2_end
                right = max(xs) + t.Via1.width / 2 + m2_end
                short = t.Metal2.min_area / bw - (right - left)   # M2.d on a lone via
                if short > 0:
                    left, right = left - snap_up(short / 2), right + snap_up(short / 2)
                for layer in (t.Metal2, t.Metal3) if net in self.bus_m3 else (t.Metal2,):
                    cv.rect(net, layer, left, y - bw / 2, right, y + bw / 2)
                spans.append((left, right, net))
            spans.sort()
            for (_l0, r0, n0), (l1, _r1, n1) in zip(spans, spans[1:]):
                if l1 - r0 < bus_space(w, w) - 1e-9:
                    raise ValueError(f"buses {n0} and {n1} share a level but come "
                                     f"{l1 - r0:.3f} um apart")
        self.bus_edge = edge                 # far edge of the outermost bus
        for net, y in self.straps_down.items():
            y_mid = snap((a_b + a_t) / 2)
            ext = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
            for sx in [sx for sx, n in zip(self.sd_x, self.sd) if n == net]:
                cv.via(net, t.Via1, sx, y_mid, bottom_enclosure="tall", top_enclosure="tall")
                y_a, y_b = sorted((y_mid, y))
                cv.rect(net, t.Metal2, sx - M2_BUS_W / 2, y_a - ext, sx + M2_BUS_W / 2,
                        y_b + ext)
                cv.via(net, t.Via1, sx, y, bottom_enclosure="wide", top_enclosure="tall")
        for net, y in self.straps_to.items():
            for sx in [sx for sx, n in zip(self.sd_x, self.sd) if n == net]:
                y_a, y_b = sorted((y, strap_end))
                cv.rect(net, t.Metal1, sx - M1_STRAP_W / 2, y_a, sx + M1_STRAP_W / 2, y_b)
        s_far = [y - sgn * (t.Via1.width / 2 + via_enc) for y in self.sd_via_y.values()]
        s_far += [self.bus_edge] if self.sd_bus_y else []
        ys = g_far + s_far
        self.extent = (a_l, min(ys), a_r, max(ys))
        return self

    # -- connections after draw() ----------------------------------------------------
    def jumper_x(self, side: str = "left") -> float:
        """x of a vertical Metal1 jumper just outside the row's diffusion and pads."""
        a_l, _, a_r, _ = self.active
        off = max(POLY_PAD / 2, M1_STRAP_W / 2) + t.Metal1.min_space + M1_STRAP_W / 2 + 0.1
        return snap(a_l - off) if side == "left" else snap(a_r + off)

    def tie_gate_to_sd(self, cv: Canvas, net: str, side: str = "left",
                       x: float | None = None) -> None:
        """Join gate bus ``net`` (Metal1) to source/drain bus ``net`` (Metal2) with a
        Metal1 jumper beside the row (at ``x``, default :meth:`jumper_x`): a diode
        connection or a cross-coupling."""
        self.jumper(cv, net, self.jumper_x(side) if x is None else x, self)

    def jumper(self, cv: Canvas, net: str, x: float, gate_row: "MosRow") -> None:
        """Join this row's source/drain bus ``net`` to ``gate_row``'s gate bus ``net``
        with a vertical Metal1 jumper at ``x`` (both buses are stretched to it)."""
        yg, ys = gate_row.gate_bus_y[net], self.sd_via_y.get(net, self.sd_bus_y[net])
        via_enc = t.enclosure(t.Via1, t.Metal1)[1]
        reach = t.Via1.width / 2 + via_enc
        y_a, y_b = min(ys - reach, yg - M1_BUS_W / 2), max(ys + reach, yg + M1_BUS_W / 2)
        cv.rect(net, t.Metal1, x - M1_STRAP_W / 2, y_a, x + M1_STRAP_W / 2, y_b)
        gate_row.extend_gate_bus(cv, net, x)
        self.extend_sd_bus(cv, net, x)
        cv.via(net, t.Via1, x, ys, bottom_enclosure="tall", top_enclosure="wide")

    def extend_gate_bus(self, cv: Canvas, net: str, x: float) -> None:
        """Stretch the Metal1 gate bus of ``net`` to ``x``."""
        yg = self.gate_bus_y[net]
        gx = [g for g, f in zip(self.gate_x, self.gates) if f.gate == net]
        cv.rect(net, t.Metal1, min(x, *gx), yg - M1_BUS_W / 2, max(x, *gx), yg + M1_BUS_W / 2)

    def extend_sd_bus(self, cv: Canvas, net: str, x: float, half: float | None = None) -> None:
        """Stretch the bus of ``net`` (Metal2, and Metal3 if doubled) so that it reaches a
        via at ``x`` (or a via array ``half`` um to either side of ``x``)."""
        y = self.sd_bus_y[net]
        bw = self.bus_width(net)
        xs = [sx for sx, n in zip(self.sd_x, self.sd) if n == net]
        end = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
        h = 0.0 if half is None else half
        for layer in (t.Metal2, t.Metal3) if net in self.bus_m3 else (t.Metal2,):
            cv.rect(net, layer, min(x - h, *xs) - end, y - bw / 2, max(x + h, *xs) + end,
                    y + bw / 2)
