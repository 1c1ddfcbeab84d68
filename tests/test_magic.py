"""Magic writer tests"""

import klayout.db as kdb
import pytest

from hoist import magic
from hoist.cell import Box, Cell


def small_cell():
    cell = Cell("probe")
    cell.add("viali", 0, 0, 170, 170)
    cell.add("metal1", -30, -60, 200, 230)
    cell.label("vss", "metal1", Box(-30, -60, 200, 230), port=1, use="ground")
    return cell


def test_units_are_five_nanometres():
    print("magic: 1000 nm is 200 internal units")
    assert magic.units(1000) == 200


def test_off_grid_value_fails():
    print("magic: a value off the Magic grid is refused")
    with pytest.raises(ValueError, match="off the 5 nm Magic grid"):
        magic.units(1002)


def test_contacts_are_painted_last():
    print("magic: plain layers are painted before contacts")
    lines = magic.cell_script(small_cell())
    paints = [line for line in lines if line.startswith("paint")]
    assert paints == ["paint metal1", "paint viali"]


def test_port_is_labelled_and_made():
    print("magic: a port label becomes a Magic port with its use")
    lines = magic.cell_script(small_cell())
    at = lines.index("label vss c metal1")
    assert lines[at + 1:at + 4] == ["port make 1", "port use ground", "port class inout"]


def test_script_saves_subcells_before_the_top():
    print("magic: subcells are saved before the cell that uses them")
    top = Cell("top")
    top.place(small_cell(), "x1", 1000, 0)
    text = magic.script(top)
    assert text.index("save probe") < text.index("save top")
    assert "getcell probe child 0 0 parent 200 0" in text
    assert "gds write ../gds/top.gds" in text


def test_missing_pdk_root_fails(monkeypatch):
    print("magic: no PDK_ROOT means no start-up file")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        magic.magicrc()


def test_wrong_pdk_root_fails(monkeypatch, tmp_path):
    print("magic: a PDK_ROOT without the kit's start-up file is refused")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no Magic start-up file"):
        magic.magicrc()


def test_magic_writes_gds(tmp_path):
    print("magic: a small cell is saved as .mag and GDS")
    gds = magic.write(small_cell(), tmp_path)
    assert gds.stat().st_size > 0
    assert (tmp_path / "mag" / "probe.mag").is_file()


def test_magic_places_a_subcell_where_asked(tmp_path):
    print("magic: a subcell lands at its offset in the GDS")
    top = Cell("holder")
    top.add("metal2", 0, 0, 500, 500)
    top.place(small_cell(), "x1", 1000, 2000)
    layout = kdb.Layout()
    layout.read(str(magic.write(top, tmp_path)))
    instances = list(layout.top_cell().each_inst())
    assert len(instances) == 1
    assert instances[0].cell.name == "probe"
    offset = instances[0].trans.disp
    assert (offset.x * layout.dbu, offset.y * layout.dbu) == pytest.approx((1.0, 2.0))


def test_magic_failure_is_reported(tmp_path):
    print("magic: an unknown layer stops the build")
    cell = Cell("broken")
    cell.add("nolayer", 0, 0, 100, 100)
    with pytest.raises(RuntimeError, match="broken"):
        magic.write(cell, tmp_path)


def test_flipped_use_is_placed_with_orientation_v():
    print("magic: a flipped use is placed with orientation v at its origin, a plain one with none")
    outer = Cell("outer")
    outer.place(small_cell(), "xplain", 1000, 0)
    outer.place(small_cell(), "xflipped", 0, 2000, flipped=True)
    lines = magic.cell_script(outer)
    assert "getcell probe child 0 0 parent 200 0" in lines
    assert "getcell probe v child 0 0 parent 0 400" in lines


def test_magic_mirrors_a_flipped_subcell_as_the_cell_model_does(tmp_path):
    print("magic: the GDS holds a flipped subcell's metal 1 where Use.place puts it")
    top = Cell("holder")
    top.add("metal2", 0, 0, 500, 500)
    use = top.place(small_cell(), "x1", 1000, 2000, flipped=True)
    layout = kdb.Layout()
    layout.read(str(magic.write(top, tmp_path)))
    index = layout.find_layer(kdb.LayerInfo(68, 20))
    drawn = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged().bbox()
    expected = use.place(Box(-30, -60, 200, 230))
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == (expected.x0, expected.y0, expected.x1, expected.y1)
