"""Tests of the trim procedure against a behavioural converter."""

import math

import numpy as np
import pytest

from dansar.trim import (BITS, CAL_COUNT_MAX, CAL_COUNT_MIN, COUNT_MAX, COUNT_MIN, TrimError, _search,
                         pin_word, trim)

PACKET_TT = 0.45
PACKET_SS_COLD = 0.37


class ModelConverter:
    """CDAC, ci banks and comparator behind the sequencer's trim frame, in LSB.

    errors[bit] is the deviation of a bit's weight from its binary value. The
    sequencer rule is applied as written: the array goes from S0 to S1, and
    2 (total(S1) - total(S0)) plus or minus cal_count half counts are fired.
    The decision is 1 when the plates end below the comparator's trip point.
    """

    def __init__(self, errors=None, packet=PACKET_TT, offset=0.0, noise=0.0, seed=1, lsb_half=0.0):
        self.errors = {bit: 0.0 for bit in BITS} | dict(errors or {})
        self.lsb_half = lsb_half
        self.packet = packet
        self.offset = offset
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.pins = None
        self.log = []

    def weight(self, index):
        # the LSB half (redundant unit and bits 0 to 4) carries lsb_half LSB in proportion
        if index <= 5:
            return (1.0 if index == 0 else 2.0 ** (index - 1)) * (1 + self.lsb_half / 32)
        bit = index - 1
        return 2.0 ** bit + self.errors.get(bit, 0.0)

    def value(self, state):
        return sum(self.weight(index) for index in range(11) if state >> index & 1)

    def total(self, state):
        return sum(self.pins[bit - 5] for bit in BITS if state >> (bit + 1) & 1)

    @staticmethod
    def states(bit, direction):
        if bit is None:
            return 0, 0
        lower, upper = (1 << (bit + 1)) - 1, 1 << (bit + 1)
        return (upper, lower) if direction else (lower, upper)

    def write(self, counts):
        assert len(counts) == 5 and all(COUNT_MIN <= count <= COUNT_MAX for count in counts)
        self.pins = list(counts)

    def measure(self, bit, direction, half_counts):
        assert self.pins is not None, "pins measured before they were written"
        assert CAL_COUNT_MIN <= half_counts <= CAL_COUNT_MAX
        self.log.append((bit, direction, half_counts, tuple(self.pins)))
        first, second = self.states(bit, direction)
        fired = 2 * (self.total(second) - self.total(first)) + (-half_counts if direction else half_counts)
        swing = self.value(second) - self.value(first) - self.packet * fired / 2
        noise = self.random.normal(0.0, self.noise) if self.noise else 0.0
        return int(swing + self.offset + noise < 0)

    def run(self, **options):
        return trim(self.measure, self.write, **options)

    def residuals(self, counts):
        """Each bit's weight error in conversion with these counts, in counts."""
        found = {}
        for bit in BITS:
            smaller = sum(self.weight(index) for index in range(bit + 1))
            fired = sum(counts[lower] for lower in BITS if lower < bit)
            error = self.weight(bit + 1) - self.packet * counts[bit] - (smaller - self.packet * fired)
            found[bit] = error / self.packet
        return found


def one_hot(bit, value):
    return {other: value if other == bit else 0 for other in BITS}


# Known answers

@pytest.mark.parametrize("bit", BITS)
@pytest.mark.parametrize("offset", [0.0, 2.0, -2.0])
def test_heavy_bit_gets_plus_one(bit, offset):
    model = ModelConverter({bit: 0.3}, offset=offset)
    result = model.run()
    assert result.counts == one_hot(bit, 1)
    assert model.pins == result.pins


@pytest.mark.parametrize("bit", BITS)
@pytest.mark.parametrize("offset", [0.0, 2.0, -2.0])
def test_light_bit_gets_minus_one(bit, offset):
    result = ModelConverter({bit: -0.3}, offset=offset).run()
    assert result.counts == one_hot(bit, -1)


