import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("midscale_post", ROOT / "benches" / "midscale_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reads_sixteen_codes_in_order():
    codes = load().read_codes(CASES / "midscale_run.log")
    assert codes[:8] == [512] * 8
    assert codes[8:] == [512, 513] * 4


def test_figures_from_the_case(monkeypatch, capsys):
    module = load()
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    log = CASES / "run.log"
    log.write_text((CASES / "midscale_run.log").read_text())
    try:
        assert module.main() == 0
    finally:
        log.unlink()
    out = capsys.readouterr().out
    assert "ripple_shift_lsb = 0.5000" in out
    assert "ripple_spread_lsb = 0.5000" in out


def test_missing_conversion_fails():
    with pytest.raises(ValueError, match="15"):
        load().read_codes(CASES / "midscale_run_short.log")
