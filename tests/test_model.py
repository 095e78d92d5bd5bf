import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dansar import model, sequencer, trim
from dansar.measure import code_centre, lsb_volts

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def ideal(packet_lsb=0.45):
    return model.Model(model.ideal_parameters(packet_lsb=packet_lsb), noise=False)


def heavy_bit(converter, bit, error_lsb):
    """Makes `bit` heavier by error_lsb on both sides."""
    state = bit + 1
    for side in model.SIDES:
        converter.weights[side][state] *= 1 + error_lsb / 2 ** bit


# quantizer and sine figures

def test_ideal_quantizer_sndr():
    codes = ideal().convert(model.sine_inputs(1.0))
    sndr, sfdr = model.sine_figures(codes)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.2)
    assert sfdr > 75


def test_ideal_codes_at_code_centres():
    codes = list(range(0, 1024, 31))
    inputs = [code_centre(code, 1.0) for code in codes]
    assert list(ideal().convert(inputs)) == codes


def test_bit9_weight_error_gives_its_third_harmonic():
    # A bit 9 heavy by e LSB shifts the upper half of the codes down by e, a square wave
    # whose third harmonic is 2 e / (3 pi) against a 512 * 10^(-0.5/20) LSB sine.
    error = 4.0
    converter = ideal()
    heavy_bit(converter, 9, error)
    codes = converter.convert(model.sine_inputs(1.0))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = power[model.SINE_CYCLES] = 0
    third = (3 * model.SINE_CYCLES) % model.SINE_POINTS
    third = min(third, model.SINE_POINTS - third)
    assert int(np.argmax(power)) == third
    expected = 20 * math.log10(512 * 10 ** (-0.5 / 20) / (2 * error / (3 * math.pi)))
    assert model.sine_figures(codes)[1] == pytest.approx(expected, abs=1.0)


def test_sine_figures_reject_bad_records():
    with pytest.raises(ValueError):
        model.sine_figures([])
    with pytest.raises(ValueError):
        model.sine_figures([1.0] * 100 + [math.nan] * 28, cycles=3)
    with pytest.raises(ValueError):
        model.sine_figures(np.zeros(4096))


# packet size and sign through the trim

def test_trim_finds_the_count_of_a_heavy_bit():
    # Bit 9 heavy by 3 packets of 0.45 LSB: its search against the smaller bits must give
    # +3 there and nothing elsewhere. The counts chosen together at the end also weigh the
    # gain that the heavy bit adds to the sampled input, so they are not checked here.
    converter = ideal()
    heavy_bit(converter, 9, 3 * 0.45)
    result = trim.trim(converter.measure, converter.write)
    assert result.chained == {5: 0, 6: 0, 7: 0, 8: 0, 9: 3}


def test_trim_of_a_light_bit_is_negative():
    converter = ideal()
    heavy_bit(converter, 8, -2 * 0.45)
    result = trim.trim(converter.measure, converter.write)
    assert result.chained == {5: 0, 6: 0, 7: 0, 8: -2, 9: 0}


def test_trim_count_halves_with_a_double_packet():
    converter = ideal(packet_lsb=0.9)
    heavy_bit(converter, 9, 4 * 0.45)
    assert trim.trim(converter.measure, converter.write).chained[9] == 2


def test_offset_frame_flips_at_the_packet_of_the_offset():
    # An offset of 1.8 LSB (4 counts of 0.45 LSB) is nulled by +8 half counts on P
    converter = ideal()
    converter.offset = 1.8 * converter.gain * lsb_volts(1.0)
    assert converter.measure(None, 0, 7) == 0
    assert converter.measure(None, 0, 9) == 1
    assert converter.measure(None, 1, -7) == 0
    assert converter.measure(None, 1, -9) == 1


def test_trimmed_counts_close_the_gap_at_mid_scale():
    # The heavy bit moves the two halves of the codes apart by 1.35 LSB. With the count
    # written, each side keeps only its half of the offset, so every step is one code.
    converter = ideal()
    heavy_bit(converter, 9, 3 * 0.45)
    inputs = [code_centre(code, 1.0) for code in range(506, 519)]
    assert set(np.diff(converter.convert(inputs))) != {1}
    converter.write([0, 0, 0, 0, 3])
    assert set(np.diff(converter.convert(inputs))) == {1}
    converter.write([0, 0, 0, 0, -3])
    assert set(np.diff(converter.convert(inputs))) != {1}


