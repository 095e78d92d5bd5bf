import importlib.util
from pathlib import Path

import pytest

from dansar import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(name, case, monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load(name).main() == 0
    return capsys.readouterr().out


def test_reads_nine_codes_in_order():
    codes = measure.conversion_codes(CASES / "midscale_run.log", 9)
    assert codes[0] == 512
    assert codes[1:] == [512, 513] * 4


def test_midscale_figures_from_the_case(monkeypatch, capsys, tmp_path):
    out = run_post("midscale_post", "midscale_run.log", monkeypatch, capsys, tmp_path)
    assert "ripple_shift_lsb = 0.5000" in out
    assert "ripple_spread_lsb = 0.5000" in out


def test_dither_figures_from_the_case(monkeypatch, capsys, tmp_path):
    # quiet 512 512 513 513, rippled 512 513 513 514: two of four inputs move up by one
    out = run_post("dither_post", "dither_run.log", monkeypatch, capsys, tmp_path)
    assert "dither_shift_lsb = 0.5000" in out
    assert "dither_change_lsb = 0.7071" in out


def test_missing_conversion_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(ValueError, match=r"\[8\]"):
        measure.conversion_codes(CASES / "midscale_run_short.log", 9)
    short = tmp_path / "short"
    short.mkdir()
    (short / "run.log").write_text("".join((CASES / "dither_run.log").read_text().splitlines(True)[:-1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(short))
    with pytest.raises(ValueError, match=r"\[7\]"):
        load("dither_post").main()


def test_garbled_code_fails(tmp_path):
    (tmp_path / "run.log").write_text("conversion 0 code 512\nconversion 1 code nan\n")
    with pytest.raises(ValueError):
        measure.mean_shift(*[[c] for c in measure.conversion_codes(tmp_path / "run.log", 2)])


def test_rms_change_known_answers_both_orders():
    assert measure.rms_change([512, 512], [512, 514]) == pytest.approx(2 ** 0.5)
    assert measure.rms_change([512, 514], [512, 512]) == pytest.approx(2 ** 0.5)
    assert measure.rms_change([510, 512], [512, 512]) == pytest.approx(2 ** 0.5)
    assert measure.rms_change([512] * 4, [512] * 4) == 0.0
    with pytest.raises(ValueError):
        measure.rms_change([512], [512, 513])
