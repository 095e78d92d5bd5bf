import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge import merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1"


def test_parallel_units_fold_into_m_and_mult():
    lines = [".subckt bias a b vssa",
             f"X0 a a b vssa {NFET}",
             f"X1 a a b vssa {NFET}",
             f"X2 a a b vssa {NFET}",
             "C0 a vssa 1e-15",
             ".ends"]
    merged = merge(lines)
    assert f"X0 a a b vssa {NFET} m=3 mult=3" in merged
    assert "C0 a vssa 1e-15" in merged
    assert sum(line.startswith("X") for line in merged) == 1


def test_different_nets_or_sizes_stay_apart():
    lines = [".subckt bias a b c vssa",
             f"X0 a a b vssa {NFET}",
             f"X1 a a c vssa {NFET}",
             f"X2 a a b vssa {NFET.replace('l=1', 'l=2')}",
             ".ends"]
    merged = merge(lines)
    assert sum(line.startswith("X") for line in merged) == 3
    assert not any("mult" in line for line in merged)


def test_resistors_and_capacitors_are_left_alone():
    lines = [".subckt bias a vssa",
             "X0 a vssa vssa sky130_fd_pr__res_high_po_0p35 l=30",
             "X1 a vssa vssa sky130_fd_pr__res_high_po_0p35 l=30",
             ".ends"]
    assert merge(lines) == lines


def test_unclosed_or_continued_netlist_fails():
    with pytest.raises(ValueError):
        merge([".subckt bias a vssa", f"X0 a a a vssa {NFET}"])
    with pytest.raises(ValueError):
        merge([".subckt bias a vssa", f"X0 a a a vssa {NFET}", "+ m=2", ".ends"])


def test_existing_multiplier_fails():
    with pytest.raises(ValueError):
        merge([".subckt bias a vssa", f"X0 a a a vssa {NFET} m=2", f"X1 a a a vssa {NFET} m=2", ".ends"])
