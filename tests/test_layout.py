"""Layout generator tests"""

import re
from pathlib import Path

import klayout.db as db

from catkin_sizer.cli import main
from catkin_sizer.design import load_design
from catkin_sizer.layout import build_layouts
from catkin_sizer.layout.comparator import MIRRORED, RING_NET, ComparatorLayout
from catkin_sizer.layout.sg13g2 import Technology

ROOT = Path(__file__).resolve().parents[1]
CELL = "catkin_cmp_c5"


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


def test_comparator_halves_mirror_each_other():
    devices = load_design("sg13g2", ROOT)["cells"][CELL]["devices"]
    layout = ComparatorLayout(Technology(), CELL, devices)
    layout.plan()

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
    assert {segment.net for segment in crossing} == {"latch_p", "latch_n"}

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
