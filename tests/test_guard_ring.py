"""Guard-ring check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from catkin_sizer.layout import build_layouts
from catkin_sizer.layout.gds import INSTANCE_NAME

ROOT = Path(__file__).resolve().parents[1]
CELL = "catkin_cmp_c5"
GUARDED = "XINNA, XINNB, XINPA, XINPB, XLATCHNN, XLATCHNP, XLATCHPN, XLATCHPP"

# Layers that a gap in the ring cuts: Activ, Cont, and Metal1 drawing and pin
CUT_LAYERS = ((1, 0), (6, 0), (8, 0), (8, 2))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A fresh layout of the comparator and its primitive library."""
    folder = tmp_path_factory.mktemp("gds")
    print(f"guard ring: generating the layouts into {folder}")
    build_layouts("sg13g2", ROOT, folder)
    return folder


def run_check(*paths):
    """Run the check as a command; return its exit status and output."""
    result = subprocess.run([sys.executable, "-m", "catkin_sizer.checks.guard_ring", *map(str, paths)],
                            capture_output=True, text=True, timeout=300)
    print(f"guard ring: exit status {result.returncode}\n{result.stdout}{result.stderr}", end="")
    return result.returncode, result.stdout


def edited(built, tmp_path, edit):
    """A copy of the comparator's GDS changed by edit(layout, top cell)."""
    layout = db.Layout()
    layout.read(str(built / f"{CELL}.gds"))
    edit(layout, layout.cell(CELL))
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))
    print(f"guard ring: wrote {path}")
    return path


def assert_edit_fails(built, tmp_path, edit, reason):
    """The check fails an edited copy with the given reason."""
    status, output = run_check(edited(built, tmp_path, edit))
    assert status == 1
    assert f"guard ring {CELL}: FAIL ({reason})" in output


def ring_sides(top):
    return [instance for instance in top.each_inst() if instance.cell.name.startswith("ptap1")]


def test_built_layout_passes(built):
    status, output = run_check(built / f"{CELL}.gds")
    assert status == 0
    assert f"guard ring {CELL}: PASS (ring closed, tied to vss, 8 devices inside)" in output


def test_removed_ring_fails(built, tmp_path):
    def remove(layout, top):
        print(f"guard ring: removing the ring's {len(ring_sides(top))} p-tap sides")
        for side in ring_sides(top):
            side.delete()

    assert_edit_fails(built, tmp_path, remove, f"no closed p-tap ring around {GUARDED}")


def test_ring_with_a_gap_fails(built, tmp_path):
    def cut(layout, top):
        # Find the right side and a band across its middle
        uprights = [side for side in ring_sides(top) if side.bbox().height() > side.bbox().width()]
        side = max(uprights, key=lambda instance: instance.bbox().left).bbox()
        middle = side.center().y
        band = db.Box(side.left, middle - 200, side.right, middle + 200)
        print(f"guard ring: cutting the ring's tap and Metal1 in {band}")

        # Flatten what the band crosses, then cut it out
        for instance in list(top.each_overlapping_inst(band)):
            assert not str(instance.property(INSTANCE_NAME)).startswith(("XINP", "XINN", "XLATCH"))
            instance.flatten()
        for layer in CUT_LAYERS:
            shapes = top.shapes(layout.layer(*layer))
            kept = db.Region(shapes) - db.Region(band)
            shapes.clear(db.Shapes.SRegions)
            shapes.insert(kept)

    assert_edit_fails(built, tmp_path, cut, f"no closed p-tap ring around {GUARDED}")


def test_ring_not_tied_to_vss_fails(built, tmp_path):
    def relabel(layout, top):
        # Move the vss label onto the clock's wire
        texts = {}
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each(db.Shapes.STexts):
                texts[shape.text_string] = shape
        vss, clock = texts["vss"], texts["clk"]
        print(f"guard ring: moving the vss label from {vss.text_pos} to the clk label at {clock.text_pos}")
        assert vss.layer == clock.layer
        vss.text_trans = clock.text_trans

    assert_edit_fails(built, tmp_path, relabel, f"the ring around {GUARDED} is not tied to vss")


def test_device_outside_the_ring_fails(built, tmp_path):
    def move(layout, top):
        # Move one input half below the whole cell
        device = next(instance for instance in top.each_inst() if instance.property(INSTANCE_NAME) == "XINPA")
        shift = db.Trans(0, -(device.bbox().top - top.bbox().bottom) - 2000)
        print(f"guard ring: moving XINPA from {device.bbox()} by {shift}")
        device.transform(shift)

    assert_edit_fails(built, tmp_path, move, "no closed p-tap ring around XINPA")


def test_unnamed_devices_fail(built, tmp_path):
    def strip(layout, top):
        print("guard ring: dropping the instance names")
        for instance in top.each_inst():
            instance.prop_id = 0

    status, output = run_check(edited(built, tmp_path, strip))
    assert status == 1
    assert f"guard ring {CELL}: FAIL (no device named XINP*, XINN*, XLATCH*" in output


def test_missing_vss_label_fails(built, tmp_path):
    def unlabel(layout, top):
        print("guard ring: deleting the vss label")
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                if shape.text_string == "vss":
                    shape.delete()

    assert_edit_fails(built, tmp_path, unlabel, "no vss label on metal in the top cell")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    print(f"guard ring: checking {path}, which does not exist")
    status, output = run_check(path)
    assert status == 1
    assert f"guard ring {path}: FAIL (no such file)" in output


@pytest.mark.parametrize("garbling", ["truncated", "text"])
def test_garbled_file_fails(built, tmp_path, garbling):
    path = tmp_path / f"{garbling}.gds"
    whole = (built / f"{CELL}.gds").read_bytes()
    path.write_bytes(whole[: len(whole) // 2] if garbling == "truncated" else b"not a layout\n")
    print(f"guard ring: checking {path}, a {garbling} GDS")
    status, output = run_check(path)
    assert status == 1
    assert f"guard ring {path}: FAIL (not a readable GDS: " in output


def test_file_without_comparators_fails(built):
    path = built / "primitives" / "sg13g2_primitives.gds"
    print(f"guard ring: checking the primitive library {path}")
    status, output = run_check(path)
    assert status == 1
    assert f"guard ring {path}: FAIL (no comparator cell: no top cell is named catkin_cmp_*)" in output