def test_residual_of_a_heavy_bit():
    converter = ideal()
    heavy_bit(converter, 9, 1.35)
    assert converter.residual_lsb(9) == pytest.approx(1.35, abs=1e-6)
    assert converter.residual_lsb(8) == pytest.approx(0.0, abs=1e-6)
    converter.write([0, 0, 0, 0, 3])
    assert converter.residual_lsb(9) == pytest.approx(0.0, abs=1e-6)
    converter.write([0, 0, 0, 0, -3])
    assert converter.residual_lsb(9) == pytest.approx(2.7, abs=1e-6)


def test_predict_codes_follows_the_offset():
    parameters = model.ideal_parameters()
    inputs = [code_centre(code, 1.0) for code in (64, 576, 960)]
    assert model.predict_codes(parameters, inputs, [0] * 5, 0.0) == [64, 576, 960]
    assert model.predict_codes(parameters, inputs, [0] * 5, 1.0) == [63, 575, 959]
    assert model.predict_codes(parameters, inputs, [0] * 5, -1.0) == [65, 577, 961]
    with pytest.raises(ValueError):
        model.predict_codes(parameters, inputs, [0] * 5, math.nan)


def test_packet_table_splits_bursts():
    side = ideal().banks["p"]
    unit = side.group_packets[0]
    assert side.fire(np.array(3)) == pytest.approx(1.5 * unit)
    assert side.fire(np.array(2 * 40)) == pytest.approx(40 * unit)
    with pytest.raises(ValueError):
        side.packet(np.array(32))


# sequencer rule of the trim frame

def test_trim_difference_counts_the_smaller_trimmed_bit():
    # c5 = +3 and bit 6 searched: the fired difference is cal_count less 3 counts
    counts = [3, 0, 0, 0, 0]
    six = sequencer.select_of(6)
    offset = sequencer.select_of(None)
    assert sequencer.trim_half_counts(counts, six, 0, 10) == 10 - 6
    assert sequencer.trim_half_counts(counts, six, 1, 10) == 6 - 10
    assert sequencer.trim_half_counts(counts, offset, 0, 5) == 5
    assert sequencer.trim_half_counts(counts, offset, 1, 5) == -5


def test_total_counts_matches_total_count():
    counts = [1, -2, 3, -4, 5]
    states = np.arange(0, 2048, 7)
    assert list(sequencer.total_counts(counts, states)) == [sequencer.total_count(counts, s) for s in states]


# worst seed

@pytest.mark.parametrize("values, index", [([60.0, 58.0, 59.0], 1), ([55.0, 60.0, 61.0], 0),
                                           ([61.0, 60.0, 55.0], 2)])
def test_worst_in_any_order(values, index):
    assert model.worst(values) == (index, values[index])


def test_worst_rejects_nothing_or_nan():
    with pytest.raises(ValueError):
        model.worst([])
    with pytest.raises(ValueError):
        model.worst([60.0, math.nan])


# block figures

def test_missing_block_figure_fails():
    bench = load_bench()
    with pytest.raises(model.ModelError):
        bench.figure({"unit_ff": ["9.2"]}, "noise_uv")


@pytest.mark.parametrize("words", [["nan"], ["abc"], [], ["1", "2"]])
def test_garbled_block_figure_fails(words):
    bench = load_bench()
    with pytest.raises(model.ModelError):
        bench.figure({"noise_uv": words}, "noise_uv")


def test_printed_figures_are_read():
    bench = load_bench()
    values = bench.printed("noise_uv = 251.5\nz_0_1 = 1e-3 -2e5\nno figure here\n")
    assert bench.figure(values, "noise_uv") == [251.5]
    assert bench.figure(values, "z_0_1", 2) == [1e-3, -2e5]