def test_larger_error_scales_with_packet():
    # 1.2 LSB is 2.67 counts at 0.45 LSB a count, so 3; a factor of 2 would give 1 or 5
    assert ModelConverter({7: 1.2}).run().counts[7] == 3
    assert ModelConverter({7: -1.2}).run().counts[7] == -3
    assert ModelConverter({7: 1.2}, packet=PACKET_SS_COLD).run().counts[7] == 3
    assert ModelConverter({7: 1.2}, packet=0.6).run().counts[7] == 2


def test_flip_points_and_offset_in_half_counts():
    # Bit 5 at 0.3 LSB and an offset of 2 LSB move the two flips to 2 (0.3 +- 2) / 0.45
    result = ModelConverter({5: 0.3}, offset=2.0).run()
    assert result.flips[5] == (10.5, -7.5)
    assert result.offset_half_counts == pytest.approx(2 * 2.0 / PACKET_TT, abs=0.5)
    assert result.counts[5] == 1


def test_offset_sign():
    assert ModelConverter(offset=1.0).run().offset_half_counts > 3.5
    assert ModelConverter(offset=-1.0).run().offset_half_counts < -3.5


# DR-3: residual under 0.75 count across a whole count

JOINT_MISS = pytest.mark.xfail(
    reason="listed miss: the joint choice accepts 0.75 count of estimated relative residual, which "
           "a quarter count of search quantization takes to 1.0 count, 0.55 LSB at a 0.55 LSB packet",
    strict=False)


@pytest.mark.parametrize("bit", [5, 7, 9])
@pytest.mark.parametrize("directions", [(0, 1), (1, 0)])
@pytest.mark.parametrize("packet", [PACKET_SS_COLD, PACKET_TT, pytest.param(0.55, marks=JOINT_MISS)])
def test_residual_across_a_count(bit, directions, packet):
    worst = 0.0
    for offset in (0.0, 1.3, -2.7):
        for error in np.linspace(-packet, packet, 41) + 1.1 * packet:
            model = ModelConverter({bit: error}, packet=packet, offset=offset)
            result = model.run(directions=directions)
            worst = max(worst, max(abs(residual) for residual in model.residuals(result.chained).values()))
            chosen = max(abs(residual) for residual in model.residuals(result.counts).values())
            assert chosen * packet <= 0.5
    assert worst < 0.75
    assert worst > 0.25


@pytest.mark.parametrize("seed", range(6))
def test_residual_with_every_bit_wrong(seed):
    generator = np.random.default_rng(seed)
    errors = dict(zip(BITS, generator.uniform(-2.5, 2.5, 5)))
    for directions in ((0, 1), (1, 0)):
        model = ModelConverter(errors, offset=generator.uniform(-3, 3))
        result = model.run(directions=directions)
        assert all(abs(residual) < 0.75 for residual in model.residuals(result.chained).values())
        assert all(abs(residual) * PACKET_TT <= 0.5 for residual in model.residuals(result.counts).values())


def convert(model, counts, level):
    """SAR conversion of `level` (in LSB) with the model's trimmed weights.

    The input is sampled on the whole array, so its charge follows the sum of the raw
    weights, the redundant unit's too.
    """
    weight = {bit: model.weight(bit + 1) - (model.packet * counts[bit] if bit in counts else 0.0)
              for bit in range(10)}
    level *= sum(model.weight(index) for index in range(11)) / 1024
    code = 0
    for bit in range(9, -1, -1):
        trial = code | 1 << bit
        if level >= sum(weight[lower] for lower in range(10) if trial >> lower & 1):
            code = trial
    return code


def test_joint_counts_keep_the_top_codes():
    # R2-1: a residual left at a small bit is copied into every larger one, and code 960
    # moves by several LSB while every residual passes
    generator = np.random.default_rng(3)
    ideal = [64 + 128 * k for k in range(8)]
    misses = {"chained": 0, "counts": 0}
    for _ in range(60):
        errors = dict(zip(BITS, generator.normal(0.0, [0.2, 0.3, 0.4, 0.6, 0.8])))
        model = ModelConverter(errors, offset=generator.normal(0.0, 1.0))
        result = model.run()
        for name in misses:
            counts = getattr(result, name)
            codes = [convert(model, counts, code + 0.5) for code in ideal]
            misses[name] += max(abs(c - i) for c, i in zip(codes, ideal)) > 2
            if name == "counts":
                assert all(abs(r) * PACKET_TT <= 0.5 for r in model.residuals(counts).values())
    assert misses["chained"] >= 3 * max(misses["counts"], 4)


