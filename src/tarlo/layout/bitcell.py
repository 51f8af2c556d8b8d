import math
from dataclasses import dataclass

from tarlo import rules
from tarlo.layout.shapes import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2,
                                 VIA3, Box, Drawing, square)
from tarlo.record import Bitcell

# The cell has three bands of horizontal diffusion crossed by vertical gates:
#   top band      RBLB | RA_QB | SQB | RD_QB | VSS | RD_Q | SQ | RA_Q | RBL
#   n-well band   ptap   | Q | PU_Q | VDD | PU_QB | QB |   ntap
#   bottom band   WBL | AX_Q | Q | PD_Q | VSS | PD_QB | QB | AX_QB | WBLB
# Line 1 (net QB) is the gate of PD_Q, PU_Q and RD_QB, line 2 (net Q) of PD_QB, PU_QB and RD_Q.
# Columns abut on the left and right edges, rows on the top and bottom edges.

BOTTOM = ("AX_Q", "PD_Q", "PD_QB", "AX_QB")
WELL = ("PU_Q", "PU_QB")
TOP = ("RA_QB", "RD_QB", "RD_Q", "RA_Q")


def _nm(value: float) -> int:
    return round(value * 1000)


def _up(value: float, grid: int = 5) -> int:
    return int(math.ceil(value / grid - 1e-9)) * grid


def _free(low: int, taken: list[int], pitch: int) -> int:
    """The first track position from low that keeps a pitch from every taken track."""
    position = _up(low, 10)
    while any(abs(position - other) < pitch for other in taken):
        position = min(other + pitch for other in taken if abs(position - other) < pitch)
        position = _up(position, 10)
    return position


@dataclass(frozen=True)
class Rule:
    act_s: int
    act_ext: int
    gat_w: int
    gat_s: int
    gat_end: int
    gat_act: int
    cnt: int
    cnt_enc: int
    cnt_poly_enc: int
    cnt_poly_act: int
    cnt_gate: int
    m1_s: int
    m1_end: int
    via: int
    mn_s: int
    mn_enc: int
    via_end: int
    nw_enc_p: int
    nw_space_n: int
    nw_enc_tap: int
    nw_space_ptap: int
    psd_enc_p: int
    psd_enc_ptap: int
    psd_enc_gate: int
    psd_space_ntap: int
    act_area: float
    m1_area: float
    psd_area: float

    @classmethod
    def from_kit(cls, table: rules.Rules) -> "Rule":
        return cls(
            act_s=table.nm("Act.b"), act_ext=table.nm("Act.c"),
            gat_w=table.nm("Gat.a"), gat_s=table.nm("Gat.b"), gat_end=table.nm("Gat.c"),
            gat_act=table.nm("Gat.d"),
            cnt=table.nm("Cnt.a"), cnt_enc=table.nm("Cnt.c"), cnt_poly_enc=table.nm("Cnt.d"),
            cnt_poly_act=table.nm("Cnt.e"), cnt_gate=table.nm("Cnt.f"),
            m1_s=table.nm("M1.b"), m1_end=table.nm("M1.c1"),
            via=table.nm("V1.a"), mn_s=table.nm("Mn.b"), mn_enc=table.nm("Mn.c"), via_end=table.nm("V1.c1"),
            nw_enc_p=table.nm("NW.c"), nw_space_n=table.nm("NW.d"), nw_enc_tap=table.nm("NW.e"),
            nw_space_ptap=table.nm("NW.f"),
            psd_enc_p=table.nm("pSD.c"), psd_enc_ptap=table.nm("pSD.c1"),
            psd_enc_gate=table.nm("pSD.i"), psd_space_ntap=table.nm("pSD.d1"),
            act_area=table.um("Act.d"), m1_area=table.um("M1.d"),
            psd_area=table.um("pSD.k"),
        )

    @property
    def pad(self) -> int:
        # diffusion around one contact
        return self.cnt + 2 * self.cnt_enc

    @property
    def via_metal1(self) -> tuple[int, int]:
        # metal 1 around a via, wide enough to meet the area rule on its own
        width = self.via + 2 * self.via_end + 10
        height = _up(self.m1_area * 1e6 / width, 10)
        return width, max(height, self.via + 2 * self.via_end)

    @property
    def via_metal2(self) -> int:
        # metal 2 line width over a via
        return self.via + 2 * self.mn_enc

    @property
    def pitch(self) -> int:
        return self.via_metal2 + self.mn_s


