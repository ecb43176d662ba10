import math

import pytest

from model import characterise
from model.characterise import CharacterisationError


def dac_log(skip_node=None, leak_scale=1.0, plate_pos=1.0e-12):
    lines = []
    for side in ("pos", "neg"):
        for k in characterise.NODES:
            if k != skip_node:
                lines.append(f"ladder_{side} {k} {k * 1.2 / 256:.6f}")
        for g, units in enumerate((4, 2, 1, 1)):
            lines.append(f"group_{side} {g} {units * 75e-15:g}")
        lines.append(f"plate_{side} 0 {plate_pos if side == 'pos' else 0.7e-12:g}")
    for d in characterise.LEAK_DIFFERENCES:
        lines.append(f"leak_current {d:g} {leak_scale * d * 1e-10:g} {-leak_scale * d * 1e-10:g}")
    for level, tau in zip(characterise.TRACKING_LEVELS, (30e-9, 31e-9, 33e-9)):
        lines.append(f"tracking_delay {level:g} {tau:g} {tau + 1e-9:g}")
    return "\n".join(lines) + "\n"


def test_dac_log_read():
    parameters = characterise.dac_parameters(dac_log())
    assert parameters[("group_neg", 0)] == pytest.approx(300e-15)
    # rest of the plate is the whole plate less the eight units
    assert parameters[("top_pos", 0)] == pytest.approx(1.0e-12 - 600e-15)
    assert parameters[("top_neg", 0)] == pytest.approx(0.7e-12 - 600e-15)
    assert parameters[("leak_pos", 8)] == pytest.approx(0.56e-10)
    assert parameters[("leak_neg", 8)] == pytest.approx(-0.56e-10)


def test_tracking_rows_of_negative_side_run_backwards():
    parameters = characterise.dac_parameters(dac_log())
    assert parameters[("tracking_tau_pos", 0)] == pytest.approx(30e-9)
    assert parameters[("tracking_tau_pos", 2)] == pytest.approx(33e-9)
    # the negative input is at 0.9 V when the positive one is at 0.3 V
    assert parameters[("tracking_tau_neg", 2)] == pytest.approx(31e-9)
    assert parameters[("tracking_tau_neg", 0)] == pytest.approx(34e-9)


def test_plate_below_its_groups_fails():
    with pytest.raises(CharacterisationError):
        characterise.dac_parameters(dac_log(plate_pos=0.5e-12))


def test_truncated_dac_log_fails():
    text = dac_log()
    with pytest.raises(CharacterisationError):
        characterise.dac_parameters(text[: text.index("leak_current")])


def trip_log(values, delays=(1.2e-9, 1.05e-9)):
    lines = []
    for name, value in values.items():
        low, high = {"mid": (-0.064, 0.064)}.get(name, (value - 0.001, value + 0.001))
        steps = characterise.TRIP_WINDOWS[name][2]
        lines.append(f"trip_point {name} {value:g} {low:g} {high:g} {(high - low) / 2**steps:g} {steps}")
    lines.append(f"decision_delay 1e-3 {delays[0]:g}")
    lines.append(f"decision_delay 10e-3 {delays[1]:g}")
    return "\n".join(lines) + "\n"


TRIPS = {"mid": 0.002, "mid_bit3": 0.008, "mid_bit2": 0.005, "mid_bit1": 0.0035, "mid_bit0": 0.00275,
         "mid_half": 0.0025, "below": 0.0008}


def test_trip_weights_about_the_mid_code():
    parameters = characterise.trip_parameters(trip_log(TRIPS))
    assert parameters[("trip_bit", 3)] == pytest.approx(0.006)
    assert parameters[("trip_bit", 0)] == pytest.approx(0.00075)
    assert parameters[("trip_half", 0)] == pytest.approx(0.0005)
    # code 15 at 0.8 mV holds bits 0 to 3 (11.25 mV) above the base
    assert parameters[("trip_base", 0)] == pytest.approx(-0.01045)
    assert parameters[("trip_bit", 4)] == pytest.approx(0.01245)
    assert parameters[("trip_cubic", 0)] == 0