@pytest.mark.parametrize("lsb_half, chained_codes", [(-0.2, 5), (0.3, 13)])
def test_light_or_heavy_lsb_half_is_not_copied_up_the_chain(lsb_half, chained_codes):
    # The chained counts double up the chain, and matching the MSB bits to them puts
    # about 30 times the LSB half's error on code 960
    ideal = [64 + 128 * k for k in range(8)]
    model = ModelConverter(lsb_half=lsb_half, offset=0.7)
    result = model.run()
    assert abs(result.chained[9]) >= 6
    codes = [convert(model, result.chained, code + 0.5) for code in ideal]
    assert max(abs(c - i) for c, i in zip(codes, ideal)) == chained_codes
    assert max(abs(count) for count in result.counts.values()) <= 2
    codes = [convert(model, result.counts, code + 0.5) for code in ideal]
    assert max(abs(c - i) for c, i in zip(codes, ideal)) <= 1
    assert all(abs(residual) * PACKET_TT <= 0.5 for residual in model.residuals(result.counts).values())


PACKET_SMALL = 0.36


@pytest.mark.parametrize("lsb_half", [-0.2, -0.3, 0.2])
@pytest.mark.parametrize("offset", [0.7, -1.9])
def test_lsb_half_past_half_a_packet_trims(lsb_half, offset):
    # An LSB half light by more than half a packet makes every bit read about that much
    # heavy against the bits below it, so counts matched one bit at a time double up the
    # chain past the pins. The trim must still choose five counts, each within 0.5 LSB
    ideal = [64 + 128 * k for k in range(8)]
    model = ModelConverter(lsb_half=lsb_half, packet=PACKET_SMALL, offset=offset)
    result = model.run()
    assert all(abs(residual) * PACKET_SMALL <= 0.5 for residual in model.residuals(result.counts).values())
    codes = [convert(model, result.counts, code + 0.5) for code in ideal]
    assert max(abs(c - i) for c, i in zip(codes, ideal)) <= 2
    assert model.pins == result.pins


def test_search_order_does_not_change_the_result():
    errors = {5: 0.41, 6: -0.77, 7: 1.9, 8: -2.2, 9: 0.05}
    forward = ModelConverter(errors, offset=1.7).run(directions=(0, 1))
    backward = ModelConverter(errors, offset=1.7).run(directions=(1, 0))
    assert forward.counts == backward.counts
    assert forward.flips == backward.flips


# DR-4: a 4 LSB offset at the ss_cold step

@pytest.mark.parametrize("offset", [4.0, -4.0])
def test_large_offset_at_small_step(offset):
    errors = {5: 0.2, 6: -0.5, 7: 0.9, 8: -1.4, 9: 1.8}
    model = ModelConverter(errors, packet=PACKET_SS_COLD, offset=offset)
    result = model.run()
    assert result.offset_half_counts == pytest.approx(2 * offset / PACKET_SS_COLD, abs=0.5)
    assert result.offset_half_counts * PACKET_SS_COLD / 2 == pytest.approx(offset, abs=0.1)
    assert all(abs(residual) < 0.75 for residual in model.residuals(result.chained).values())


# DR-1: each bit is trimmed against the smaller bits as trimmed. The searches run with
# zero counts, and the fired difference of the accumulation rule lets the choice add the
# counts afterwards

def test_bit_6_against_trimmed_bit_5():
    # Bit 5 is 3 counts heavy and bit 6 exact, so bit 6 reads 3 counts light against the raw bit 5
    model = ModelConverter({5: 3 * PACKET_TT + 0.01, 6: 0.02})
    result = model.run()
    assert sum(result.flips[6]) / 4 == pytest.approx(-3, abs=0.25)
    assert result.chained[5] == 3
    assert result.chained[6] == 0
    assert result.counts == one_hot(5, 3)


