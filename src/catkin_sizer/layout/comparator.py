"""StrongARM comparator layout"""

import math
import re
from collections import defaultdict
from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Rect

from catkin_sizer.design import DesignError
from catkin_sizer.layout.sg13g2 import LIBRARY, MANUFACTURING_GRID, snap

PORTS = ("clk", "inp", "inn", "calp", "calm", "outp", "outn", "vdd", "vss")
RING_NET = "vss"
SUPPLY_NET = "vdd"

# Nets paired across the centre line
PARTNERS = {"inp": "inn", "drain_p": "drain_n", "latch_p": "latch_n", "outp": "outn", "calp": "calm"}
MIRRORED = PARTNERS | {right: left for left, right in PARTNERS.items()}

# Give each device of the left half and the centre line its design-point size, gate net, even strips' net and odd
# strips' net. Its partner in the right half is its mirror image with every net swapped for the net's partner.
DEVICES = {
    "XTAIL": ("tail", "clk", "vss", "tail"),
    "XINPA": ("input", "inp", "tail", "drain_p"),
    "XINNB": ("input", "inn", "tail", "drain_n"),
    "XVARP": ("varactor", "calp", "drain_p", "drain_p"),
    "XLATCHNP": ("latch_n", "latch_n", "drain_p", "latch_p"),
    "XLATCHPP": ("latch_p", "latch_n", "vdd", "latch_p"),
    "XRESETDP": ("reset", "clk", "drain_p", "vdd"),
    "XRESETLP": ("reset", "clk", "latch_p", "vdd"),
    "XINVNN": ("inverter_n", "latch_n", "vss", "outn"),
    "XINVPN": ("inverter_p", "latch_n", "vdd", "outn"),
}

# Gates strapped to their neighbour
STRAPPED = ("XINVNN", "XINVPN")

# Devices drawn as two halves
HALVES = ("XINPA", "XINNB")

# List the rows from the bottom up, each as its left half from the edge inwards and then its centre member. Lay the
# input pair as a cross-quad of halves on two rows, so that both input devices have their centroid on the centre line.
ROWS = (
    ((), "XTAIL"),
    (("XINNB",), None),
    (("XVARP", "XINPA"), None),
    (("XINVNN", "XLATCHNP"), None),
    (("XINVPN", "XLATCHPP"), None),
    (("XRESETDP", "ntap", "XRESETLP"), None),
)
RING_ROWS = (1, 2, 3, 4, 5)

# Flip rows to share channels
FLIPPED_ROWS = (1, 3, 5)

# Contact the input rows' gates over different end fingers, since contacts in the middles would meet where inp and
# inn cross. Contact the latch rows' gates over their inner finger, which keeps the latch nodes' crossing short.
CONTACT_FINGERS = {1: 0, 2: -1, 3: -1, 4: -1}

# Run the clock's trunks over the ring, away from the drains in the middle.
EDGE_NETS = ("clk",)

# Nets landed on their strips
LANDED_NETS = ("latch_p", "latch_n", "outp", "outn")

# Design rules in nm
ACT_B = 210
NBL_A = 1000

# Layout choices in nm
CONTACT_DEPTH = 315  # Gate contact centre below Activ
STRAP = (150, 280)  # Strap's top and bottom below Activ
STUB_OVERLAP = 160  # Stub's reach into its strip
FIRST_STRIP_TRACK = 300  # Nearest strip track past Activ
RING_WIDTH = 500  # Guard ring's p-tap width

# Keep P+ Activ clear of the nBuLay that an n-well tie's PCell draws. Magic reads P+ Activ over nBuLay as a
# parasitic pnpMPA.
TIE_SPACE = 300

# Partner side letters
SIDES = {"P": "N", "N": "P"}

# Placement transforms by (mirrored, flipped)
TRANSFORMS = {(False, False): "R0", (True, False): "MY", (False, True): "MX", (True, True): "R180"}

# Ring side in the stack
RING = "ring"


@dataclass
class Member:
    """A device or an n-well tie in a row. A mirrored member is the mirror image of its template. A strapped member's
    gate runs on in poly to the contact of the member beside it towards the centre line."""

    name: str
    template: object
    kind: str
    gate: str = ""
    even: str = ""
    odd: str = ""
    x: int = 0
    mirrored: bool = False
    strapped: bool = False

    @property
    def width(self):
        return int(self.template.width())


@dataclass
class Terminal:
    """A Metal1 stub from a member to its net's track. Its start is relative to the row's bottom."""

    net: str
    x: int
    start: int
    row: int
    channel: int
    rising: bool


@dataclass
class Landing:
    """A via stack from a strip up to its net's trunk. Its y is relative to the row's bottom."""

    net: str
    x: int
    y: int
    row: int


@dataclass
class Segment:
    """A Metal2 wire of one net on one track of a channel."""

    net: str
    left: int
    right: int
    channel: int
    track: int = 0


def clearance(x, beside):
    """How far a column at x is from the trunks beside it and from its own mirror image."""
    others = beside + ([-x] if x else [])
    return min((abs(x - other) for other in others), default=math.inf)


def strip_middle(strip):
    """The middle of a strip's Metal1 along its length, on the manufacturing grid."""
    return snap((strip[0][1] + strip[1][1]) / 2)