def test_model_trip_meets_the_measured_codes():
    parameters = characterise.trip_parameters(trip_log(TRIPS))

    def trip(code, half=0):
        return (parameters[("trip_base", 0)] + half * parameters[("trip_half", 0)]
                + sum(parameters[("trip_bit", bit)] for bit in range(5) if code >> bit & 1))

    for name, (code, half) in characterise.TRIM_SETTINGS.items():
        assert trip(code, half) == pytest.approx(TRIPS[name]), name


def test_decision_time_and_regeneration():
    parameters = characterise.trip_parameters(trip_log(TRIPS))
    assert parameters[("decision_time", 0)] == pytest.approx(1.2e-9)
    assert parameters[("regeneration_tau", 0)] == pytest.approx(0.15e-9 / math.log(10))


def test_decision_times_swapped_fail():
    with pytest.raises(CharacterisationError):
        characterise.trip_parameters(trip_log(TRIPS, delays=(1.05e-9, 1.2e-9)))


def test_trip_on_window_edge_fails():
    text = trip_log(TRIPS).replace("trip_point mid 0.002 -0.064 0.064", "trip_point mid 0.064 -0.064 0.064")
    assert "mid 0.064" in text
    with pytest.raises(CharacterisationError):
        characterise.trip_parameters(text)


def test_missing_trip_fails():
    values = dict(TRIPS)
    del values["mid_bit2"]
    with pytest.raises(CharacterisationError):
        characterise.trip_parameters(trip_log(values))


def test_dac_noise_taken_back_to_the_plates():
    parameters = characterise.noise_parameters("input_uv = 80\n",
                                               "preamp gain 7.1, attenuation a 0.85\ninput_uv = 60\n")
    assert parameters[("noise_comparator", 0)] == pytest.approx(80e-6)
    assert parameters[("noise_dac", 0)] == pytest.approx(51e-6)


def test_garbled_noise_fails():
    with pytest.raises(CharacterisationError):
        characterise.noise_parameters("input_uv = nan\n", "attenuation a 0.85\ninput_uv = 60\n")
    with pytest.raises(CharacterisationError):
        characterise.noise_parameters("input_uv = 80\n", "input_uv = 60\n")




def test_trip_bracket_wider_than_the_resolution_fails():
    # bit 0's window of 2 mV here over 2 to the 7 steps gives 15.6 uV
    text = trip_log(TRIPS).replace("trip_point mid_bit0 0.00275 0.00175 0.00375 1.5625e-05 7",
                                   "trip_point mid_bit0 0.00275 0.00175 0.00375 4e-05 7")
    assert "4e-05" in text
    with pytest.raises(CharacterisationError, match="bracket"):
        characterise.trip_parameters(text)


# OPERATING POINT GUESS
def guess_log(skip=None):
    lines = ["xguess.x12.dt = 0.000000e+00"]
    for node in characterise.GUESSED_NODES:
        if node != skip:
            lines.append(f"xguess.{node} = {0.5 if node.startswith('pre') else 1.2:e}")
    return "\n".join(lines) + "\n"


def test_guess_takes_the_comparator_nets_only():
    guess = characterise.guess_levels(guess_log())
    assert list(guess) == list(characterise.GUESSED_NODES)
    assert guess["prep"] == pytest.approx(0.5)
    line = characterise.nodesets("xdut", guess)
    assert line.startswith(".nodeset v(xdut.hold)=1.2 ")
    assert line.count("v(xdut.") == len(characterise.GUESSED_NODES)


def test_guess_without_a_net_fails():
    with pytest.raises(CharacterisationError, match="prep"):
        characterise.guess_levels(guess_log(skip="prep"))


# DECKS
def test_leak_rows_ascend_from_two_sweeps():
    lines = characterise.leak_sweeps().splitlines()
    rows = [float(line.split()[2]) for line in lines if line.startswith('echo "leak_current')]
    assert rows == characterise.LEAK_DIFFERENCES
    assert [line for line in lines if line.startswith("dc ")] == ["dc vdifference 0 -0.56 -0.14",
                                                                  "dc vdifference 0 0.56 0.14"]


