"""Channel router."""

import pytest

from hustle import router
from hustle.layout import Rect
from hustle.router import Channel, Column, Pin, RouteError

# Levels half a micron apart leave room for poly pads of two nets in one column.
LEVELS = [1.0, 1.5, 2.0, 2.5, 3.0]
BOTTOM = 0.4
TOP = 3.6


def gate(net, side):
    return Pin(net, "gate", BOTTOM if side == "bottom" else TOP)


def strap(net, side):
    return Pin(net, "sd", BOTTOM if side == "bottom" else TOP)


def level_of(routing, name):
    return next(item.level for item in routing.items if item.name == name)


def test_top_pin_lands_above_bottom_pin():
    print("routing two nets that share a column")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("b", "bottom"), gate("a", "top")),
        Column(1.44, gate("a", "bottom"), None),
        Column(2.40, None, gate("b", "top")),
    ])
    routing = router.route(channel)
    assert level_of(routing, "a") > level_of(routing, "b")


def test_order_of_nets_does_not_matter():
    print("routing the mirror image of the same channel")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), gate("b", "top")),
        Column(1.44, gate("b", "bottom"), None),
        Column(2.40, None, gate("a", "top")),
    ])
    routing = router.route(channel)
    assert level_of(routing, "b") > level_of(routing, "a")


def test_vertical_constraint_cycle_is_broken_by_a_dogleg():
    print("routing a cycle of two nets, one with a middle pin")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("b", "bottom"), gate("a", "top")),
        Column(1.44, gate("a", "bottom"), None),
        Column(2.40, gate("a", "bottom"), gate("b", "top")),
    ])
    routing = router.route(channel)
    names = sorted(item.name for item in routing.items)
    assert names == ["a.1", "a.2", "b"]
    assert level_of(routing, "a.1") > level_of(routing, "b") > level_of(routing, "a.2")


def test_three_net_cycle_needs_a_dogleg():
    print("routing a cycle through three nets")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("b", "bottom"), gate("a", "top")),
        Column(1.44, gate("a", "bottom"), None),
        Column(2.40, gate("c", "bottom"), gate("b", "top")),
        Column(3.36, gate("a", "bottom"), gate("c", "top")),
    ])
    routing = router.route(channel)
    order = [level_of(routing, name) for name in ("a.1", "b", "c", "a.2")]
    assert order == sorted(order, reverse=True)


def test_cycle_of_two_pin_nets_is_unroutable():
    print("routing a cycle that no dogleg can break")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("b", "bottom"), gate("a", "top")),
        Column(2.40, gate("a", "bottom"), gate("b", "top")),
    ])
    with pytest.raises(RouteError, match="a, b"):
        router.route(channel)


def test_too_few_levels_names_the_nets():
    print("routing three stacked nets over two levels")
    channel = Channel("test", [1.0, 2.0], [
        Column(0.48, gate("b", "bottom"), gate("a", "top")),
        Column(1.44, gate("c", "bottom"), gate("b", "top")),
        Column(2.40, gate("c", "bottom"), gate("a", "top")),
        Column(3.36, None, gate("c", "top")),
    ])
    with pytest.raises(RouteError, match="no level left for nets c"):
        router.route(channel)


def test_strap_keeps_crossing_nets_above_it():
    print("routing a net over another net's Metal1 strap")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), None),
        Column(1.44, strap("b", "bottom"), None),
        Column(2.40, gate("a", "bottom"), None),
        Column(3.36, None, gate("b", "top")),
    ])
    routing = router.route(channel)
    assert level_of(routing, "a") > level_of(routing, "b")


def test_straight_strap_cannot_be_crossed():
    print("routing a net across a straight Metal1 column")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), None),
        Column(1.44, strap("s", "bottom"), strap("s", "top")),
        Column(2.40, gate("a", "bottom"), None),
    ])
    with pytest.raises(RouteError, match="straight Metal1 of net s"):
        router.route(channel)


def test_straight_poly_column_needs_no_level():
    print("routing a gate straight through")
    channel = Channel("test", LEVELS, [Column(0.48, gate("g", "bottom"), gate("g", "top"))])
    routing = router.route(channel)
    assert routing.items == []
    assert [shape.layer for shape in routing.shapes] == ["GatPoly"]


def test_obstacle_pushes_trunk_to_a_free_level():
    print("routing around a Metal1 obstacle on the top level")
    blocker = Rect("Metal1", 0.0, 2.9, 3.0, 3.1, "other")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), None),
        Column(1.44, gate("a", "bottom"), None),
    ], [blocker])
    routing = router.route(channel)
    assert LEVELS[level_of(routing, "a")] <= 2.5


def test_no_free_level_fails_without_wiring():
    print("routing where every level is blocked")
    blocker = Rect("Metal1", 0.0, 0.8, 3.0, 3.2, "other")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), None),
        Column(1.44, gate("a", "bottom"), None),
    ], [blocker])
    with pytest.raises(RouteError, match="no level left for nets a"):
        router.route(channel)