def partner_name(name):
    """Swap the side letter P or N, which ends the name or comes before a half's A or B."""
    stem, side, half = re.fullmatch(r"(.*)([PN])([AB]?)", name).groups()
    return stem + SIDES[side] + half


class ComparatorLayout:
    """The comparator's rows, guard ring and wiring on laygo2 grids, planned first and then drawn.

    The right half is the mirror image of the left half about x = 0, and each of its nets is the partner of the left
    half's net at the same place. Only nets that join both halves cross the centre line. These are the cross-coupled
    latch nets and the input-pair drains and gates that join the two halves of the cross-quad. Each such pair runs on
    two adjacent tracks between two ground wires. Channels run between the rows and the ring's sides, numbered from
    the bottom so that channel i runs under item i of the stack. Stubs run on Metal1 from the members to Metal2 wires
    in the channels, and trunks on Metal3 join a net's wires in different channels. A landed net's trunk picks up its
    strips directly.
    """

    def __init__(self, tech, cell, devices):
        self.tech, self.cell, self.devices = tech, cell, devices
        self.grid = tech.placement_grid()

        # Space the tracks one 10 nm step wider than the via space.
        # Magic's GDS input joins two via cuts exactly that space apart into one contact, which shorts the tracks.
        wire_pitch = tech.rule("Mn_a") + tech.rule("Mn_b")
        self.pitch = max(wire_pitch, tech.rule("V1_a") + tech.rule("V1_b") + 2 * MANUFACTURING_GRID)

        # Size wires by via pads
        self.pad_half = tech.via_pad("via_m1_m2", "Metal1")[1] // 2
        self.segment_half = tech.via_pad("via_m1_m2", "Metal2")[0] // 2
        self.segment_space = 2 * self.segment_half + tech.rule("Mn_b")
        self.column_pitch = tech.via_pad("via_m2_m3", "Metal3")[0] + tech.rule("Mn_b")

        # Space facing stubs apart
        self.stub_clash = tech.via_pad("via_m1_m2", "Metal1")[0] + tech.rule("M1_b")

        # Find the shortest Metal2 wire
        length = round(tech.rules["Mn_d"] / tech.rules["Mn_a"] * 1000 / MANUFACTURING_GRID, 6)
        self.shortest = MANUFACTURING_GRID * math.ceil(length)

        # Cover ring contacts with Metal1
        reach = tech.rule("Cnt_a") // 2 + tech.rule("M1_c1")
        self.ring_metal = (RING_WIDTH // 2 - reach, RING_WIDTH // 2 + reach)

        # Stack rows and ring sides
        self.items = []
        for row in range(len(ROWS) + 1):
            if (row in RING_ROWS) != (row - 1 in RING_ROWS):
                self.items.append(RING)
            if row < len(ROWS):
                self.items.append(row)
        self.row_item = {item: index for index, item in enumerate(self.items) if item != RING}
        self.ring_channel = self.items.index(RING)

        self.rows = [self.row(left, centre, row) for row, (left, centre) in enumerate(ROWS)]
        self.height = [max(int(member.template.height()) for member in row) for row in self.rows]

    def member(self, entry, row, side=""):
        """A row's member for an entry of ROWS. An n-well tie in a half takes the half's side letter."""
        # Size an n-well tie by NBL.a, since its PCell draws nBuLay.
        if entry == "ntap":
            return Member(f"ntap{row}{side}", self.tech.tap("ntap1", NBL_A / 1000, NBL_A / 1000), "ntap")
        size, gate, even, odd = DEVICES[entry]
        if size not in self.devices:
            raise DesignError(f"{self.cell}: the design point has no device '{size}'")
        device = self.devices[size]
        width, fingers = device["w"], device["ng"]
        if entry in HALVES:
            width, fingers = self.half(entry, size, device)
        template = self.tech.transistor(device["type"], width, device["l"], fingers)
        return Member(entry, template, device["type"], gate, even, odd)

    def half(self, entry, size, device):
        """Width and fingers of one of two equal halves of a design-point device."""
        # Refuse an odd finger count, and halves of one finger.
        # The two input rows contact their gates over different fingers, so each half needs two.
        if device["ng"] % 2 or device["ng"] < 4:
            raise DesignError(f"{self.cell}: {entry} is half of the '{size}' device, whose ng = {device['ng']} does "
                              f"not split into two equal halves of at least two fingers")
        return device["w"] / 2, device["ng"] // 2

    def row(self, left, centre, row):
        """A row's members from left to right. These are the left half, the centre member and the left half's mirror
        image."""
        half = [self.member(entry, row, "P") for entry in left]
        middle = self.member(centre, row) if centre else None

        # Space devices at Act.b. PMOS implants merge there, since Act.b is under twice pSD.c.
        def space(one, other):
            return TIE_SPACE if "ntap" in (one.kind, other.kind) else ACT_B

        # Lay the left half outwards
        if middle:
            if middle.width % (2 * MANUFACTURING_GRID):
                raise ValueError(f"{self.cell}: {middle.name} is {middle.width} nm wide and cannot be centred "
                                 f"on the {MANUFACTURING_GRID} nm grid")
            middle.x = -middle.width // 2
            if half:
                edge = middle.x - space(half[-1], middle)
        else:
            edge = -ACT_B // 2
        inwards = half[::-1]
        for index, member in enumerate(inwards):
            member.x = edge - member.width
            if index + 1 < len(inwards):
                edge = member.x - space(member, inwards[index + 1])

        # Mirror the left half into the right half
        mirror = [Member(partner_name(member.name), member.template, member.kind,
                         *(MIRRORED.get(net, net) for net in (member.gate, member.even, member.odd)),
                         -member.x - member.width, True) for member in half]
        for member in half + mirror:
            member.strapped = member.name in STRAPPED or partner_name(member.name) in STRAPPED
        return half + ([middle] if middle else []) + mirror[::-1]

    def inner_neighbour(self, member, row):
        """The member beside a member on its side towards the centre line."""
        members = self.rows[row]
        index = members.index(member)
        return members[index - 1 if member.mirrored else index + 1]

    def place(self, member, row, x, y):
        """A point of a member's template in the cell's x and in y from its row's bottom."""
        x = member.width - x if member.mirrored else x
        y = self.height[row] - y if row in FLIPPED_ROWS else y
        return member.x + x, y

    def place_box(self, member, row, box):
        """A box (left, bottom, right, top) of a member's template in the cell's x and in y from its row's bottom."""
        corners = [self.place(member, row, x, y) for x, y in ((box[0], box[1]), (box[2], box[3]))]
        xs, ys = sorted(corner[0] for corner in corners), sorted(corner[1] for corner in corners)
        return xs[0], ys[0], xs[1], ys[1]

    def plan(self):
        self.collect_terminals()
        self.place_ring_sides()
        self.choose_trunks()
        self.assign_tracks()
        self.stack()

    @staticmethod
    def pins(member, prefix):
        """A member's pins named prefix and a number, as boxes from left to right in the template's coordinates."""
        boxes = [pin.bbox for key, pin in member.template.pins().items() if key.rstrip("0123456789") == prefix]
        return sorted(boxes, key=lambda box: box[0][0])

    def contact_x(self, member, row):
        """The gate contact's x in the template, on the strap's middle or over the row's contact finger."""
        gates = self.pins(member, "g")
        if row in CONTACT_FINGERS:
            gates = [gates[CONTACT_FINGERS[row]]]
        return snap((gates[0][0][0] + gates[-1][1][0]) / 2)

    def strap(self, member, row):
        """The poly under the gates and the contact, as (left, bottom, right, top) in the template."""
        gates = self.pins(member, "g")
        left, right = gates[0][0][0], gates[-1][1][0]
        if not member.strapped:
            pad = self.tech.via_pad("via_poly_m1", "GatPoly")[0] // 2
            left, right = min(left, self.contact_x(member, row) - pad), max(right, self.contact_x(member, row) + pad)
        return left, -STRAP[1], right, -STRAP[0]

    def channels(self, row):
        """The channels on a row's gate side and on its strip side."""
        below = self.row_item[row]
        return (below + 1, below) if row in FLIPPED_ROWS else (below, below + 1)

    def collect_terminals(self):
        self.terminals, self.landings = [], []
        for row, members in enumerate(self.rows):
            gate_channel, strip_channel = self.channels(row)

            def add(net, point, channel):
                x, start = self.place(member, row, *point)
                self.terminals.append(Terminal(net, x, start, row, channel, channel > self.row_item[row]))

            for member in members:
                # Tie n-wells to the supply
                if member.kind == "ntap":
                    tie = member.template.pins()["tie"].bbox
                    add(SUPPLY_NET, ((tie[0][0] + tie[1][0]) // 2, tie[1][1] - STUB_OVERLAP), strip_channel)
                    continue

                # Add gate and strip terminals
                if not member.strapped:
                    add(member.gate, (self.contact_x(member, row), -CONTACT_DEPTH), gate_channel)
                for index, strip in enumerate(self.pins(member, "sd")):
                    net = member.even if index % 2 == 0 else member.odd
                    x = (strip[0][0] + strip[1][0]) // 2
                    if net in LANDED_NETS:
                        x, y = self.place(member, row, x, strip_middle(strip))
                        self.landings.append(Landing(net, int(x), int(y), row))
                    else:
                        add(net, (x, strip[1][1] - STUB_OVERLAP), strip_channel)

        # Tie the ring to ground
        stray = [terminal for terminal in self.terminals if terminal.net == RING_NET and
                 terminal.channel != self.ring_channel and terminal.channel not in self.inner_channels()]
        if stray:
            raise ValueError(f"{self.cell}: {RING_NET} reaches the ring only from the channel under it or from "
                             f"inside it, not from row {stray[0].row}")
        self.ring_stubs = [terminal for terminal in self.terminals if terminal.net == RING_NET and
                           terminal.channel == self.ring_channel]

    def keepout(self, member, row, y=0):
        """The box (left, bottom, right, top) that the ring's Activ avoids around a member of a row starting at y."""
        outline = self.tech.outlines[member.template.cellname]
        rule = self.tech.rule

        def grow(box, dx, dy):
            return box.left - dx, box.bottom - dy, box.right + dx, box.top + dy

        if member.kind == "ntap":
            parts = [grow(outline["NWell"], rule("NW_f"), rule("NW_f")),
                     grow(outline["nBuLay"], rule("NBL_f"), rule("NBL_f"))]
        else:
            left, bottom, right, top = self.strap(member, row)
            if not member.strapped:
                bottom = min(bottom, -CONTACT_DEPTH - self.tech.via_pad("via_poly_m1", "GatPoly")[1] // 2)
            parts = [(left - rule("Gat_d"), bottom - rule("Gat_d"), right + rule("Gat_d"), top)]
            parts.append(grow(outline["GatPoly"], rule("Gat_d"), rule("Gat_d")))
            if member.kind == "pmos":
                parts.append(grow(outline["NWell"], rule("NW_f"), rule("NW_f")))
            else:
                implant = rule("pSD_c1")
                parts.append(grow(outline["Activ"], rule("pSD_d") + implant, rule("pSD_j") + implant))
        parts = [self.place_box(member, row, part) for part in parts]
        return (min(part[0] for part in parts), y + min(part[1] for part in parts),
                max(part[2] for part in parts), y + max(part[3] for part in parts))

    def place_ring_sides(self):
        """Set the ring's left and right sides around the inner rows and over the ground stubs under it."""
        inner = [self.keepout(member, row) for row in RING_ROWS for member in self.rows[row]]
        reach = self.tech.rule("M1_a") // 2 + self.ring_metal[0]
        self.ring_right = max(max(box[2] for box in inner) + RING_WIDTH,
                              max(terminal.x for terminal in self.ring_stubs) + reach)
        self.ring_left = -self.ring_right

    def choose_trunks(self):
        """Give each net that spans channels Metal3 trunks, one for each pair of successive channels that it has
        terminals in, merged where they share a column. A shared net's trunks take the centre line or a mirrored pair
        of columns. A net of one half takes a column of that half near the terminals that the trunk joins, and its
        partner takes the mirrored column. A landed net has one trunk over its strips.

        Columns lie on a half-pitch grid, and the edge trunks run over the ring's sides. A trunk keeps at least a
        column pitch from the trunks beside it, and two pitches where a column allows, since Metal3 trunks couple
        strongly along their length.
        """
        found = defaultdict(set)
        for terminal in self.terminals:
            if terminal.net != RING_NET or terminal.channel == self.ring_channel:
                found[terminal.net].add(terminal.channel)
        self.trunks, self.reach, taken = {}, {}, defaultdict(list)

        def add(net, x, low, high):
            columns = self.trunks.setdefault(net, [])
            if x in columns:
                low, high = min(low, self.reach[net, x][0]), max(high, self.reach[net, x][1])
            else:
                columns.append(x)
            self.reach[net, x] = (low, high)
            taken[x].append((low, high, net))

        # Land trunks over strips first
        for net in LANDED_NETS:
            columns = {landing.x for landing in self.landings if landing.net == net}
            if len(columns) != 1:
                raise ValueError(f"{self.cell}: the strips of {net} lie at {sorted(columns)}, not in one column")
            rows = [landing.row for landing in self.landings if landing.net == net]
            channels = found[net] | {self.row_item[min(rows)] + 1, self.row_item[max(rows)]}
            add(net, columns.pop(), min(channels), max(channels))

        # Link each net's successive channels
        links = []
        for net, channels in found.items():
            if net in LANDED_NETS or net in PARTNERS.values():
                continue
            channels = sorted(channels)
            for low, high in zip(channels, channels[1:]):
                xs = [terminal.x for terminal in self.terminals
                      if terminal.net == net and terminal.channel in (low, high)]
                middle = sum(xs) / len(xs) if net in PARTNERS else sum(-abs(x) for x in xs) / len(xs)
                links.append((net, low, high, middle))

        # Lay columns symmetrically
        step = snap(self.column_pitch / 2)
        count = (self.ring_right - self.column_pitch // 2) // step
        columns = [k * step for k in range(-count, count + 1)]

        # Place trunks, edge nets first
        order = sorted(links, key=lambda link: (link[0] not in EDGE_NETS, link[0] not in PARTNERS, abs(link[3]), link))
        for net, low, high, middle in order:
            beside = [x for x, ranges in taken.items()
                      if any(low <= end and start <= high and owner != net for start, end, owner in ranges)]
            pairs = [x for x in columns if x < 0 and clearance(x, beside) >= self.column_pitch]
            shared = net not in PARTNERS
            if shared and net not in EDGE_NETS and clearance(0, beside) >= self.column_pitch:
                chosen = [0]
            elif not pairs:
                raise ValueError(f"{self.cell}: no free pair of Metal3 columns for the trunks of {net}")
            elif net in EDGE_NETS:
                edge = self.ring_right - self.column_pitch // 2
                chosen = [-edge, edge]
            else:
                roomy = [x for x in pairs if clearance(x, beside) >= 2 * self.column_pitch]
                left = min(roomy or pairs, key=lambda x: abs(x + abs(middle)))
                chosen = [left, -left] if middle <= 0 else [-left, left]
            if shared:
                for x in chosen:
                    add(net, x, low, high)
            else:
                add(net, chosen[0], low, high)
                add(PARTNERS[net], chosen[1], low, high)

    def grow(self, left, right):
        """Lengthen a short wire to the Metal2 minimum area."""
        grow = self.shortest - 2 * self.segment_half - (right - left)
        if grow > 0:
            half = MANUFACTURING_GRID * math.ceil(grow / 2 / MANUFACTURING_GRID)
            left, right = left - half, right + half
        return left, right

    def wires(self, net, xs, channel):
        """A net's Metal2 wires in a channel. A net has one wire over its terminals and trunks, or one in each half
        for a shared net whose trunks are a pair and whose terminals keep off the centre line. Ground inside the ring
        runs in each half from the ring's side to its terminals."""
        if net == RING_NET and channel != self.ring_channel:
            right = max((x for x in xs if x < 0), default=0)
            if 2 * right + self.segment_space > 0:
                raise ValueError(f"{self.cell}: {RING_NET} has a terminal near the centre line in channel {channel}, "
                                 f"where its wires from the two sides of the ring would meet")
            return [Segment(net, -self.ring_reach(), right, channel), Segment(net, -right, self.ring_reach(), channel)]
        trunks = [x for x in self.trunks.get(net, []) if self.reach[net, x][0] <= channel <= self.reach[net, x][1]]
        xs = xs + trunks
        if net not in MIRRORED and len(trunks) == 2 and 0 not in xs:
            left, right = self.grow(min(xs), max(x for x in xs if x < 0))
            if 2 * right + self.segment_space <= 0:
                return [Segment(net, left, right, channel), Segment(net, -right, -left, channel)]
        return [Segment(net, *self.grow(min(xs), max(xs)), channel)]

    def assign_tracks(self):
        """Lay the wires of each channel on tracks from the bottom up, a wire and its mirror image on one track
        (left-edge channel routing with vertical constraints).

        A left-half wire that would touch its partner crosses the centre line. The two then take two whole tracks
        between two ground wires across the ring, so that both see the same neighbours, and every stub and trunk of
        either runs across both tracks, so that neither reaches further than the other.
        """
        found = defaultdict(lambda: defaultdict(list))
        below = defaultdict(set)
        for terminal in self.terminals:
            found[terminal.channel][terminal.net].append(terminal.x)

        # Order nets of clashing stubs
        for rising in self.terminals:
            for falling in self.terminals:
                if (rising.rising and not falling.rising and rising.channel == falling.channel and
                        rising.net != falling.net and abs(rising.x - falling.x) < self.stub_clash):
                    below[rising.channel, falling.net].add(rising.net)

        self.segments, self.tracks, self.crossings, self.shield_tracks = [], {}, {}, set()
        for channel, nets in found.items():
            groups = []
            for net, xs in nets.items():
                if net in PARTNERS.values():
                    continue
                group = self.wires(net, xs, channel)
                if net in PARTNERS:
                    group += self.wires(PARTNERS[net], nets[PARTNERS[net]], channel)

                # Shield a crossing pair
                if net in PARTNERS and self.touch(group[0], group[-1]):
                    self.check_crossing(channel, net)
                    group = [self.shield(channel), *group, self.shield(channel)]
                groups.append(group)
            self.segments += [segment for group in groups for segment in group]
            self.tracks[channel] = self.route_channel(channel, groups, below)

            # Note crossing and shield tracks
            for group in groups:
                if len(group) == 4:
                    pair = tuple(sorted(segment.track for segment in group[1:3]))
                    self.crossings |= {(channel, segment.net): pair for segment in group[1:3]}
                    self.shield_tracks |= {(channel, group[0].track), (channel, group[3].track)}

    def touch(self, one, other):
        """Whether two wires on one track would come closer than the Metal2 space."""
        return one.left < other.right + self.segment_space and other.left < one.right + self.segment_space

    def check_crossing(self, channel, net):
        """Refuse a crossing pair whose stubs meet from opposite sides of the channel, where a stub run across both
        tracks would touch the other net's via."""
        stubs = [terminal for terminal in self.terminals if terminal.channel == channel and
                 terminal.net in (net, PARTNERS[net])]
        for one in stubs:
            for other in stubs:
                if one.rising != other.rising and one.net != other.net and abs(one.x - other.x) < self.stub_clash:
                    raise ValueError(f"{self.cell}: stubs of {one.net} and {other.net} meet at x = {one.x} nm "
                                     f"in channel {channel}, where the two cross the centre line")

    def inner_channels(self):
        return range(self.row_item[RING_ROWS[0]], self.row_item[RING_ROWS[-1]] + 2)

    def ring_reach(self):
        """How far from the centre line a ground wire inside the ring lands on the middle of the ring's Metal1."""
        return self.ring_right - RING_WIDTH // 2

    def shield(self, channel):
        """A ground wire across a channel inside the ring, from one side of the ring's Metal1 to the other."""
        if channel not in self.inner_channels():
            raise ValueError(f"{self.cell}: wires cross the centre line in channel {channel}, outside the ring")
        return Segment(RING_NET, -self.ring_reach(), self.ring_reach(), channel)

    def route_channel(self, channel, groups, below):
        """Give each group of wires its track, and return the channel's track count."""
        occupied = defaultdict(list)
        placed = {}

        def fits(left, right, track):
            return all(right + self.segment_space <= start or end + self.segment_space <= left
                       for start, end in occupied[track])

        def ready(group):
            tracks = placed | {segment.net: segment.track for segment in group}
            return all(net in tracks and tracks[net] < segment.track
                       for segment in group for net in below[channel, segment.net])

        waiting = sorted(groups, key=lambda group: (min(segment.left for segment in group), group[0].net))
        track = 0
        while waiting:
            if track > 4 * len(groups):
                raise ValueError(f"{self.cell}: the wires of channel {channel} constrain each other in a cycle")
            for group in list(waiting):
                # Stack a shielded pair
                spans = [(segment.left, segment.right, segment) for segment in group]
                if len(group) == 4:
                    for offset, segment in enumerate(group):
                        segment.track = track + offset
                    if not ready(group):
                        group[1].track, group[2].track = track + 2, track + 1
                    spans = [(group[0].left, group[0].right, segment) for segment in group]
                else:
                    for segment in group:
                        segment.track = track
                if ready(group) and all(fits(left, right, segment.track) for left, right, segment in spans):
                    for left, right, segment in spans:
                        occupied[segment.track].append((left, right))
                        placed[segment.net] = segment.track
                    waiting.remove(group)
            track += 1
        count = max(segment.track for group in groups for segment in group) + 1

        # Turn a channel upside down when all its stubs fall into it and a pair crosses in it. The pair, laid first,
        # then lies next to the row that its stubs come from.
        falling = all(not terminal.rising for terminal in self.terminals if terminal.channel == channel)
        if falling and any(len(group) == 4 for group in groups):
            for group in groups:
                for segment in group:
                    segment.track = count - 1 - segment.track
        return count

    def facing(self, row, channel, track):
        """How far a row's nearest track in a channel must stay from the row's Activ. On the gate side it stays a
        pitch past the gate contacts, or over them for a shield, which has no via there. On the strip side it stays
        past the strips' ends."""
        if channel != self.channels(row)[0]:
            return FIRST_STRIP_TRACK
        return CONTACT_DEPTH if (channel, track) in self.shield_tracks else CONTACT_DEPTH + self.pitch

    def stack(self):
        """Stack the channels, rows and ring sides from the bottom up, each as close as the tracks, the ring and the
        wells allow."""
        space = self.tech.rule("M1_b")
        self.base, self.y, self.ring_y = {}, [0] * len(self.rows), []
        level = self.pad_half
        for index, item in enumerate(self.items):
            self.base[index] = level
            top_track = level + self.pitch * (max(1, self.tracks.get(index, 0)) - 1)

            # Place a ring side
            if item == RING:
                row = self.items[index - 1]
                clear = [self.keepout(member, row, self.y[row])[3] for member in self.rows[row]]
                side = max(top_track + self.pad_half + space - self.ring_metal[0], *clear)
                self.ring_y.append(side)
                level = side + self.ring_metal[1] + space + self.pad_half
                continue

            # Place the row
            wanted = [top_track + self.facing(item, index, max(1, self.tracks.get(index, 0)) - 1)]
            if index > 0 and self.items[index - 1] == RING:
                wanted.append(self.ring_y[-1] + RING_WIDTH - min(self.keepout(member, item)[1]
                                                                  for member in self.rows[item]))
            elif index > 0 and self.well(item) and self.well(self.items[index - 1]):
                under = self.items[index - 1]
                wanted.append(self.y[under] + self.well(under)[1] + self.tech.rule("NW_b") - self.well(item)[0])
            self.y[item] = max(wanted)
            level = self.y[item] + self.height[item] + self.facing(item, index + 1, 0)
        self.base[len(self.items)] = level

    def well(self, row):
        """The bottom and top of a row's n-wells relative to the row's bottom, or None for a row without."""
        outlines = [(member, self.tech.outlines[member.template.cellname]["NWell"])
                    for member in self.rows[row] if member.kind != "nmos"]
        spans = [self.place_box(member, row, (box.left, box.bottom, box.right, box.top)) for member, box in outlines]
        return (min(span[1] for span in spans), max(span[3] for span in spans)) if spans else None

    def track_y(self, segment):
        return self.base[segment.channel] + self.pitch * segment.track

    def draw(self):
        self.design = Design(name=self.cell, libname=LIBRARY)
        self.draw_devices()
        self.draw_wells()
        outer = (self.ring_left, self.ring_y[0], self.ring_right, self.ring_y[1] + RING_WIDTH)
        draw_guard_ring(self.design, self.tech, self.grid, outer, self.ring_metal, RING_NET)
        self.draw_wiring()
        return self.design

    def draw_devices(self):
        contact = self.tech.via("via_poly_m1")
        for row, members in enumerate(self.rows):
            flipped = row in FLIPPED_ROWS
            for member in members:
                # Place the member's template
                transform = TRANSFORMS[member.mirrored, flipped]
                origin = [member.x + (member.width if member.mirrored else 0),
                          self.y[row] + (self.height[row] if flipped else 0)]
                instance = member.template.generate(name=member.name, transform=transform)
                self.design.place(instance, self.grid, self.grid.mn(origin))
                if member.kind == "ntap":
                    continue

                # Strap the gates in poly
                left, bottom, right, top = self.place_box(member, row, self.strap(member, row))
                if member.strapped:
                    neighbour = self.inner_neighbour(member, row)
                    if neighbour.gate != member.gate:
                        raise ValueError(f"{self.cell}: {member.name} cannot share the gate contact of "
                                         f"{neighbour.name}, whose gate is {neighbour.gate}")
                    beside = self.place_box(neighbour, row, self.strap(neighbour, row))
                    left, right = min(left, beside[0]), max(right, beside[2])
                corners = [[left, self.y[row] + bottom], [right, self.y[row] + top]]
                self.design.append(Rect(xy=corners, layer=["GatPoly", "drawing"]))
                if member.strapped:
                    continue

                # Place the gate contact
                x, y = self.place(member, row, self.contact_x(member, row), -CONTACT_DEPTH)
                centre = self.grid.mn([x, self.y[row] + y])
                self.design.place(contact.generate(name=f"{member.name}_contact"), self.grid, centre)

    def draw_wells(self):
        """Cover each row of PMOS devices and n-well ties with one n-well. A row without a tie of its own joins the
        well of a tied row beside it at both outer ends, so that one tie taps both. One well over both rows and the
        channel between them would be wide enough for the DRC deck to generate nBuLay in it."""
        # Box each row's wells
        boxes = {}
        for row, members in enumerate(self.rows):
            wells = [self.tech.outline(self.design.elements[member.name], "NWell")
                     for member in members if member.kind != "nmos"]
            if wells:
                boxes[row] = [min(well[0][0] for well in wells), min(well[0][1] for well in wells),
                              max(well[1][0] for well in wells), max(well[1][1] for well in wells)]

        # Join untied rows' wells
        tied = {row for row, members in enumerate(self.rows) if any(member.kind == "ntap" for member in members)}
        width = self.tech.rule("NW_a")
        for row in sorted(set(boxes) - tied):
            other = next((other for other in (row + 1, row - 1)
                          if other in tied and (other in RING_ROWS) == (row in RING_ROWS)), None)
            if other is None:
                raise ValueError(f"{self.cell}: the n-well of row {row} has no tie and no tied row beside it")
            low, high = sorted((boxes[row], boxes[other]), key=lambda box: box[1])
            left, right = min(low[0], high[0]), max(low[2], high[2])
            for box in (low, high):
                box[0], box[2] = left, right
            for x in (left, right - width):
                self.design.append(Rect(xy=[[x, low[3]], [x + width, high[1]]], layer=["NWell", "drawing"]))

        # Draw the rows' wells
        for left, bottom, right, top in boxes.values():
            self.design.append(Rect(xy=[[left, bottom], [right, top]], layer=["NWell", "drawing"]))

    def wire_y(self, channel, net, x):
        segment = next(segment for segment in self.segments if segment.channel == channel and
                       segment.net == net and segment.left <= x <= segment.right)
        return self.track_y(segment)

    def past_pair(self, channel, net, end, rising, pad_half):
        """Where a stub or trunk that meets its net's track at end stops. It stops at end, except that a net of a
        crossing pair runs on as far past the pair's far track as the far net's via pad reaches, so that both nets'
        metal is the same."""
        pair = self.crossings.get((channel, net))
        if not pair:
            return end
        ys = [self.base[channel] + self.pitch * track for track in pair]
        return max(ys) + pad_half if rising else min(ys) - pad_half

    def draw_wiring(self):
        """Route stubs on Metal1, wires on Metal2 and trunks on Metal3 through laygo2 routing grids."""
        # Find each stub's ends
        ring_metal_y = self.ring_y[0] + sum(self.ring_metal) // 2
        tracks = [self.track_y(segment) for segment in self.segments]
        starts = [self.y[terminal.row] + terminal.start for terminal in self.terminals]
        ends = [self.wire_y(terminal.channel, terminal.net, terminal.x) for terminal in self.terminals]
        fars = [self.past_pair(terminal.channel, terminal.net, end, terminal.rising, self.pad_half)
                for terminal, end in zip(self.terminals, ends)]

        # Find each trunk's ends
        trunk_pad_half = self.tech.via_pad("via_m2_m3", "Metal3")[1] // 2
        landed = [self.y[landing.row] + landing.y for landing in self.landings]
        trunk_spans = {}
        for net, columns in self.trunks.items():
            for x in columns:
                low, high = self.reach[net, x]
                joined = sorted((segment for segment in self.segments if segment.net == net and
                                 segment.left <= x <= segment.right and low <= segment.channel <= high),
                                key=self.track_y)
                ys = [self.track_y(segment) for segment in joined]
                span = [y for landing, y in zip(self.landings, landed) if landing.net == net and landing.x == x]
                if joined:
                    span.append(self.past_pair(joined[0].channel, net, ys[0], False, trunk_pad_half))
                    span.append(self.past_pair(joined[-1].channel, net, ys[-1], True, trunk_pad_half))
                trunk_spans[net, x] = (ys, min(span), max(span))

        # Build the routing grids
        xs = [terminal.x for terminal in self.terminals] + [landing.x for landing in self.landings]
        xs += [x for segment in self.segments for x in (segment.left, segment.right)]
        metal12 = self.tech.routing_grid("m1m2", xs, starts + tracks + fars + landed + [ring_metal_y])
        trunk_xs = [x for columns in self.trunks.values() for x in columns]
        trunk_ends = [y for _, bottom, top in trunk_spans.values() for y in (bottom, top)]
        metal23 = self.tech.routing_grid("m2m3", trunk_xs, tracks + trunk_ends + landed)

        def at(grid, x, y):
            found = grid.mn([x, y])
            if found is None or None in list(found):
                raise ValueError(f"{self.cell}: ({x}, {y}) is off the grid {grid.name}")
            return found

        # Run stubs to their tracks
        meetings = defaultdict(set)
        for terminal, start, end, far in zip(self.terminals, starts, ends, fars):
            self.design.route(metal12, [at(metal12, terminal.x, start), at(metal12, terminal.x, far)])
            meetings[terminal.net, end].add(terminal.x)

        # Put vias where stubs meet wires
        pad_width, pad_height = self.tech.via_pad("via_m1_m2", "Metal1")
        via_pitch = self.tech.rule("V1_a") + self.tech.rule("V1_b")
        for (net, y), xs in meetings.items():
            xs = sorted(xs)
            clusters = [[xs[0]]]
            for left, right in zip(xs, xs[1:]):
                # Cluster stubs by via pitch
                if right - left < via_pitch:
                    clusters[-1].append(right)
                else:
                    clusters.append([right])

                # Join the pads of stubs closer than a pad and a Metal1 space. The gap between them would leave a notch.
                if right - left < pad_width + self.tech.rule("M1_b"):
                    corners = [[left - pad_width // 2, y - pad_height // 2],
                               [right + pad_width // 2, y + pad_height // 2]]
                    self.design.append(Rect(xy=corners, layer=["Metal1", "drawing"]))

            # Put a cluster's via nearest the centre line, so that the halves stay mirror images.
            for cluster in clusters:
                nearest = sorted(cluster, key=abs)
                if len(nearest) > 1 and abs(nearest[0]) == abs(nearest[1]) != 0:
                    raise ValueError(f"{self.cell}: stubs of {net} at x = {nearest[0]} and {nearest[1]} nm share a "
                                     f"via that cannot lie on the centre line")
                self.design.via(metal12, [at(metal12, nearest[0], y)])

        # Extend the ground stubs
        for terminal in self.ring_stubs:
            end = self.wire_y(terminal.channel, terminal.net, terminal.x)
            self.design.route(metal12, [at(metal12, terminal.x, end), at(metal12, terminal.x, ring_metal_y)])

        # Draw the wires
        for segment in self.segments:
            y = self.track_y(segment)
            inside = segment.net == RING_NET and segment.channel != self.ring_channel
            lands = [inside and abs(x) == self.ring_reach() for x in (segment.left, segment.right)]
            ends = [at(metal12, segment.left, y), at(metal12, segment.right, y)]
            self.design.route(metal12, ends, via_tag=lands)

        # Join wires with trunks
        for (net, x), (ys, bottom, top) in trunk_spans.items():
            self.design.route(metal23, [at(metal23, x, bottom), at(metal23, x, top)])
            if ys:
                self.design.via(metal23, [at(metal23, x, y) for y in ys])

        # Stack vias on landed strips
        half_width = self.tech.via_pad("via_m2_m3", "Metal2")[0] // 2
        area = self.tech.rules["Mn_d"] * 1e6
        half_height = MANUFACTURING_GRID * math.ceil(area / (4 * half_width * MANUFACTURING_GRID))
        for landing, y in zip(self.landings, landed):
            self.design.via(metal12, [at(metal12, landing.x, y)])
            self.design.via(metal23, [at(metal23, landing.x, y)])
            corners = [[landing.x - half_width, y - half_height], [landing.x + half_width, y + half_height]]
            self.design.append(Rect(xy=corners, layer=["Metal2", "drawing"]))

        # Label the ports
        for net in PORTS:
            wires = [segment for segment in self.segments if segment.net == net]
            if wires:
                segment = min(wires, key=lambda segment: (segment.channel, segment.left))
                y = self.track_y(segment)
                ends = [at(metal12, segment.left, y), at(metal12, segment.right, y)]
                self.design.pin(name=net, grid=metal12, mn=ends, netname=net)
            else:
                (x,) = self.trunks[net]
                _, bottom, top = trunk_spans[net, x]
                self.design.pin(name=net, grid=metal23, mn=[at(metal23, x, bottom), at(metal23, x, top)], netname=net)


def draw_guard_ring(design, tech, grid, outer, metal, net):
    """Draw the closed p-tap guard ring around the input pair and the latch, and tie it to net on Metal1.

    outer is the ring's outer box (left, bottom, right, top) in nm. metal gives where its Metal1 runs across a side.
    """
    left, bottom, right, top = outer
    across = tech.tap("ptap1", (right - left) / 1000, RING_WIDTH / 1000)
    upright = tech.tap("ptap1", RING_WIDTH / 1000, (top - bottom - 2 * RING_WIDTH) / 1000)

    # Place the four sides
    sides = (("ring_bottom", across, left, bottom),
             ("ring_top", across, left, top - RING_WIDTH),
             ("ring_left", upright, left, bottom + RING_WIDTH),
             ("ring_right", upright, right - RING_WIDTH, bottom + RING_WIDTH))
    for name, template, x, y in sides:
        design.place(template.generate(name=name), grid, grid.mn([x, y]))

    # Close the Metal1 ring
    low, high = metal
    metals = ([[left + low, bottom + low], [right - low, bottom + high]],
              [[left + low, top - high], [right - low, top - low]],
              [[left + low, bottom + low], [left + high, top - low]],
              [[right - high, bottom + low], [right - low, top - low]])
    for corners in metals:
        design.append(Rect(xy=corners, layer=["Metal1", "drawing"], netname=net))


def draw_comparator(tech, cell, devices):
    """The laygo2 design of a comparator cell from its design-point devices."""
    layout = ComparatorLayout(tech, cell, devices)
    layout.plan()
    return layout.draw()
