# ============================================================================
# test_margin.py    control margin on edges with known answers
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import margin  # noqa: E402
from meas.convert import MeasurementError  # noqa: E402

NS = 1e-9
PERIOD = 1000 * NS
GAP = 10 * NS


def phase_lines():
    """p1 high from 0 to 490 ns, p2 high from 500 to 990 ns, repeated."""
    lines = []
    for cycle in range(4):
        start = cycle * PERIOD
        lines += [f"phase p1 rise {start}", f"phase p1 fall {start + PERIOD / 2 - GAP}",
                  f"phase p2 rise {start + PERIOD / 2}", f"phase p2 fall {start + PERIOD - GAP}"]
    return lines


def write(tmp_path, extra):
    path = tmp_path / "edges.txt"
    path.write_text("\n".join(phase_lines() + extra) + "\n")
    return str(path)


def test_margin_after_the_phase_fell(tmp_path):
    # p2 fell at 1990; a p2 qualifier moving at 1997 has 7 of margin
    phases, controls = margin.read_edges(write(tmp_path, ["edge rst_p2 rise 1.9970e-06"]))
    assert margin.smallest_margin(phases, controls) == (pytest.approx(7 * NS), "rst_p2")


def test_margin_before_the_phase_rises(tmp_path):
    # p1 rises at 2000; a p1 qualifier moving at 1996 has 4 left
    phases, controls = margin.read_edges(write(tmp_path, ["edge alat_p1 fall 1.9960e-06"]))
    assert margin.smallest_margin(phases, controls)[0] == pytest.approx(4 * NS)


def test_edge_inside_its_phase_is_negative(tmp_path):
    phases, controls = margin.read_edges(write(tmp_path, ["edge asum_p2 rise 1.6000e-06"]))
    assert margin.smallest_margin(phases, controls)[0] < 0


def test_the_same_edge_against_the_other_phase_is_negative(tmp_path):
    # 1997 is inside p1's high time, so a p1 qualifier there is a fault
    phases, controls = margin.read_edges(write(tmp_path, ["edge rst_p1 rise 2.1000e-06"]))
    assert margin.smallest_margin(phases, controls)[0] < 0


def test_worst_is_found_in_either_order(tmp_path):
    edges = ["edge rst_p2 rise 1.9970e-06", "edge atrk_p2 fall 2.0500e-06"]
    for ordered in (edges, edges[::-1]):
        phases, controls = margin.read_edges(write(tmp_path, ordered))
        assert margin.smallest_margin(phases, controls) == (pytest.approx(7 * NS), "rst_p2")


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        margin.read_edges(write(tmp_path, ["edge rst_p2 rose 1.9970e-06"]))
    with pytest.raises(MeasurementError, match="not a time"):
        margin.read_edges(write(tmp_path, ["edge rst_p2 rise 1.9e+x"]))
    with pytest.raises(MeasurementError):
        margin.read_edges(str(tmp_path / "absent.txt"))
    with pytest.raises(MeasurementError, match="no control edge"):
        margin.read_edges(write(tmp_path, []))


def test_edge_left_at_its_preset_fails(tmp_path):
    # a meas that did not run leaves the deck's preset of 1 s
    with pytest.raises(MeasurementError, match="did not run"):
        margin.read_edges(write(tmp_path, ["edge rst_p2 rise 1"]))


def test_edge_outside_the_written_window_fails(tmp_path):
    phases, controls = margin.read_edges(write(tmp_path, ["edge rst_p2 rise 9.0000e-06"]))
    with pytest.raises(MeasurementError, match="not inside"):
        margin.smallest_margin(phases, controls)
