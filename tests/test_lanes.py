import pytest

from slicetile.cell import Cell
from slicetile.kit import RuleError
from slicetile.lanes import Lanes


def lanes(**options):
    return Lanes(Cell("wires", "sky130"), 10.0, **options)


def test_nets_apart_along_x_share_the_lowest_track():
    wires = lanes()
    wires.stub("a", 1.0, 5.0)
    wires.stub("b", 3.0, 5.0)
    wires.stub("c", 2.0, 5.0)
    wires.extend("c", 2.0, 4.0)
    assert wires.assign() == {"a": 0, "c": 0, "b": 1}
    assert wires.track_y("a") == 10.14
    assert wires.track_y("b") == 10.56
    assert wires.top() == 10.7


def test_nets_kept_apart_leave_tracks_between_them():
    wires = lanes()
    wires.keep_apart(["g"], ["s"], 2.5)
    wires.stub("g", 1.0, 5.0)
    wires.extend("g", 1.0, 4.0)
    wires.stub("s", 5.0, 5.0)
    wires.stub("q", 7.0, 5.0)
    wires.assign(first=["g"])
    assert wires.tracks["g"] == 0 and wires.tracks["q"] == 0
    assert wires.track_y("s") - wires.track_y("g") - wires.width >= 2.5


def test_nets_kept_apart_but_far_along_x_share_a_track():
    wires = lanes()
    wires.keep_apart(["g"], ["s"], 2.5)
    wires.stub("g", 1.0, 5.0)
    wires.stub("s", 10.0, 5.0)
    assert wires.assign() == {"g": 0, "s": 0}


@pytest.mark.parametrize("x, space", [(1.3, 0.0), (3.0, 2.5)])
def test_stubs_too_close_fail(x, space):
    wires = lanes()
    wires.keep_apart(["g"], ["s"], space)
    wires.stub("g", 1.0, 5.0)
    wires.stub("s", x, 5.0)
    with pytest.raises(RuleError, match="stubs of g and s"):
        wires.draw()


def test_stubs_of_one_net_may_coincide():
    wires = lanes()
    wires.stub("a", 1.0, 5.0)
    wires.stub("a", 1.0, 6.0, via=True)
    wires.check()


def test_draw_makes_stubs_cuts_and_tracks():
    wires = lanes()
    wires.stub("a", 1.0, 5.0, via=True)
    wires.stub("b", 3.0, 5.0)
    boxes = wires.draw()
    cell = wires.cell
    assert set(boxes) == {"a", "b"}
    assert boxes["a"].width() * cell.kit.dbu == pytest.approx(0.4)
    cuts = list(cell.cell.shapes(cell.layer_index("via")).each())
    assert len(cuts) == 3
    stubs = list(cell.cell.shapes(cell.layer_index("met1")).each())
    assert len(stubs) == 2


def test_unknown_net_has_no_track():
    with pytest.raises(RuleError, match="net z has no track"):
        lanes().track_y("z")


# track pitch from the kit

def test_the_pitch_is_the_track_width_and_the_metal_space():
    assert lanes().pitch == pytest.approx(0.42)
    assert Lanes(Cell("wires", "ihp-sg13g2"), 0.0).pitch == pytest.approx(0.49)


def test_a_pitch_just_under_the_metal_space_fails():
    with pytest.raises(RuleError, match="met2 space of 0.21"):
        Lanes(Cell("wires", "ihp-sg13g2"), 0.0, pitch=0.485)
    assert Lanes(Cell("wires", "ihp-sg13g2"), 0.0, pitch=0.49).pitch == 0.49


# stubs below and above their track

@pytest.mark.parametrize("foot", [5.0, 15.0])
@pytest.mark.parametrize("via", [False, True])
def test_each_cut_lies_in_its_stub_with_the_end_enclosure(foot, via):
    wires = lanes()
    wires.stub("a", 1.0, foot, via=via)
    wires.draw()
    cell, kit = wires.cell, wires.cell.kit
    end = round(kit.rule("met1_enc_via_end") / kit.dbu)
    cuts = [shape.bbox() for shape in cell.cell.shapes(cell.layer_index("via")).each()]
    (stub,) = [shape.bbox() for shape in cell.cell.shapes(cell.layer_index("met1")).each()]
    assert len(cuts) == (2 if via else 1)
    for cut in cuts:
        assert cut.enlarged(0, end).inside(stub), (cut, stub)
    assert stub.bottom <= round(foot / kit.dbu) <= stub.top
    assert stub.bottom <= round(wires.track_y("a") / kit.dbu) <= stub.top