def test_packets_that_do_not_scale_fail():
    bench = load_bench()
    good = {name: [str(value)] for name, value in zip(bench.PACKET_NAMES, [0.26, 0.52, 1.04, 2.08, 4.16, 0.13])}
    assert bench.packets_from(good, "p")[4] == pytest.approx(4.16e-15)
    bad = dict(good, group4_fc=["0.26"])
    with pytest.raises(model.ModelError):
        bench.packets_from(bad, "p")
    negative = dict(good, group0_fc=["-0.26"])
    with pytest.raises(model.ModelError):
        bench.packets_from(negative, "p")
    assert bench.packets_from(dict(good, half_fc=["0.31"]), "n")[5] == pytest.approx(0.31e-15)
    for half in ("0.04", "0.6", "-0.02"):
        with pytest.raises(model.ModelError):
            bench.packets_from(dict(good, half_fc=[half]), "n")


def test_parameters_reject_garbled_values():
    parameters = model.ideal_parameters()
    with pytest.raises(model.ModelError):
        model.Parameters(**{**parameters.__dict__, "comparator_noise": math.nan})
    with pytest.raises(model.ModelError):
        model.Parameters(**{**parameters.__dict__, "packets": {"p": parameters.packets["p"]}})
    with pytest.raises(model.ModelError):
        model.Parameters(**{**parameters.__dict__, "parasitic": np.zeros((2, 2))})


# netlist capacitors

def test_capacitor_reader_case():
    found = model.read_capacitors((CASES / "model_netlist.spice").read_text())
    assert set(found) == {"first", "second"}
    first = {c.name: c for c in found["first"]}
    assert set(first) == {"XC1", "XC2", "Cw0", "Cw1"}
    assert (first["XC1"].top, first["XC1"].bottom, first["XC1"].width, first["XC1"].length) == ("a", "b", 2.0, 3.0)
    assert (first["XC2"].width, first["XC2"].length) == (2.5, 1.5)
    assert first["Cw0"].value == pytest.approx(3e-15)
    assert first["Cw1"].value == pytest.approx(1.25e-16)
    assert found["second"][0].value == pytest.approx(2.5e-15)


def test_geometry_of_the_project_array():
    text = (ROOT / "spice" / "cdac.spice").read_text() + (ROOT / "spice" / "bridge.spice").read_text()
    geometry = model.geometry_from_netlist(text)
    assert len(geometry.units[10]) == 16 and len(geometry.units[0]) == 1
    assert geometry.units[5] == [(2.0, 2.0)] * 16
    assert geometry.bridge == (2.03, 2.03)
    assert model.mim_sigma(2.0, 2.0) == pytest.approx(0.0047 / 2.15)


def test_short_array_fails():
    with pytest.raises(model.ModelError, match="bp10"):
        model.geometry_from_netlist((CASES / "model_cdac_short.spice").read_text())


def test_spice_numbers():
    assert model.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert model.spice_number("3meg") == pytest.approx(3e6)
    assert model.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(model.ModelError):
        model.spice_number("f2")


# held trim

def test_held_figures_take_the_worst_point_in_either_order(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "SEEDS", range(1, 3))
    quiet = model.ideal_parameters()
    noisy = model.Parameters(**{**quiet.__dict__, "comparator_noise": 1e-3})
    inputs = model.sine_inputs(1.0)
    first = bench.held_figures(quiet, {"quiet": quiet, "noisy": noisy}, inputs)
    last = bench.held_figures(quiet, {"noisy": noisy, "quiet": quiet}, inputs)
    alone = bench.held_figures(quiet, {"noisy": noisy}, inputs)
    assert first["held_sndr_db"] == pytest.approx(alone["held_sndr_db"], abs=0.3)
    assert last["held_sndr_db"] == pytest.approx(alone["held_sndr_db"], abs=0.3)
    assert alone["held_sndr_db"] < bench.held_figures(quiet, {"quiet": quiet}, inputs)["held_sndr_db"] - 3


def test_compose_puts_the_point_after_the_kit(tmp_path):
    bench = load_bench()
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nV1 a 0 {vdd}\n.end\n")
    lines = bench.compose(deck, "h.spice", "n.spice", {"bank": 1}, (-20.0, 1.62)).splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert lines.index(".param bank=1") < lines.index(".temp -20") < lines.index(".param vdd=1.62") < lines.index(
        "V1 a 0 {vdd}")
