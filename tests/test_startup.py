# ============================================================================
# test_startup.py    common-mode settling on known exponentials
# ============================================================================
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import startup  # noqa: E402
from meas.convert import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 1 / 260e3
DELAY = 1e-6
RAMP = 10e-6


def record(tau, start_error=0.3, length=120e-6, supply=1.2):
    time = np.arange(0, length, 5e-9)
    ramp = np.clip(time / RAMP, 0, 1) * supply
    up = 0.9 * RAMP
    error = np.where(time < up, start_error, start_error * np.exp(-(time - up) / tau))
    return {"time": time, "supply": ramp, "common": ramp / 2 + error, "vcm": ramp / 2}


@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_settles_at_its_known_time(sign):
    tau = 5e-6
    expected = tau * math.log(0.3 / startup.WINDOW_V)
    measured = startup.settling_time(record(tau, sign * 0.3), PERIOD, DELAY)
    assert expected <= measured <= expected + PERIOD / 2 + 1e-9


def test_twice_the_time_constant_shows():
    short = startup.settling_time(record(4e-6), PERIOD, DELAY)
    long = startup.settling_time(record(8e-6), PERIOD, DELAY)
    assert long == pytest.approx(2 * short, rel=0.15)


def test_never_settled_fails():
    with pytest.raises(MeasurementError, match="still"):
        startup.settling_time(record(200e-6), PERIOD, DELAY)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(str(tmp_path / "startup.dat"), startup.COLUMNS)
    (tmp_path / "startup.dat").write_text("0 1.2 0 0.6 0\n1e-9 1.2 1e-9 nan 1e-9 0.6\n")
    with pytest.raises(MeasurementError):
        read_wrdata(str(tmp_path / "startup.dat"), startup.COLUMNS)