def test_searches_run_with_zero_counts():
    model = ModelConverter({5: 1.0, 6: 2.5, 7: -1.7, 8: 0.6, 9: -3.1})
    result = model.run()
    assert {pins for _, _, _, pins in model.log} == {(0, 0, 0, 0, 0)}
    assert model.pins == result.pins
    assert any(result.pins)
    assert all(abs(residual) < 0.75 for residual in model.residuals(result.chained).values())
    assert all(abs(residual) * PACKET_TT <= 0.5 for residual in model.residuals(result.counts).values())


# Errors

@pytest.mark.parametrize("error, end", [(20.0, CAL_COUNT_MAX), (-20.0, CAL_COUNT_MIN)])
def test_saturating_search_names_the_bit(error, end):
    with pytest.raises(TrimError, match="bit 7") as raised:
        ModelConverter({7: error}).run()
    assert raised.value.bit == 7
    assert f"end of cal_count at {end}" in str(raised.value)


@pytest.mark.parametrize("threshold", [CAL_COUNT_MIN, CAL_COUNT_MIN + 1, 0, CAL_COUNT_MAX - 2, CAL_COUNT_MAX - 1])
def test_flip_next_to_the_ends(threshold):
    # The offset decision flips between threshold and threshold + 1. A flip in the
    # outer step at either end looks the same as one beyond that end
    model = ModelConverter()

    def measure(bit, direction, half_counts):
        if bit is None:
            return int(half_counts > threshold)
        return model.measure(bit, direction, half_counts)

    if threshold in (CAL_COUNT_MIN, CAL_COUNT_MAX - 1):
        with pytest.raises(TrimError, match="offset: direction 0 search reached the end of cal_count"):
            trim(measure, model.write)
    else:
        assert trim(measure, model.write).offset_half_counts == threshold + 0.5


def test_ends_of_cal_count_are_never_measured():
    model = ModelConverter({5: 1.3, 6: -2.1, 7: 0.4, 8: 3.3, 9: -1.7}, offset=2.5)
    model.run()
    measured = {half_counts for _, _, half_counts, _ in model.log}
    assert CAL_COUNT_MIN not in measured
    assert CAL_COUNT_MAX not in measured


def test_saturating_offset():
    with pytest.raises(TrimError, match="offset") as raised:
        ModelConverter(offset=20.0).run()
    assert raised.value.bit is None


@pytest.mark.parametrize("error, count", [(11.0, 24), (-11.0, -24)])
def test_count_outside_the_pins_names_the_bit(error, count):
    with pytest.raises(TrimError, match=f"bit 8: count {count} ") as raised:
        ModelConverter({8: error}).run()
    assert raised.value.bit == 8


@pytest.mark.parametrize("error, count", [(8.0, 18), (-7.6, -17)])
def test_count_just_outside_the_pins_is_shared(error, count):
    # Bit 8 needs a count outside the pins, and the joint choice moves the rest to the
    # bits around it
    ideal = [64 + 128 * k for k in range(8)]
    model = ModelConverter({8: error})
    result = model.run()
    assert result.chained[8] == count
    assert COUNT_MIN <= result.counts[8] <= COUNT_MAX
    assert all(abs(residual) * PACKET_TT <= 0.5 for residual in model.residuals(result.counts).values())
    codes = [convert(model, result.counts, code + 0.5) for code in ideal]
    assert max(abs(c - i) for c, i in zip(codes, ideal)) <= 2


@pytest.mark.parametrize("count", [COUNT_MIN, COUNT_MAX])
def test_counts_at_the_ends_of_the_pins(count):
    assert ModelConverter({9: count * PACKET_TT + 0.02}).run().chained[9] == count


@pytest.mark.parametrize("garbled", [2, -1, None, 0.5, 1.0, "1", 1.8])
def test_garbled_decision_raises(garbled):
    model = ModelConverter({6: 0.4})

    def measure(bit, direction, half_counts):
        decision = model.measure(bit, direction, half_counts)
        return garbled if bit == 6 else decision

    with pytest.raises(TrimError, match="bit 6: measure"):
        trim(measure, model.write)


@pytest.mark.parametrize("kind", [bool, np.int64, np.bool_])
def test_integer_types_are_accepted(kind):
    model = ModelConverter({6: 0.4})
    result = trim(lambda *point: kind(model.measure(*point)), model.write)
    assert result.counts == one_hot(6, 1)