def test_pads_too_close_in_x_fail():
    print("routing pads of two nets 0.3 um apart")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), None),
        Column(0.78, gate("b", "bottom"), None),
        Column(1.44, gate("a", "bottom"), None),
        Column(2.40, gate("b", "bottom"), None),
    ])
    with pytest.raises(RouteError):
        router.route(channel)


def test_unknown_pin_kind_fails():
    channel = Channel("test", LEVELS, [Column(0.48, Pin("a", "via", BOTTOM), None)])
    with pytest.raises(RouteError, match="unknown kind"):
        router.route(channel)


def test_columns_out_of_order_fail():
    channel = Channel("test", LEVELS, [
        Column(1.44, gate("a", "bottom"), None),
        Column(0.48, gate("a", "bottom"), None),
    ])
    with pytest.raises(RouteError, match="increasing"):
        router.route(channel)


# Via1 places for pins

def test_pin_below_its_level_gets_a_spur():
    print("routing a pin net under a net that holds the pin level at its left end")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), strap("b", "top")),
        Column(1.44, gate("b", "bottom"), None),
        Column(3.36, gate("a", "bottom"), None),
    ], access=[router.Access("a", 3.0, (0.48, 2.40, 3.36))])
    routing = router.route(channel)
    pad = routing.pads["a"]
    low = LEVELS[level_of(routing, "a")]
    print(f"a on {low}, pad {pad}")
    assert low < 3.0
    assert (pad.x0 + pad.x1) / 2 == pytest.approx(2.40)
    assert pad.y0 < low and pad.y1 == pytest.approx(3.0 + 0.105)
    assert pad.x1 - pad.x0 == pytest.approx(0.29)


def test_pin_on_its_level_is_widened_in_place():
    print("routing a lone pin net whose trunk lies on the pin level")
    channel = Channel("test", [2.0], [Column(0.48, gate("a", "bottom"), None), Column(2.40, gate("a", "bottom"), None)],
                      access=[router.Access("a", 2.0, (0.24, 1.20))])
    pad = router.route(channel).pads["a"]
    assert (pad.x0, pad.y0, pad.x1, pad.y1) == pytest.approx((1.055, 1.895, 1.345, 2.105))


def test_pin_with_no_clear_place_fails():
    print("routing a pin net whose only Via1 place lies on another net")
    channel = Channel("test", LEVELS, [
        Column(0.48, gate("a", "bottom"), strap("b", "top")),
        Column(1.44, gate("b", "bottom"), None),
        Column(3.36, gate("a", "bottom"), None),
    ], access=[router.Access("a", 3.0, (0.96,))])
    with pytest.raises(RouteError, match="no Via1 place for pin a at y = 3.0"):
        router.route(channel)


def test_place_on_the_trunk_sits_on_the_trunk_level():
    print("routing a net whose Via1 place is asked for on its own trunk")
    channel = Channel("test", [2.0], [Column(0.48, gate("a", "bottom"), None), Column(2.40, gate("a", "bottom"), None)],
                      access=[router.Access("a", None, (1.20,))])
    pad = router.route(channel).pads["a"]
    assert (pad.x0, pad.y0, pad.x1, pad.y1) == pytest.approx((1.055, 1.895, 1.345, 2.105))


def test_place_on_the_trunk_off_its_ends_fails():
    channel = Channel("test", [2.0], [Column(0.48, gate("a", "bottom"), None), Column(2.40, gate("a", "bottom"), None)],
                      access=[router.Access("a", None, (3.36,))])
    with pytest.raises(RouteError, match="no Via1 place for a on its trunk on any of x = 3.36"):
        router.route(channel)


def test_pin_of_a_net_without_a_trunk_fails():
    channel = Channel("test", LEVELS, [Column(0.48, strap("a", "bottom"), strap("a", "top"))],
                      access=[router.Access("a", 3.0, (0.48,))])
    with pytest.raises(RouteError, match="pin a has no trunk"):
        router.route(channel)


# levels of dogleg pieces

def test_pieces_of_one_net_share_a_level():
    print("assigning two pieces of one net and one other net to a single level")
    channel = Channel("test", [2.0], [Column(0.48, gate("a", "bottom"), None), Column(1.44, gate("a", "bottom"), None),
                                      Column(2.40, gate("a", "bottom"), None)])
    items = [router.Item("a", [0, 1], 1), router.Item("a", [1, 2], 2)]
    router._assign(channel, items, {}, [2.0], router.Geometry())
    assert [item.level for item in items] == [0, 0]


def test_two_nets_never_share_an_overlapping_level():
    channel = Channel("test", [2.0], [Column(0.48, gate("a", "bottom"), None), Column(1.44, gate("b", "bottom"), None),
                                      Column(2.40, gate("a", "bottom"), None)])
    items = [router.Item("a", [0, 2]), router.Item("b", [1, 1])]
    with pytest.raises(RouteError, match="no level left for nets b"):
        router._assign(channel, items, {}, [2.0], router.Geometry())
