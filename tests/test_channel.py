# ============================================================================
# test_channel.py    stub placement onto net tracks
# ============================================================================
import pytest

from rudrect.blocks import channel
from rudrect.layout.common import new_layout


def tracks():
    return channel.tracks_of(["VDD", "a", "b", "GND"], 0.0)[0]


def pin(name, net, x, y=5.0, width=0.0):
    return channel.Pin(name, net, "Metal2", y, x, (x, x + width))


def test_tracks_run_down_at_pitch_with_wide_power():
    found, bottom = channel.tracks_of(["VDD", "a", "b", "GND"], 0.0)
    ys = [found[net].y for net in ("VDD", "a", "b", "GND")]
    assert ys == sorted(ys, reverse=True)
    assert found["VDD"].width == channel.POWER_W and found["a"].width == channel.TRACK_W
    # VDD 0.6 + a 0.3 + b 0.3 + GND 0.6 wide, three spaces of 0.3
    assert bottom == pytest.approx(-2.7)
    assert found["a"].y - found["b"].y == pytest.approx(channel.TRACK_W + channel.SPACE)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stubs_of_two_nets_just_apart_pass_and_just_closer_clash(order):
    pitch = channel.STUB_W + channel.SPACE
    for gap, clashes in ((pitch, False), (pitch - 0.005, True)):
        stubs = [(0.0, 0.0, 5.0, "a"), (gap, 0.0, 5.0, "b")]
        first, second = (stubs[index] for index in order)
        assert channel.clash(first, second) is clashes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stubs_one_above_the_other_clash_only_within_the_space(order):
    space = channel.SPACE
    for gap, clashes in ((space, False), (space - 0.005, True)):
        stubs = [(0.0, 0.0, 2.0, "a"), (0.0, 2.0 + gap, 4.0, "b")]
        first, second = (stubs[index] for index in order)
        assert channel.clash(first, second) is clashes


def test_stubs_of_one_net_may_share_a_position_but_not_come_close():
    assert not channel.clash((1.0, 0.0, 5.0, "a"), (1.0, 0.0, 5.0, "a"))
    assert channel.clash((1.0, 0.0, 5.0, "a"), (1.2, 0.0, 5.0, "a"))


def test_fixed_pins_are_placed_first_and_free_ones_move_aside():
    fixed = pin("fixed", "a", 1.0)
    free = pin("free", "b", 1.0, width=2.0)
    chosen = channel.place([free, fixed], tracks())
    assert chosen["fixed"] == 1.0
    assert chosen["free"] >= 1.0 + channel.STUB_W + channel.SPACE - 1e-9


def test_two_fixed_pins_of_two_nets_at_one_position_fail():
    with pytest.raises(channel.RouteError, match="no free stub position"):
        channel.place([pin("one", "a", 1.0), pin("two", "b", 1.2)], tracks())


def test_a_pin_without_a_track_fails():
    with pytest.raises(channel.RouteError, match="no track for net c"):
        channel.place([pin("one", "c", 1.0)], tracks())


def test_a_track_that_no_pin_reaches_fails():
    layout = new_layout()
    cell = layout.create_cell("channel")
    pins = [pin("one", "a", 1.0)]
    with pytest.raises(channel.RouteError, match="holds no pin"):
        channel.draw(cell, pins, tracks(), channel.place(pins, tracks()))
