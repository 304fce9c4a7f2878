import pytest

from slicetile.cell import Cell
from slicetile.channel import Channel
from slicetile.kit import RuleError


def channel(nets=("a", "b"), **options):
    return Channel(Cell("wires", "sky130"), 10.0, list(nets), **options)


def test_tracks_stack_upwards_at_the_pitch():
    wires = channel(("a", "b", "c"))
    assert [wires.track_y(net) for net in "abc"] == [10.2, 10.9, 11.6]
    assert wires.top() == 12.1


def test_extra_spacing_moves_the_track_and_those_above():
    wires = channel(("a", "b", "c"), spacing={"b": 0.1})
    assert [wires.track_y(net) for net in "abc"] == [10.2, 11.0, 11.7]


def test_unknown_net_fails():
    with pytest.raises(RuleError, match="net z has no track"):
        channel().stub("z", 1.0, 0.0)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_stubs_of_two_nets_too_close_fail_in_either_order(first, second):
    wires = channel()
    wires.stub(first, 1.0, 0.0)
    wires.stub(second, 1.895, 0.0)
    with pytest.raises(RuleError, match="apart"):
        wires.check()


def test_stubs_just_far_enough_apart_pass():
    wires = channel()
    wires.stub("a", 1.0, 0.0)
    wires.stub("b", 1.9, 0.0)
    wires.check()


def test_stubs_of_one_net_may_coincide():
    wires = channel(("a",))
    wires.stub("a", 1.0, 0.0)
    wires.stub("a", 1.0, 2.0)
    wires.check()


# Closer stubs of one net merge their crossings' via3 cuts (via3.1_b at 0.2 um) or leave a met3 notch
# (m3.2 at 0.5 um); 0.9 um is the pitch of two nets.
@pytest.mark.parametrize("gap", [0.2, 0.5, 0.895])
def test_stubs_of_one_net_too_close_fail(gap):
    wires = channel(("a",))
    wires.stub("a", 1.0, 0.0)
    wires.stub("a", 1.0 + gap, 0.0)
    with pytest.raises(RuleError, match="stubs of a and a"):
        wires.check()


def test_stubs_of_one_net_at_the_pitch_pass():
    wires = channel(("a",))
    wires.stub("a", 1.0, 0.0)
    wires.stub("a", 1.9, 0.0)
    wires.check()


def test_a_track_with_nothing_on_it_fails():
    wires = channel()
    wires.stub("a", 1.0, 0.0)
    with pytest.raises(RuleError, match="net b has a track but nothing on it"):
        wires.draw()


def test_draw_spans_each_track_over_its_stubs():
    wires = channel()
    wires.stub("a", 1.0, 0.0)
    wires.stub("b", 3.0, 0.0)
    wires.extend("b", 0.0, 1.0)
    tracks = wires.draw()
    assert (tracks["a"].left, tracks["a"].right) == (700, 1300)
    assert (tracks["b"].left, tracks["b"].right) == (0, 3300)
