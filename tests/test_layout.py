"""Layout generator tests"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from catkin_sizer.cli import main
from catkin_sizer.design import DesignError, load_design
from catkin_sizer.layout import build_layouts
from catkin_sizer.layout.comparator import MIRRORED, RING_NET, RING_WIDTH, ComparatorLayout
from catkin_sizer.layout.sg13g2 import Technology

ROOT = Path(__file__).resolve().parents[1]
CELL = "catkin_cmp_c5"

# Nets that join the two halves, and so cross the centre line in pairs
CROSSING = {"latch_p", "latch_n", "drain_p", "drain_n", "inp", "inn"}

# The latch's nodes and devices, and the nets that the clock keeps away from
LATCH_NETS = {"latch_p", "latch_n"}
LATCH_DEVICES = {"XLATCHNP", "XLATCHNN", "XLATCHPP", "XLATCHPN"}
QUIET_NETS = LATCH_NETS | {"drain_p", "drain_n"}

# Devices that the guard ring encloses at least: the input pair's halves and the latch
GUARDED = re.compile(r"X(INP|INN|LATCH)")


def schematic_ports(cell):
    text = (ROOT / "designs" / "sg13g2" / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt\s+{cell}\s+(.+)$", text, re.MULTILINE | re.IGNORECASE).group(1).split()


def top_cell_labels(layout):
    top = layout.top_cell()
    return {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)}


def test_comparator_labels_every_port(tmp_path):
    print(f"layout: generating {CELL} from the design point into {tmp_path}")
    written = build_layouts("sg13g2", ROOT, tmp_path)
    path = tmp_path / f"{CELL}.gds"
    assert path in written

    print(f"layout: reading {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    print(f"layout: top cells {tops}")
    assert tops == [CELL]

    ports = schematic_ports(CELL)
    labels = top_cell_labels(layout)
    print(f"layout: schematic ports {ports}, top-cell labels {sorted(labels)}")
    assert set(ports) <= labels


def test_missing_design_point_fails_clearly(tmp_path, capsys):
    out = tmp_path / "gds"
    with capsys.disabled():
        print(f"layout: running the layout command on {tmp_path}, which has no design point")
    status = main(["layout", "--kit", "sg13g2", "--root", str(tmp_path), "--out", str(out)])
    message = capsys.readouterr().err
    print(f"layout: exit status {status}, message {message.strip()!r}")
    assert status == 2
    assert "no design point" in message and "design.json" in message
    assert not out.exists()


def mirror_net(net):
    return MIRRORED.get(net, net)


def planned_layout():
    devices = load_design("sg13g2", ROOT)["cells"][CELL]["devices"]
    layout = ComparatorLayout(Technology(), CELL, devices)
    layout.plan()
    return layout


def test_comparator_halves_mirror_each_other():
    layout = planned_layout()

    # Check that each member has its mirror image with the partner nets
    for row, members in enumerate(layout.rows):
        print(f"layout: row {row}: {[member.name for member in members]}")
        for member in members:
            image = next(other for other in members if other.x == -member.x - member.width)
            assert image.template is member.template
            assert image.mirrored != member.mirrored or image is member
            assert (image.gate, image.even, image.odd) == tuple(map(mirror_net, (member.gate, member.even, member.odd)))

    # Check that the trunks are mirror images
    for net, columns in layout.trunks.items():
        print(f"layout: trunks of {net} at {columns}")
        assert sorted(columns) == sorted(-x for x in layout.trunks[mirror_net(net)])

    # Check that every wire has its mirror image on the same track, except the pairs that cross the centre line
    wires = {(segment.channel, segment.track, segment.net, segment.left, segment.right) for segment in layout.segments}
    crossing = [segment for segment in layout.segments if (segment.channel, segment.track, mirror_net(segment.net),
                                                           -segment.right, -segment.left) not in wires]
    print(f"layout: {len(wires)} wires, {len(crossing)} cross the centre line: "
          f"{[(segment.net, segment.channel, segment.track) for segment in crossing]}")
    assert {segment.net for segment in crossing} == CROSSING

    # Check that each crossing pair lies on adjacent tracks between two ground wires
    for segment in crossing:
        image = next(other for other in crossing if other.channel == segment.channel and
                     other.net == mirror_net(segment.net) and other.left == -segment.right)
        low, high = sorted((segment.track, image.track))
        assert high == low + 1
        shields = {other.track for other in layout.segments if other.channel == segment.channel and
                   other.net == RING_NET and other.left <= min(segment.left, image.left) and
                   other.right >= max(segment.right, image.right)}
        print(f"layout: {segment.net} on track {segment.track} of channel {segment.channel}, "
              f"ground on tracks {sorted(shields)}")
        assert {low - 1, high + 1} <= shields


def test_input_pair_is_common_centroid():
    layout = planned_layout()

    # Find the centre of each input device's halves from the planned placement
    halves = {"inp": [], "inn": []}
    for row, members in enumerate(layout.rows):
        for member in members:
            if member.kind == "nmos" and member.gate in halves:
                outline = (0, 0, member.width, int(member.template.height()))
                left, bottom, right, top = layout.place_box(member, row, outline)
                centre = ((left + right) / 2, layout.y[row] + (bottom + top) / 2)
                print(f"layout: {member.name} ({member.gate}) in row {row}, centred at {centre} nm")
                halves[member.gate].append(centre)

    # Check that each device's halves have their centroid on the centre line, both devices at one height
    centroids = {}
    for gate, centres in halves.items():
        assert len(centres) == 2
        centroids[gate] = tuple(sum(axis) / 2 for axis in zip(*centres))
        print(f"layout: the {gate} device's centroid is at {centroids[gate]} nm")
        assert centroids[gate][0] == 0
    assert centroids["inp"][1] == centroids["inn"][1]


def test_input_halves_must_be_legal():
    devices = load_design("sg13g2", ROOT)["cells"][CELL]["devices"]

    # Ask for the halves of an input device with an odd number of fingers
    odd = devices | {"input": devices["input"] | {"w": 3.0, "ng": 3}}
    print(f"layout: planning {CELL} with an input device of {odd['input']['ng']} fingers")
    with pytest.raises(DesignError) as error:
        ComparatorLayout(Technology(), CELL, odd)
    print(f"layout: refused with {error.value}")
    assert "input" in str(error.value) and "halves" in str(error.value)


def test_latch_nodes_stay_beside_the_latch():
    layout = planned_layout()

    # Find the rows of the latch and of every member on a latch node
    latch_rows = {row for row, members in enumerate(layout.rows) for member in members if member.name in LATCH_DEVICES}
    on_latch = {member.name: row for row, members in enumerate(layout.rows) for member in members
                if LATCH_NETS & {member.gate, member.even, member.odd}}
    print(f"layout: latch rows {sorted(latch_rows)}, members on a latch node by row {on_latch}")
    assert all(min(latch_rows) - 1 <= row <= max(latch_rows) + 1 for row in on_latch.values())

    # Check that the latch nodes' wires and trunks stay in the channels between those members' rows
    lowest, highest = layout.row_item[min(on_latch.values())], layout.row_item[max(on_latch.values())]
    channels = {segment.channel for segment in layout.segments if segment.net in LATCH_NETS}
    for net in LATCH_NETS:
        for x in layout.trunks[net]:
            low, high = layout.reach[net, x]
            channels |= set(range(low, high + 1))
    print(f"layout: latch nodes in channels {sorted(channels)}, rows span channels {lowest + 1} to {highest}")
    assert all(lowest < channel <= highest for channel in channels)


def test_clock_keeps_off_the_drains_and_latch_nodes():
    layout = planned_layout()

    # Check that no channel carries the clock beside a drain or latch wire
    for channel in sorted({segment.channel for segment in layout.segments}):
        nets = {segment.net for segment in layout.segments if segment.channel == channel}
        print(f"layout: channel {channel} carries {sorted(nets)}")
        assert "clk" not in nets or not nets & QUIET_NETS

    # Check that the clock's trunks run over the ring's sides, outside every other trunk
    others = max(abs(x) for net, columns in layout.trunks.items() if net != "clk" for x in columns)
    print(f"layout: clock trunks at {layout.trunks['clk']}, other trunks within {others} nm of the centre line")
    assert all(abs(x) > max(others, layout.ring_right - RING_WIDTH) for x in layout.trunks["clk"])


def test_ring_encloses_the_input_pair_and_the_latch():
    layout = planned_layout()

    # Check that each guarded device lies inside the ring's inner edge
    inner = (layout.ring_left + RING_WIDTH, layout.ring_y[0] + RING_WIDTH, layout.ring_right - RING_WIDTH,
             layout.ring_y[1])
    print(f"layout: the ring's inner edge is {inner} nm")
    for row, members in enumerate(layout.rows):
        for member in members:
            if GUARDED.match(member.name):
                box = (member.x, layout.y[row], member.x + member.width, layout.y[row] + layout.height[row])
                print(f"layout: {member.name} in row {row} at {box} nm")
                assert inner[0] <= box[0] and inner[1] <= box[1] and box[2] <= inner[2] and box[3] <= inner[3]
