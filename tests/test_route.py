"""Channel router of the bias cell"""

import klayout.db as db
import pytest

from itsal.layout import route
from itsal.layout.draw import Drawer, dbu


def cell_with_terminals():
    cell = Drawer("probe", 20)
    router = route.Router(cell)
    for x in (1.0, 6.0):
        cell.box("Metal1", x - 0.08, 0.5, x + 0.08, 1.0)
        router.own("A", "Metal1", x - 0.08, 0.5, x + 0.08, 1.0)
        router.terminal("A", x, 0.9)
    return cell, router


def shapes(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(cell.index[layer])).merged()


def test_first_free_track():
    cell, router = cell_with_terminals()
    cell.box("Metal2", 0.0, 1.9, 9.6, 2.1)
    found = router.route("A", [("Metal2", 2.0), ("Metal2", 2.6)])
    print(f"routed on {found}")
    assert found == ("Metal2", 2.6)
    assert shapes(cell, "Via1").count() == 2


def test_metal3_track_stacks_two_vias():
    cell, router = cell_with_terminals()
    found = router.route("A", [("Metal3", 2.0)])
    print(f"routed on {found}")
    assert found == ("Metal3", 2.0)
    assert shapes(cell, "Via2").count() == 2
    assert shapes(cell, "Metal3").count() == 1


def test_other_net_metal1_blocks_a_climb():
    cell, router = cell_with_terminals()
    # Another net's Metal1 0.17 from the climb at x = 6.0, just inside M1.b
    cell.box("Metal1", 6.105 + 0.17, 1.0, 6.6, 3.0)
    with pytest.raises(route.RouteError, match="no free track"):
        router.route("A", [("Metal2", 2.0)])


def test_other_net_metal1_just_clear():
    cell, router = cell_with_terminals()
    cell.box("Metal1", 6.105 + 0.18, 1.0, 6.6, 3.0)
    assert router.route("A", [("Metal2", 2.0)]) == ("Metal2", 2.0)


def test_one_terminal_refused():
    cell, router = cell_with_terminals()
    router.terminals["A"] = router.terminals["A"][:1]
    with pytest.raises(route.RouteError, match="1 terminals"):
        router.route("A", [("Metal2", 2.0)])


def test_close_notches_fills_a_gap_of_one_net():
    cell, router = cell_with_terminals()
    cell.box("Metal1", 1.18, 0.5, 1.5, 1.0)
    router.own("A", "Metal1", 1.18, 0.5, 1.5, 1.0)
    route.close_notches(router)
    merged = shapes(cell, "Metal1")
    print([str(polygon.bbox()) for polygon in merged.each()])
    assert merged.interacting(db.Region(db.Box(dbu(0.95), dbu(0.6), dbu(1.05), dbu(0.7)))).count() == 1
    assert not merged.inside(db.Region(db.Box(dbu(0.92), dbu(0.5), dbu(1.5), dbu(1.0)))).is_empty()


def test_close_notches_refuses_beside_another_net():
    cell, router = cell_with_terminals()
    cell.box("Metal1", 1.18, 0.5, 1.5, 1.0)
    router.own("A", "Metal1", 1.18, 0.5, 1.5, 1.0)
    cell.box("Metal1", 1.0, 1.1, 1.3, 1.5)
    with pytest.raises(route.RouteError, match="notch"):
        route.close_notches(router)