class LayoutError(ValueError):
    pass


class Floorplan:
    """Coordinates of the bitcell in nm, from the record and the kit's rules."""

    def __init__(self, cell: Bitcell, table: rules.Rules) -> None:
        self.rule = Rule.from_kit(table)
        self.size = {device.name: (_nm(device.w), _nm(device.l)) for device in cell.devices()}
        for device in cell.devices():
            if device.fingers != 1:
                raise LayoutError(f"bitcell.{device.name}: the bitcell is drawn with one finger a device")
        self._place_x()
        self._place_gates()
        self._place_y()

    def w(self, name: str) -> int:
        return self.size[name][0]

    def l(self, name: str) -> int:
        return self.size[name][1]

    def spacing(self, name: str) -> int:
        """Gate to contact: a device narrower than a contact's diffusion keeps the flare clear of its gate."""
        if self.w(name) >= self.rule.pad:
            return self.rule.cnt_gate
        return self.rule.cnt_enc + self.rule.gat_act

    def gate(self, name: str, centre: int) -> tuple[int, int]:
        # a length that is an odd number of grid steps sits one step right of centre
        left = centre - self.l(name) // 10 * 5
        return left, left + self.l(name)

    def node(self, first: str, second: str) -> int:
        """Uncontacted diffusion between two gates; unequal widths need room for the step."""
        rule = self.rule
        if self.w(first) == self.w(second):
            return rule.gat_s
        return max(rule.gat_s, rule.act_ext + rule.gat_act)

    def access_left(self, centre: int) -> int:
        # right edge of RA_QB: clear of RD_QB in its band and of PU_Q, which reaches into the top gap
        return min(self.gate("RD_QB", centre)[0] - self.node("RA_QB", "RD_QB"),
                   self.gate("PU_Q", centre)[0] - self.rule.gat_s)

    def access_right(self, centre: int) -> int:
        # left edge of RA_Q, likewise
        return max(self.gate("RD_Q", centre)[1] + self.node("RD_Q", "RA_Q"),
                   self.gate("PU_QB", centre)[1] + self.rule.gat_s)

    def between(self, left: str, right: str, centre_left: int, centre_right: int) -> int:
        """Contact between two gates: centred, but never closer to a gate than its spacing."""
        low = self.gate(left, centre_left)[1] + self.spacing(left)
        high = self.gate(right, centre_right)[0] - self.spacing(right) - self.rule.cnt
        return min(max((low + high) // 10 * 5, low), high)

    # ACROSS
    def _place_x(self) -> None:
        rule = self.rule
        edge = _up(rule.act_s / 2)
        cnt = rule.cnt
        via_half = rule.via_metal1[0] // 2
        reach = rule.via // 2 + rule.via_end  # metal 2 past the centre of a via at the end of a jog

        # line 1 from the left edge of each band
        left_b = edge + rule.cnt_enc + cnt + 2 * self.spacing("AX_Q") + self.l("AX_Q") + cnt \
            + self.spacing("PD_Q") + self.l("PD_Q") / 2
        left_t = edge + rule.cnt_enc + cnt + self.spacing("RA_QB") + self.l("RA_QB") - self.access_left(0)
        self.ptap_x = (edge, edge + rule.pad)
        nwell_left = self.ptap_x[1] + rule.nw_space_ptap
        left_p = nwell_left + rule.nw_enc_p + rule.cnt_enc + cnt + self.spacing("PU_Q") + self.l("PU_Q") / 2
        # the RBLB track sits one pitch left of the WBL contact
        wbl_offset = -self.gate("PD_Q", 0)[0] + self.spacing("PD_Q") + cnt + 2 * self.spacing("AX_Q") + self.l("AX_Q") + cnt // 2
        left_tracks = edge + rule.via_metal2 // 2 + rule.pitch + wbl_offset
        c1 = _up(max(left_b, left_t, left_p, left_tracks), 10)

        # line 2 from line 1, through the three bands and the gap contact of line 1
        middle = max(
            self.l(a) / 2 + self.spacing(a) + cnt + self.spacing(b) + self.l(b) / 2
            for a, b in (("PD_Q", "PD_QB"), ("PU_Q", "PU_QB"), ("RD_QB", "RD_Q")))
        strap_q = (min(self.gate("PD_Q", c1)[0] - self.spacing("PD_Q"), self.gate("PU_Q", c1)[0] - self.spacing("PU_Q")) - cnt,
                   max(self.gate("PD_Q", c1)[0] - self.spacing("PD_Q"), self.gate("PU_Q", c1)[0] - self.spacing("PU_Q")))
        line1_contact = strap_q[1] + rule.m1_s + rule.m1_end
        c2 = _up(max(c1 + middle, line1_contact + cnt + rule.cnt_poly_enc + rule.gat_s + rule.gat_w / 2), 10)

        # metal 3 tracks on the left: RBLB, WBL, VSS
        wbl = self.gate("PD_Q", c1)[0] - self.spacing("PD_Q") - cnt - self.spacing("AX_Q") - self.l("AX_Q") \
            - self.spacing("AX_Q") - cnt // 2
        rblb_contact = self.access_left(c1) - self.l("RA_QB") - self.spacing("RA_QB") - cnt // 2
        vss = max(wbl + 2 * reach + rule.mn_s, rblb_contact + 2 * reach + rule.mn_s,
                  wbl + rule.pitch)
        # VDD via right of the VSS track, clear of both straps on metal 1
        vdd_via = _up(max(vss + 2 * reach + rule.mn_s, strap_q[1] + rule.m1_s + via_half), 10)
        strap_qb_left = vdd_via + via_half + rule.m1_s
        c2 = max(c2, _up(strap_qb_left - min(self.gate("PD_QB", 0)[1] + self.spacing("PD_QB"),
                                             self.gate("PU_QB", 0)[1] + self.spacing("PU_QB")), 10))
        self.c1, self.c2 = c1, c2
        self.strap_q = strap_q
        self.line1_contact = line1_contact
        edges = (self.gate("PD_QB", c2)[1] + self.spacing("PD_QB"), self.gate("PU_QB", c2)[1] + self.spacing("PU_QB"))
        self.strap_qb = (min(edges), max(edges) + cnt)
        self.line2_contact = self.strap_qb[0] - rule.m1_s - rule.m1_end - cnt
        if self.line2_contact - rule.cnt_poly_enc < c1 + rule.gat_w // 2 + rule.gat_s:
            raise LayoutError("the gap contact of line 2 would touch line 1")

        # right edge from each band and the n-well taps
        right_b = self.gate("PD_QB", c2)[1] + self.spacing("PD_QB") + cnt + 2 * self.spacing("AX_QB") \
            + self.l("AX_QB") + cnt + rule.cnt_enc + edge
        right_t = self.access_right(c2) + self.l("RA_Q") + self.spacing("RA_Q") + cnt + rule.cnt_enc + edge
        self.p_right = self.gate("PU_QB", c2)[1] + self.spacing("PU_QB") + cnt + rule.cnt_enc
        self.psd_right = max(self.p_right + rule.psd_enc_p, self.gate("PU_QB", c2)[1] + rule.psd_enc_gate)
        ntap_left = max(self.p_right + rule.act_s, self.psd_right + rule.psd_space_ntap)
        right_p = ntap_left + rule.pad + rule.nw_enc_tap

        # metal 3 tracks on the right: VDD, RBL, WBLB
        wblb = self.gate("PD_QB", c2)[1] + self.spacing("PD_QB") + cnt + 2 * self.spacing("AX_QB") \
            + self.l("AX_QB") + cnt // 2
        # VDD must land on the VDD line of metal 2, RBL clear of the VSS jog of the top band
        vss_jog = self.between("RD_QB", "RD_Q", c1, c2) + cnt // 2 + 2 * reach + rule.mn_s
        taken = [wbl, vss, wblb]
        vdd = _free(max(vss + rule.pitch, vdd_via), taken, rule.pitch)
        taken.append(vdd)
        rbl = _free(max(vss_jog, vdd + rule.pitch), taken, rule.pitch)
        half = rule.via_metal2 // 2
        right_tracks = max(wblb, rbl, vdd) + half + edge
        self.width = _up(max(right_b, right_t, right_p, right_tracks), 10)
        self.ntap_x = (ntap_left, ntap_left + rule.pad)
        self.nwell_x = (nwell_left, self.width)
        self.tracks = {"RBLB": wbl - rule.pitch, "WBL": wbl, "VSS": vss, "VDD": vdd, "RBL": rbl, "WBLB": wblb}
        if self.tracks["RBLB"] - rule.via_metal2 // 2 < edge:
            raise LayoutError("the RBLB track falls off the left edge")
        self.vdd_via = vdd_via

    def _place_gates(self) -> None:
        rule, cnt = self.rule, self.rule.cnt
        c1, c2 = self.c1, self.c2

        pd_q, pd_qb = self.gate("PD_Q", c1), self.gate("PD_QB", c2)
        q = pd_q[0] - self.spacing("PD_Q") - cnt
        ax_q = (q - self.spacing("AX_Q") - self.l("AX_Q"), q - self.spacing("AX_Q"))
        qb = pd_qb[1] + self.spacing("PD_QB")
        ax_qb = (qb + cnt + self.spacing("AX_QB"), qb + cnt + self.spacing("AX_QB") + self.l("AX_QB"))

        pu_q, pu_qb = self.gate("PU_Q", c1), self.gate("PU_QB", c2)

        rd_qb, rd_q = self.gate("RD_QB", c1), self.gate("RD_Q", c2)
        ra_qb = (self.access_left(c1) - self.l("RA_QB"), self.access_left(c1))
        ra_q = (self.access_right(c2), self.access_right(c2) + self.l("RA_Q"))

        self.gates: dict[str, dict[str, tuple[int, int]]] = {
            "b": {"AX_Q": ax_q, "PD_Q": pd_q, "PD_QB": pd_qb, "AX_QB": ax_qb},
            "p": {"PU_Q": pu_q, "PU_QB": pu_qb},
            "t": {"RA_QB": ra_qb, "RD_QB": rd_qb, "RD_Q": rd_q, "RA_Q": ra_q},
        }
        self.band_contacts: dict[str, dict[str, int]] = {
            "b": {"WBL": ax_q[0] - self.spacing("AX_Q") - cnt, "Q": q, "VSS": self.between("PD_Q", "PD_QB", c1, c2),
                  "QB": qb, "WBLB": ax_qb[1] + self.spacing("AX_QB")},
            "p": {"Q": pu_q[0] - self.spacing("PU_Q") - cnt, "VDD": self.between("PU_Q", "PU_QB", c1, c2),
                  "QB": pu_qb[1] + self.spacing("PU_QB")},
            "t": {"RBLB": ra_qb[0] - self.spacing("RA_QB") - cnt, "VSS": self.between("RD_QB", "RD_Q", c1, c2),
                  "RBL": ra_q[1] + self.spacing("RA_Q")},
        }

    # UP
    def _place_y(self) -> None:
        rule = self.rule
        margin = rule.gat_end + _up(rule.gat_s / 2)
        half = rule.via_metal1[1] // 2
        clear = 2 * half + rule.m1_s
        self.band = {
            "b": max(rule.pad, *(self.w(name) for name in BOTTOM)),
            "p": max(rule.pad, *(self.w(name) for name in WELL)),
            "t": max(rule.pad, *(self.w(name) for name in TOP)),
        }
        self.tap_height = max(rule.pad, _up(rule.act_area * 1e6 / rule.pad, 10))
        tap_half = self.tap_height // 2

        self.y_b = (margin, margin + self.band["b"])
        centre_b = self.y_b[0] + rule.pad // 2

        # bottom gap: word-line contacts and line 1, WWL on metal 2
        centre = max(centre_b + clear, self.y_b[1] + rule.cnt_poly_act + rule.cnt // 2)
        self.gap_b = centre
        centre_p = max(centre + clear,
                       self.y_b[1] + rule.nw_space_n + rule.nw_enc_p + rule.pad // 2,
                       centre + rule.cnt // 2 + rule.cnt_poly_act + tap_half)
        self.y_p = (centre_p - rule.pad // 2, centre_p - rule.pad // 2 + self.band["p"])
        self.tap_y = (centre_p - tap_half, centre_p - tap_half + self.tap_height)

        # top gap: word-line contacts and line 2, RWL on metal 2
        centre = max(centre_p + clear,
                     self.y_p[1] + rule.cnt_poly_act + rule.cnt // 2,
                     self.tap_y[1] + rule.cnt_poly_act + rule.cnt // 2)
        self.gap_t = centre
        centre_t = max(centre + clear,
                       self.y_p[1] + rule.nw_enc_p + rule.nw_space_n + rule.pad // 2,
                       centre + rule.cnt // 2 + rule.cnt_poly_act + rule.pad // 2)
        self.y_t = (centre_t - rule.pad // 2, centre_t - rule.pad // 2 + self.band["t"])
        self.height = _up(self.y_t[1] + margin, 10)


# DRAWING
class Painter:
    def __init__(self, plan: Floorplan) -> None:
        self.plan = plan
        self.rule = plan.rule
        self.drawing = Drawing()
        self.contacts: dict[tuple[str, str], Box] = {}
        self.pins: dict[str, tuple[tuple[int, int], Box]] = {}

    def add(self, layer: tuple[int, int], box: Box) -> None:
        self.drawing.add(layer, box)

    def contact(self, key: tuple[str, str], x0: int, y0: int) -> Box:
        box = Box(x0, y0, x0 + self.rule.cnt, y0 + self.rule.cnt)
        self.add(CONT, box)
        self.contacts[key] = box
        return box

    def via1(self, cx: int, cy: int) -> None:
        rule = self.rule
        width, height = rule.via_metal1
        self.add(VIA1, square(cx, cy, rule.via))
        self.add(METAL1, Box(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height))

    def via2(self, cx: int, cy: int) -> None:
        self._stack(VIA2, METAL2, METAL3, cx, cy, upper_across=False)

    def metal2(self, x0: int, x1: int, cy: int, y_low: int | None = None, y_high: int | None = None) -> None:
        """Horizontal metal 2 between two vias, with end caps, kept inside the cell."""
        rule = self.rule
        half = rule.via_metal2 // 2
        reach = rule.via // 2 + rule.via_end
        low = cy - half if y_low is None else y_low
        high = cy - half + rule.via_metal2 if y_high is None else y_high
        left, right = max(min(x0, x1) - reach, 0), min(max(x0, x1) + reach, self.plan.width)
        self.add(METAL2, Box(left, low, right, high))

    def via3(self, cx: int, cy: int) -> None:
        self._stack(VIA3, METAL3, METAL4, cx, cy, upper_across=True)

    def _stack(self, layer: tuple[int, int], lower: tuple[int, int], upper: tuple[int, int], cx: int, cy: int,
               upper_across: bool) -> None:
        """A via between two metals; the lower one runs along y, the upper along y or across."""
        rule = self.rule
        via = square(cx, cy, rule.via)
        self.add(layer, via)
        self.add(lower, via.grow(rule.mn_enc, rule.via_end))
        if upper_across:
            self.add(upper, via.grow(rule.via_end, rule.mn_enc))
        else:
            self.add(upper, via.grow(rule.mn_enc, rule.via_end))


def draw(cell: Bitcell, table: rules.Rules) -> tuple[Drawing, Floorplan, Painter]:
    plan = Floorplan(cell, table)
    painter = Painter(plan)
    _draw_bands(painter)
    _draw_lines(painter)
    _draw_wells(painter)
    _draw_metal(painter)
    return painter.drawing, plan, painter


# BANDS
def _band(painter: Painter, name: str, y0: int, gates: dict[str, tuple[int, int]], contacts: dict[str, int]) -> None:
    plan, rule = painter.plan, painter.rule
    items = sorted([(x0, x1, "gate", device) for device, (x0, x1) in gates.items()]
                   + [(x0, x0 + rule.cnt, "contact", net) for net, x0 in contacts.items()])
    for index, (x0, x1, kind, label) in enumerate(items):
        if kind == "contact":
            painter.add(ACTIV, Box(x0 - rule.cnt_enc, y0, x1 + rule.cnt_enc, y0 + rule.pad))
            painter.contact((name, label), x0, y0 + rule.cnt_enc)
            continue
        # the device's own width reaches over the next contact, or across the node to the next gate;
        # at a node with a narrower neighbour it stops where the drain extension rule is met
        left, right = items[index - 1], items[index + 1]
        width = plan.w(str(label))
        if left[2] == "contact":
            reach_left = left[0]
        elif width > plan.w(str(left[3])):
            reach_left = x0 - rule.act_ext
        else:
            reach_left = left[1]
        if right[2] == "contact":
            reach_right = right[1]
        elif width > plan.w(str(right[3])):
            reach_right = x1 + rule.act_ext
        else:
            reach_right = right[0]
        painter.add(ACTIV, Box(reach_left, y0, reach_right, y0 + width))


def _draw_bands(painter: Painter) -> None:
    plan, rule = painter.plan, painter.rule
    for band, y0 in (("b", plan.y_b[0]), ("p", plan.y_p[0]), ("t", plan.y_t[0])):
        _band(painter, band, y0, plan.gates[band], plan.band_contacts[band])

    # taps beside the n-well band
    for name, (x0, x1) in (("VSS", plan.ptap_x), ("VDD", plan.ntap_x)):
        tap = Box(x0, plan.tap_y[0], x1, plan.tap_y[1])
        painter.add(ACTIV, tap)
        cx, cy = tap.centre
        painter.contact(("tap", name), cx - rule.cnt // 2, cy - rule.cnt // 2)


# GATE LINES
def _draw_lines(painter: Painter) -> None:
    plan, rule = painter.plan, painter.rule
    thin = rule.gat_w
    bottom = plan.y_b[0] - rule.gat_end
    top = plan.y_t[1] + rule.gat_end
    cnt = rule.cnt

    # gap contacts of the cross-coupled lines
    line1 = painter.contact(("gap", "QB"), plan.line1_contact, plan.gap_b - cnt // 2)
    line2 = painter.contact(("gap", "Q"), plan.line2_contact, plan.gap_t - cnt // 2)
    pads = {1: line1.grow(rule.cnt_poly_enc), 2: line2.grow(rule.cnt_poly_enc)}

    for line, centre, names in ((1, plan.c1, ("PD_Q", "PU_Q", "RD_QB")), (2, plan.c2, ("PD_QB", "PU_QB", "RD_Q"))):
        spine = Box(centre - thin // 2, bottom, centre - thin // 2 + thin, top)
        painter.add(GATPOLY, spine)
        pad = pads[line]
        painter.add(GATPOLY, pad)
        painter.add(GATPOLY, Box(min(pad.x0, spine.x0), pad.y0, max(pad.x1, spine.x1), pad.y1))
        for name, band in zip(names, (plan.y_b, plan.y_p, plan.y_t)):
            x0, x1 = plan.gate(name, centre)
            low, high = band[0] - rule.gat_end, band[1] + rule.gat_end
            if name in ("PD_Q", "PD_QB"):
                low = bottom
            if name in ("RD_QB", "RD_Q"):
                high = top
            # a wide gate that ends near the pad of its own line runs into it
            if x1 > pad.x0 and x0 < pad.x1:
                if 0 < pad.y0 - high < rule.gat_s:
                    high = pad.y0
                if 0 < low - pad.y1 < rule.gat_s:
                    low = pad.y1
            painter.add(GATPOLY, Box(x0, low, x1, high))

    # word-line gates reach into the gaps, their contacts placed outward clear of the straps
    width = rule.via_metal1[0]
    for name, outward in (("AX_Q", -1), ("AX_QB", 1), ("RA_QB", -1), ("RA_Q", 1)):
        on_bottom = name.startswith("AX")
        x0, x1 = plan.gates["b" if on_bottom else "t"][name]
        centre_y = plan.gap_b if on_bottom else plan.gap_t
        if outward < 0:
            centre_x = min((x0 + x1) // 10 * 5, plan.strap_q[0] - rule.m1_s - width // 2)
        else:
            centre_x = max((x0 + x1) // 10 * 5, plan.strap_qb[1] + rule.m1_s + width - width // 2)
        contact = painter.contact(("gap", name), centre_x - cnt // 2, centre_y - cnt // 2)
        pad = contact.grow(rule.cnt_poly_enc)
        band = plan.y_b if on_bottom else plan.y_t
        if on_bottom:
            painter.add(GATPOLY, Box(x0, band[0] - rule.gat_end, x1, pad.y1))
        else:
            painter.add(GATPOLY, Box(x0, pad.y0, x1, band[1] + rule.gat_end))
        painter.add(GATPOLY, Box(min(x0, pad.x0), pad.y0, max(x1, pad.x1), pad.y1))


# WELLS AND IMPLANTS
def _draw_wells(painter: Painter) -> None:
    plan, rule = painter.plan, painter.rule
    painter.add(NWELL, Box(plan.nwell_x[0], plan.y_p[0] - rule.nw_enc_p, plan.nwell_x[1], plan.y_p[1] + rule.nw_enc_p))

    p_left = painter.contacts[("p", "Q")].x0 - rule.cnt_enc
    implant = Box(p_left - rule.psd_enc_p, plan.y_p[0] - rule.psd_enc_p, plan.psd_right, plan.y_p[1] + rule.psd_enc_p)
    for name, (x0, x1) in plan.gates["p"].items():
        implant = implant.union(Box(x0, plan.y_p[0], x1, plan.y_p[0] + plan.w(name)).grow(rule.psd_enc_gate))
    painter.add(PSD, Box(implant.x0, implant.y0, plan.psd_right, implant.y1))

    tap = Box(0, plan.tap_y[0] - rule.psd_enc_ptap, plan.ptap_x[1] + rule.psd_enc_ptap, plan.tap_y[1] + rule.psd_enc_ptap)
    need = rule.psd_area * 1e6
    if tap.width * tap.height < need:
        tap = tap.grow(0, _up((need / tap.width - tap.height) / 2))
    painter.add(PSD, tap)


# METAL
def _draw_metal(painter: Painter) -> None:
    plan, rule = painter.plan, painter.rule
    contacts = painter.contacts
    end = rule.m1_end

    # Q and QB straps: a column over each band's contact, joined in the bottom gap
    half = rule.cnt // 2
    low, high = plan.gap_b - half, plan.gap_b - half + rule.cnt
    top_of = {"Q": plan.gap_t - half + rule.cnt, "QB": contacts[("p", "QB")].y1 + end}
    for net in ("Q", "QB"):
        bottom, well = contacts[("b", net)], contacts[("p", net)]
        painter.add(METAL1, Box(bottom.x0, bottom.y0 - end, bottom.x1, high))
        painter.add(METAL1, Box(well.x0, low, well.x1, top_of[net]))
        painter.add(METAL1, Box(min(bottom.x0, well.x0), low, max(bottom.x1, well.x1), high))

    # Q reaches line 2 in the top gap, QB reaches line 1 in the bottom gap
    gate = contacts[("gap", "Q")]
    painter.add(METAL1, Box(plan.strap_q[0], gate.y0, gate.x1 + end, gate.y1))
    gate = contacts[("gap", "QB")]
    painter.add(METAL1, Box(gate.x0 - end, gate.y0, plan.strap_qb[1], gate.y1))

    # word lines on metal 2, full width
    half = rule.via_metal2 // 2
    for name, net in (("AX_Q", "WWL"), ("AX_QB", "WWL"), ("RA_QB", "RWL"), ("RA_Q", "RWL")):
        painter.via1(*contacts[("gap", name)].centre)
    for net, cy in (("WWL", plan.gap_b), ("RWL", plan.gap_t)):
        line = Box(0, cy - half, plan.width, cy - half + rule.via_metal2)
        painter.add(METAL2, line)
        painter.pins[net] = (METAL2, line)

    # metal 3 tracks, full height
    for net, x in plan.tracks.items():
        line = Box(x - half, 0, x - half + rule.via_metal2, plan.height)
        painter.add(METAL3, line)
        painter.pins[net] = (METAL3, line)

    # bit lines: write bit lines run to the bottom edge, read bit lines to the top, shared with the next row
    for band, net in (("b", "WBL"), ("b", "WBLB"), ("t", "RBLB"), ("t", "RBL")):
        cx, cy = contacts[(band, net)].centre
        painter.via1(cx, cy)
        track = plan.tracks[net]
        if band == "b":
            painter.metal2(cx, track, cy, y_low=0)
        else:
            painter.metal2(cx, track, cy, y_high=plan.height)
        painter.via2(track, cy)

    # VSS of both bands to the VSS track
    for band in ("b", "t"):
        cx, cy = contacts[(band, "VSS")].centre
        painter.via1(cx, cy)
        painter.metal2(cx, plan.tracks["VSS"], cy)
        painter.via2(plan.tracks["VSS"], cy)

    # n-well band: substrate tap to the VSS track, VDD contact and n-well tap to the right edge
    ptap = contacts[("tap", "VSS")]
    cy = ptap.centre[1]
    painter.via1(ptap.centre[0], cy)
    painter.metal2(ptap.centre[0], plan.tracks["VSS"], cy)
    painter.via2(plan.tracks["VSS"], cy)

    vdd = contacts[("p", "VDD")]
    painter.add(METAL1, Box(min(vdd.x0, plan.vdd_via), vdd.y0 - end, max(vdd.x1, plan.vdd_via), vdd.y1 + end))
    painter.via1(plan.vdd_via, cy)
    painter.via1(*contacts[("tap", "VDD")].centre)
    painter.metal2(plan.vdd_via, plan.width, cy)
    painter.via2(plan.tracks["VDD"], cy)

    # VSS across the cell on metal 4, so that neighbouring columns share it
    half = rule.via_metal2 // 2
    painter.via3(plan.tracks["VSS"], cy)
    line = Box(0, cy - half, plan.width, cy - half + rule.via_metal2)
    painter.add(METAL4, line)
