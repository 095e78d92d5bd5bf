import struct
import zlib

import klayout.db as db
import pytest

from layout import core, render


def bank_cells():
    return [(row, column, kind) for row, kinds in enumerate(core.BANK_PLAN) for column, kind in enumerate(kinds)]


def test_bank_holds_every_group_once():
    kinds = [kind for _, _, kind in bank_cells()]
    for group in range(5):
        assert kinds.count(f"g{group}") == 2 ** group
    assert kinds.count("L") == 1 and kinds.count("U") == 1


def test_binary_groups_share_the_bank_centre():
    rows, columns = len(core.BANK_PLAN), len(core.BANK_PLAN[0])
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for group in range(1, 5):
        places = [(row, column) for row, column, kind in bank_cells() if kind == f"g{group}"]
        assert sum(row for row, _ in places) / len(places) == pytest.approx(centre[0])
        assert sum(column for _, column in places) / len(places) == pytest.approx(centre[1])


def test_half_cell_stacks_through_its_own_nets():
    upper, upper_bottom = core.cell_nets("U", "p")
    lower, lower_bottom = core.cell_nets("L", "p")
    assert upper["drain"] == "topp" and upper["source"] == lower["drain"] == "phalf_stack"
    assert lower["source"] == upper["plate"] == "phalf_node"
    assert upper_bottom == lower["plate"] == "phalf_middle" and lower_bottom == "vssa"


def test_cuts_are_centred_with_their_margin():
    assert core.cuts(0.0, 1.0, 0.2, 0.2, 0.2) == pytest.approx([0.3, 0.7])
    assert core.cuts(0.0, 0.3, 0.2, 0.2, 0.2) == pytest.approx([0.15])


def test_bridge_capacitors_have_the_drawn_area():
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = core.bridge(layout)
    capm = db.Region(drawing.cell.begin_shapes_rec(layout.layer(*core.LAYERS["capm"]))).merged()
    assert capm.count() == 2
    assert capm.area() * layout.dbu ** 2 == pytest.approx(2 * core.BRIDGE_CAP ** 2, rel=1e-6)
    labels = {shape.text_string for index in layout.layer_indexes()
              for shape in drawing.cell.shapes(index).each() if shape.is_text()}
    assert labels == {"topmp", "toplp", "topmn", "topln"}


def chunks(png):
    position, found = 8, []
    while position < len(png):
        length, kind = struct.unpack(">I4s", png[position:position + 8])
        body = png[position + 8:position + 8 + length]
        crc = struct.unpack(">I", png[position + 8 + length:position + 12 + length])[0]
        found.append((kind, body, crc == zlib.crc32(kind + body) & 0xFFFFFFFF))
        position += 12 + length
    return found


def plain_png():
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    parts = [(b"IHDR", header), (b"IDAT", zlib.compress(b"\0\0")), (b"IEND", b"")]
    return b"\x89PNG\r\n\x1a\n" + b"".join(
        struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)
        for kind, body in parts)


def test_note_goes_in_before_the_end():
    found = chunks(render.with_note(plain_png(), "Generated here"))
    assert [kind for kind, _, _ in found] == [b"IHDR", b"IDAT", b"tEXt", b"IEND"]
    assert found[2][1] == b"Comment\0Generated here"
    assert all(good for _, _, good in found)


def test_note_refuses_a_file_without_an_end():
    with pytest.raises(ValueError):
        render.with_note(plain_png()[:-12], "Generated here")


def test_every_net_gets_one_track():
    for kinds in core.BANK_PLAN:
        for first in ("p", "n"):
            nets = core.row_nets([(bank, kind) for kind in kinds for bank in ("p", "n")], first)
            assert len(nets) == len(set(nets))
            assert set(nets[:2]) == {"topp", "topn"}
            assert nets[2].startswith(first)


def test_mirrored_boxes_come_back_as_drawn_locally():
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = core.Drawing(layout, "mirror")
    drawing.mirror = 1.5
    assert drawing.box("met1", 0.3, 0.0, 0.56, 1.0) == (0.3, 0.0, 0.56, 1.0)
    shapes = list(drawing.cell.shapes(layout.layer(*core.LAYERS["met1"])).each())
    assert shapes[0].dbox == db.DBox(2.44, 0.0, 2.7, 1.0)


def test_cuts_keep_their_pitch_on_the_grid():
    centres = core.cuts(0.0, 2.913, 0.17, 0.19, 0.0)
    assert all(abs(later - earlier - 0.36) < 1e-9 for earlier, later in zip(centres, centres[1:]))


def test_bias_rows_hold_every_finger_once():
    for letter, device in core.BIAS_DEVICES.items():
        placed = sum(letters.count(letter) for kind, letters in core.BIAS_ROWS if kind != "res")
        assert placed == device[5], letter
    for letters in (letters for kind, letters in core.BIAS_ROWS if kind != "res"):
        assert letters.count("x") in (0, 2) and (letters[0] == letters[-1] == "x" or "x" not in letters)


def test_resistors_fold_back_to_the_channel():
    for first, second, length, segments in core.BIAS_RESISTORS.values():
        assert segments % 2 == 0
        assert core.snap(length / segments) * segments == pytest.approx(length, rel=0.01)