def test_bench_deck_leaves_a_section_out():
    guess = characterise.guess_levels(guess_log())
    deck = characterise.bench_deck("noise", "HEADER", "NETLIST", guess, ["xdut"],
                                   leave_out="PREAMP GAIN OVER THE TOP-PLATE COMMON MODE")
    assert "foreach level" not in deck
    assert 'echo "input_uv = $input_uv"' in deck
    assert ".nodeset v(xdut.hold)" in deck
    with pytest.raises(CharacterisationError, match="no section"):
        characterise.bench_deck("noise", "HEADER", "NETLIST", guess, ["xdut"], leave_out="NO SUCH SECTION")


# BUS LEVELS
def node_level(k):
    return k * 1.2 / 256


def lift(side, odd, index):
    """A lift falling from 0.4 mV at tap index 0 on the positive side, rising on the negative side,
    the odd buses 10 uV higher."""
    share = index / 128 if side == "pos" else 1 - index / 128
    return 0.4e-3 * (1 - share) + 0.05e-3 * share + 10e-6 * odd


def levels_log(indexes=characterise.BUS_INDEXES, skip_node=None):
    lines = [f"ladder_{side} {k} {node_level(k):.9f}" for side in ("pos", "neg") for k in characterise.NODES
             if k != skip_node]
    for index in indexes:
        levels = [node_level(64 + index + odd) + lift("pos", odd, index) for odd in (0, 1)]
        levels += [node_level(192 - index - odd) + lift("neg", odd, index) for odd in (0, 1)]
        lines.append(f"bus_level {index} " + " ".join(f"{level:.9f}" for level in levels))
    return "\n".join(lines) + "\n"


def test_bus_levels_are_nodes_with_the_interpolated_lift():
    parameters = characterise.dac_levels(levels_log())
    # node 76 is tap index 12 on the positive even bus, between indexes 0 and 16
    assert parameters[("ladder_pos", 76)] == pytest.approx(node_level(76) + lift("pos", 0, 12), abs=1e-9)
    # node 77 is reached by the odd bus from tap position 12
    assert parameters[("ladder_pos", 77)] == pytest.approx(node_level(77) + lift("pos", 1, 12), abs=1e-9)
    # node 180 on the negative side is tap index 12 as well
    assert parameters[("ladder_neg", 180)] == pytest.approx(node_level(180) + lift("neg", 0, 12), abs=1e-9)
    # the ends of the ladder take the lift of the last index
    assert parameters[("ladder_neg", 63)] == pytest.approx(node_level(63) + lift("neg", 1, 128), abs=1e-9)
    assert parameters[("ladder_pos", 193)] == pytest.approx(node_level(193) + lift("pos", 1, 128), abs=1e-9)


@pytest.mark.parametrize("indexes", [characterise.BUS_INDEXES[:-1], characterise.BUS_INDEXES + (64,),
                                     characterise.BUS_INDEXES[::-1][:-1]])
def test_bus_levels_missing_or_repeated_fail(indexes):
    with pytest.raises(CharacterisationError):
        characterise.dac_levels(levels_log(indexes=indexes))


def test_bus_levels_in_either_order():
    forward = characterise.dac_levels(levels_log())
    backward = characterise.dac_levels(levels_log(indexes=characterise.BUS_INDEXES[::-1]))
    assert forward == backward


def test_missing_ladder_node_fails():
    with pytest.raises(CharacterisationError):
        characterise.dac_levels(levels_log(skip_node=100))


def test_tap_index_selects_segment_and_position():
    lines = characterise.select(44).splitlines()
    # tap index 44 is tap position 6 of segment 2 on the even bus, the odd bus one tap above
    on = sorted(line.split()[1] for line in lines if line.endswith("$supply") and "b" not in line.split()[1][-2:])
    assert on == sorted(f"v{side}_{bus}{kind}" for side in ("pos", "neg") for bus in ("e", "o")
                        for kind in ("seg2", "tap6"))
    assert "alter vpos_etapb6 dc = 0" in lines
    assert "alter vpos_etapb5 dc = $supply" in lines
