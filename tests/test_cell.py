"""Cell model tests"""

import pytest

from hoist.cell import Box, Cell


def test_box_off_grid_fails():
    print("cell: a box 1 nm off the grid is refused")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Box(0, 0, 101, 100)


def test_empty_box_fails():
    print("cell: an empty box is refused")
    with pytest.raises(ValueError, match="empty box"):
        Box(0, 0, 0, 100)


def test_mirror_keeps_width():
    print("cell: a mirrored box keeps its size")
    box = Box(100, 0, 300, 50).moved(1000, 10, mirror=True)
    assert box == Box(700, 10, 900, 60)


def test_bbox_takes_the_extreme_of_each_side_in_both_orders():
    print("cell: the bounding box spans shapes given in either order")
    for order in ((Box(0, 0, 100, 100), Box(-50, 20, 10, 400)),
                  (Box(-50, 20, 10, 400), Box(0, 0, 100, 100))):
        cell = Cell("c")
        for box in order:
            cell.add("metal1", box.x0, box.y0, box.x1, box.y1)
        assert cell.bbox() == Box(-50, 0, 100, 400)


def test_bbox_of_missing_layer_fails():
    print("cell: a bounding box on an absent layer is refused")
    cell = Cell("c")
    cell.add("metal1", 0, 0, 100, 100)
    with pytest.raises(ValueError, match="no shapes"):
        cell.bbox({"metal2"})


def test_ports_follow_their_index_not_their_order():
    print("cell: ports come out in index order")
    cell = Cell("c")
    cell.label("b", "metal1", Box(0, 0, 10, 10), port=2)
    cell.label("note", "metal1", Box(0, 0, 10, 10))
    cell.label("a", "metal1", Box(0, 0, 10, 10), port=1)
    assert cell.ports() == ["a", "b"]


def test_subcells_deepest_first_and_once():
    print("cell: subcells are listed deepest first, each once")
    leaf, middle, top = Cell("leaf"), Cell("middle"), Cell("top")
    leaf.add("metal1", 0, 0, 100, 100)
    middle.place(leaf, "x1", 0, 0)
    top.place(middle, "x1", 0, 0)
    top.place(leaf, "x2", 500, 0)
    assert [c.name for c in top.subcells()] == ["leaf", "middle"]


def test_flipped_use_mirrors_top_to_bottom_about_its_origin():
    print("cell: a flipped use maps a subcell box (0, 10)-(20, 30) at (100, 50) to (100, 20)-(120, 40)")
    inner = Cell("inner")
    inner.add("metal1", 0, 10, 20, 30)
    outer = Cell("outer")
    use = outer.place(inner, "x1", 100, 50, flipped=True)
    assert use.place(Box(0, 10, 20, 30)) == Box(100, 20, 120, 40)
    assert outer.bbox() == Box(100, 20, 120, 40)
    assert outer.place(inner, "x2", 100, 50).place(Box(0, 10, 20, 30)) == Box(100, 60, 120, 80)
