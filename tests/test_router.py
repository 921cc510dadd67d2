import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank.cells.router import SPACING, Access, Net, Router, RoutingError, Terminal

XS = [0.3 + 0.24 * step for step in range(12)]
TRACKS = (0.51, 0.90, 1.36, 1.82, 2.21)
MET2 = (0.17, 0.51, 0.85, 1.36, 1.87, 2.21, 2.55)
VIAS = {0: 1, 1: 2, 2: 3, 3: 4, 4: 5}


def router():
    return Router(XS, TRACKS, MET2, VIAS)


def net(name, *points):
    return Net(name, [Terminal(f"t{index}", [Access(step, track)]) for index, (step, track) in enumerate(points)])


def drawn(router_):
    """Merged metal of each net, by layer."""
    regions = {}
    for item in router_.nets:
        for move in item.moves:
            for layer, rect in router_.move_shapes(move):
                if layer in ("met1", "met2"):
                    regions.setdefault((layer, item.name), db.Region()).insert(
                        db.DBox(*rect).to_itype(r.DBU))
    return {key: value.merged() for key, value in regions.items()}


def assert_apart(router_):
    regions = drawn(router_)
    for (layer, name), shapes in regions.items():
        for (other_layer, other), other_shapes in regions.items():
            if other_layer == layer and other != name:
                space = round(SPACING[layer] / r.DBU)
                assert shapes.separation_check(other_shapes, space).is_empty(), (layer, name, other)


def test_two_crossing_nets_keep_their_spacing():
    grid = router()
    grid.add(net("a", (1, 0), (9, 4)))
    grid.add(net("b", (1, 4), (9, 0)))
    grid.route_all(rounds=20)
    assert_apart(grid)
    for item in grid.nets:
        assert set(item.chosen) == {"t0", "t1"}


def test_a_trunk_is_part_of_the_net():
    grid = router()
    trunked = net("clock", (2, 1), (8, 3))
    trunked.trunks = [[("met2", step, 4) for step in range(2, 9)]]
    grid.add(trunked)
    grid.route_all(rounds=5)
    layers = {move[1] for move in trunked.moves if move[0] == "wire"}
    assert "met2" in layers
    assert set(trunked.chosen) == {"t0", "t1"}


def test_colliding_fixed_accesses_fail():
    grid = router()
    grid.add(net("a", (4, 1), (8, 1)))
    grid.add(net("b", (5, 1), (10, 1)))
    with pytest.raises(RoutingError, match="collides"):
        grid.route_all(rounds=5)


def test_a_walled_in_terminal_fails_after_its_rounds():
    grid = router()
    grid.block("met1", (0.0, 0.0, 1.2, 3.0), "wall")
    grid.block("met2", (0.0, 0.0, 1.2, 3.0), "wall")
    grid.add(net("a", (6, 2), (10, 2)))
    grid.add(Net("b", [Terminal("inside", [Access(2, 2)]), Terminal("outside", [Access(10, 4)])]))
    with pytest.raises(RoutingError):
        grid.route_all(rounds=3)


def test_an_unknown_pad_kind_fails():
    with pytest.raises(RoutingError, match="pad kind"):
        router().pad_shapes("bump", 1, 1)
