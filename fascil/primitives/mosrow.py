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
    # results of draw()
    sd_x: list[float] = field(default_factory=list)
    gate_x: list[float] = field(default_factory=list)
    active: tuple[float, float, float, float] | None = None
    gate_bus_y: dict[str, float] = field(default_factory=dict)
    sd_bus_y: dict[str, float] = field(default_factory=dict)
    extent: tuple[float, float, float, float] | None = None

    @property
    def sd(self) -> list[str]:
        return [n for s in self.strips for n in s.sd]

    @property
    def gates(self) -> list[Finger]:
        return [f for s in self.strips for f in s.gates]

    def gate_levels(self) -> list[str]:
        return list(dict.fromkeys(f.gate for f in self.gates))

    def sd_levels(self) -> list[str]:
        """Source/drain nets in the order met; each gets its own Metal2 bus."""
        return list(dict.fromkeys(self.sd))

    def draw(self, cv: Canvas, x0: float = 0.0, y0: float = 0.0) -> "MosRow":
        """Draw with the left edge of the first diffusion at x0, its bottom at y0."""
        from pdkmaster.design.layout import MOSFETInstSpec

        prim = t.mosfet(self.device)
        cgs = t.CONT_GATE_SPACE
        half_c = t.Cont.width / 2
        x_next = x0
        a_l = a_b = a_r = a_t = None
        sd_m1_top = None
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
            top_m1 = lay.bounds(mask=t.Metal1.mask).top + dy
            sd_m1_top = top_m1 if sd_m1_top is None else max(sd_m1_top, top_m1)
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

        # gate contacts above the diffusion, one level per gate net
        poly_top = a_t + t.POLY_ACTIVE_EXT
        strap_top = a_t - t.enclosure(t.Cont, t.Activ)[0]      # see the straps below
        sd_m1_top = max(sd_m1_top, strap_top)
        y_lvl0 = snap_up(max(a_t + t.CONT_ACTIV_SPACE + t.Cont.width / 2,
                             a_t + t.GATE_POLY_ACTIV_SPACE + POLY_PAD / 2,
                             sd_m1_top + t.Metal1.min_space + M1_BUS_W / 2))
        for k, net in enumerate(self.gate_levels()):
            y = snap(y_lvl0 + k * M1_BUS_PITCH)
            self.gate_bus_y[net] = y
            xs = [gx for gx, f in zip(self.gate_x, self.gates) if f.gate == net]
            for gx, f in zip(self.gate_x, self.gates):
                if f.gate != net:
                    continue
                cv.rect(net, t.GatPoly, gx - f.l / 2, poly_top - 0.01, gx + f.l / 2, y)
                cv.via(net, t.Cont, gx, y, bottom=t.GatPoly)
                cv.rect(net, t.GatPoly, gx - POLY_PAD / 2, y - POLY_PAD / 2,
                        gx + POLY_PAD / 2, y + POLY_PAD / 2)
            left = min(xs) - M1_BUS_W / 2
            right = max(xs) + M1_BUS_W / 2
            if right - left < t.Metal1.min_area / M1_BUS_W:   # M1.d on a lone contact
                grow = (t.Metal1.min_area / M1_BUS_W - (right - left)) / 2
                left, right = left - grow, right + grow
            cv.rect(net, t.Metal1, left, y - M1_BUS_W / 2, right, y + M1_BUS_W / 2)
        top = max(self.gate_bus_y.values()) + M1_BUS_W / 2

        # source/drain straps down to one Metal2 bus per net below the diffusion
        via_enc = t.enclosure(t.Via1, t.Metal1)[1]      # wide Metal1 enclosure of Via1
        y_bus0 = snap(a_b - t.Metal2.min_space - M2_BUS_W / 2)
        for k, net in enumerate(self.sd_levels()):
            y = snap(y_bus0 - k * M2_BUS_PITCH)
            self.sd_bus_y[net] = y
            xs = [sx for sx, n in zip(self.sd_x, self.sd) if n == net]
            for sx in xs:
                cv.rect(net, t.Metal1, sx - M1_STRAP_W / 2, y - t.Via1.width / 2 - via_enc,
                        sx + M1_STRAP_W / 2, strap_top)
                cv.via(net, t.Via1, sx, y, bottom_enclosure="tall", top_enclosure="wide")
            m2_end = t.enclosure(t.Via1, t.Metal2, top=True)[1]
            left = min(xs) - t.Via1.width / 2 - m2_end
            right = max(xs) + t.Via1.width / 2 + m2_end
            short = t.Metal2.min_area / M2_BUS_W - (right - left)   # M2.d on a lone via
            if short > 0:
                left, right = left - snap_up(short / 2), right + snap_up(short / 2)
            cv.rect(net, t.Metal2, left, y - M2_BUS_W / 2, right, y + M2_BUS_W / 2)
        bottom = min(self.sd_bus_y.values()) - t.Via1.width / 2 - via_enc
        self.extent = (a_l, bottom, a_r, top)
        return self

    # -- connections after draw() ----------------------------------------------------
    def jumper_x(self, side: str = "left") -> float:
        """x of a vertical Metal1 jumper just outside the row's diffusion and pads."""
        a_l, _, a_r, _ = self.active
        off = max(POLY_PAD / 2, M1_STRAP_W / 2) + t.Metal1.min_space + M1_STRAP_W / 2 + 0.1
        return snap(a_l - off) if side == "left" else snap(a_r + off)

    def tie_gate_to_sd(self, cv: Canvas, net: str, side: str = "left") -> None:
        """Join gate bus ``net`` (Metal1, above) to source/drain bus ``net`` (Metal2,
        below) with a Metal1 jumper beside the row: a diode connection."""
        x = self.jumper_x(side)
        yg, ys = self.gate_bus_y[net], self.sd_bus_y[net]
        via_enc = t.enclosure(t.Via1, t.Metal1)[1]
        cv.rect(net, t.Metal1, x - M1_STRAP_W / 2, ys - t.Via1.width / 2 - via_enc,
                x + M1_STRAP_W / 2, yg + M1_BUS_W / 2)
        gx = [gx for gx, f in zip(self.gate_x, self.gates) if f.gate == net]
        edge = min(gx) if side == "left" else max(gx)
        cv.rect(net, t.Metal1, min(x, edge), yg - M1_BUS_W / 2, max(x, edge), yg + M1_BUS_W / 2)
        self.extend_sd_bus(cv, net, x)
        cv.via(net, t.Via1, x, ys, bottom_enclosure="tall", top_enclosure="wide")

    def extend_sd_bus(self, cv: Canvas, net: str, x: float) -> None:
        """Stretch the Metal2 bus of ``net`` so that it reaches a via at ``x``."""
        y = self.sd_bus_y[net]
        xs = [sx for sx, n in zip(self.sd_x, self.sd) if n == net]
        end = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
        cv.rect(net, t.Metal2, min(x, *xs) - end, y - M2_BUS_W / 2, max(x, *xs) + end,
                y + M2_BUS_W / 2)