# Repeated decisions

def test_repeats_take_the_majority():
    errors = {5: 0.5, 6: -1.2, 7: 2.1, 8: -0.9, 9: 1.6}
    quiet = ModelConverter(errors, offset=0.8).run()
    noisy = ModelConverter(errors, offset=0.8, noise=0.12, seed=7).run(repeats=9)
    assert noisy.chained == quiet.chained
    # near a flip the noise can still move a search point, and with it the next window
    assert noisy.measurements % 9 == 0
    assert abs(noisy.measurements / 9 - quiet.measurements) <= 6


def test_one_wrong_vote_in_three_is_outvoted():
    errors = {5: 0.5, 6: -1.2, 7: 2.1, 8: -0.9, 9: 1.6}
    quiet = ModelConverter(errors).run()
    model = ModelConverter(errors)
    votes = []

    def measure(bit, direction, half_counts):
        decision = model.measure(bit, direction, half_counts)
        votes.append(decision)
        return 1 - decision if len(votes) % 3 == 1 else decision

    assert trim(measure, model.write, repeats=3).counts == quiet.counts


@pytest.mark.parametrize("repeats", [0, 2, -1, 1.0])
def test_repeats_must_be_odd(repeats):
    with pytest.raises(ValueError):
        ModelConverter().run(repeats=repeats)


def test_directions_must_be_both():
    with pytest.raises(ValueError):
        ModelConverter().run(directions=(0, 0))


# Pins

def test_pin_word():
    word = pin_word([3, -2, 7, -16, 15])
    assert word == 3 | 30 << 5 | 7 << 10 | 16 << 15 | 15 << 20
    assert [(word >> (5 * index)) & 31 for index in range(5)] == [3, 30, 7, 16, 15]


@pytest.mark.parametrize("count", [16, -17])
def test_pin_word_range(count):
    with pytest.raises(ValueError, match="bit 7"):
        pin_word([0, 0, count, 0, 0])


def test_measurement_count():
    # With no error and no offset: five halvings of the 32-wide offset window, then for
    # each bit four of the 15-wide first window and three of the 7-wide second window
    result = ModelConverter().run()
    assert result.measurements == 5 + 5 * (4 + 3) == 40
    assert ModelConverter().run(repeats=3).measurements == 3 * 40


def test_second_search_lands_in_its_window():
    model = ModelConverter({5: 0.3, 6: -1.1, 7: 2.0, 8: -0.4, 9: 1.2}, offset=2.0)
    model.run()
    for bit in BITS:
        assert len([point for point in model.log if point[0] == bit and point[1] == 1]) <= 3


def test_windows_follow_an_offset_that_moves_with_the_state():
    # The offset frame shows 1.5 LSB more offset than the bit frames, as a kick that
    # depends on the array state would; the counts must not change and the windows
    # must catch up after the first bit
    errors = {5: 0.3, 6: -0.6, 7: 0.9, 8: -0.2, 9: 0.5}
    plain = ModelConverter(errors, offset=0.5)
    shifted = ModelConverter(errors, offset=0.5)
    measure = shifted.measure

    def offset_frame_moved(bit, direction, half_counts):
        if bit is None:
            return int(-shifted.packet * half_counts / 2 + 2.0 < 0)
        return measure(bit, direction, half_counts)

    expected = plain.run()
    result = trim(offset_frame_moved, shifted.write)
    assert result.counts == expected.counts
    assert result.measurements <= expected.measurements + 8


@pytest.mark.parametrize("flip", [-50, -20, -5, 5, 20, 50])
@pytest.mark.parametrize("direction", [0, 1])
def test_search_goes_past_the_window(flip, direction):
    # The window (-4, 4) holds neither flip beyond 4, so the search must leave it on the right side
    points = []

    def decision(half_counts):
        points.append(half_counts)
        return int(half_counts > flip) ^ direction

    assert _search(decision, 7, direction, (-4, 4)) == flip + 0.5
    assert CAL_COUNT_MIN not in points and CAL_COUNT_MAX not in points


def test_search_window_must_hold_a_value():
    with pytest.raises(ValueError):
        _search(lambda half_counts: 0, 5, 0, (3, 4))
