import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

LOG = """offset_half_counts = 5.5
residual_bit5_lsb = 0.0365
residual_bit6_lsb = -0.2740
residual_bit7_lsb = 0.0274
residual_bit8_lsb = 0.0183
residual_bit9_lsb = -0.0183
residual_lsb = -0.2740
"""

VALUES = """row,where,value,unit,netlist
ci_packet_size,tt,0.378,LSB,schematic
ci_packet_size,ss_cold,0.356,LSB,schematic
ci_packet_size_n,tt,0.380,LSB,schematic
ci_packet_size,tt sample 1,0.41,LSB,schematic
"""


def test_residuals_read_with_sign():
    residuals = plots.trim_residuals(LOG)
    assert residuals[6] == pytest.approx(-0.274)
    assert residuals[5] == pytest.approx(0.0365)


def test_missing_residual_fails():
    with pytest.raises(ValueError):
        plots.trim_residuals(LOG.replace("residual_bit9_lsb = -0.0183\n", ""))
    with pytest.raises(ValueError):
        plots.trim_residuals(LOG.replace("-0.0183", "nan?"))
    with pytest.raises(ValueError):
        plots.trim_residuals(LOG.replace("-0.0183", "nan"))


def test_row_values_take_corners_only():
    assert plots.row_values(VALUES, "ci_packet_size") == {"tt": 0.378, "ss_cold": 0.356}
    with pytest.raises(ValueError):
        plots.row_values(VALUES, "kick")


def test_full_scale_sine_reads_near_0_dbfs():
    import numpy as np

    points, cycles = 4096, 2039
    codes = 511.5 + 511.5 * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    power = plots.spectrum_dbfs(codes)
    assert power[cycles - 1] == pytest.approx(20 * np.log10(511.5 / 512), abs=0.01)
    assert plots.spectrum_dbfs(codes / 2)[cycles - 1] == pytest.approx(power[cycles - 1] - 6.02, abs=0.01)


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        plots.spectrum_dbfs([1.0, float("nan")] * 10)
