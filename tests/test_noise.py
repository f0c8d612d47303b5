# ============================================================================
# test_noise.py    noise estimate on circuits with known answers
# ============================================================================
import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def test_input_referral_divides_each_cycle_by_its_gain():
    assert noise.input_referred(3.0, 4.0, 0.0) == pytest.approx(5.0)
    # one amplified sample at gain 2 counts half
    assert noise.input_referred(0.0, 0.0, 2.0, gain=2.0, cycles=1) == pytest.approx(1.0)
    two = noise.input_referred(0.0, 0.0, 2.0, gain=2.0, cycles=2)
    assert two == pytest.approx(math.sqrt(1.0 + 0.25))


def test_gain_below_one_is_refused():
    with pytest.raises(ValueError):
        noise.input_referred(1.0, 1.0, 1.0, gain=0.9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_ktc_of_a_sampled_capacitor(tmp_path):
    text = "\n".join([
        "ktc: resistor into a capacitor",
        "V1 a 0 dc 0 ac 1",
        "R1 a b 10k",
        "C1 b 0 1p",
        ".temp 85",
        ".control",
        "set num_threads=1",
        "noise v(b) V1 dec 20 100 1e12",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
        "",
    ])
    log = noise.run(text, str(tmp_path), "ktc")
    expected = math.sqrt(BOLTZMANN * (273.15 + 85) / 1e-12)
    assert noise.total(log, "ktc") == pytest.approx(expected, rel=0.01)


def test_log_without_total_fails():
    with pytest.raises(noise.NoiseError, match="expected one"):
        noise.total("No. of Data Rows : 181\n", "track")


def test_garbled_total_fails():
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.total("onoise_total = 1.2e-0x5\n", "track")


def test_deck_closes_only_the_listed_switches():
    text = noise.deck("track", "h.spice", "n.spice", {"rst", "atrk"}, "p1", "a")
    assert "Ven_rst en_rst 0 {vdd}" in text
    assert "Venb_rst enb_rst 0 {0}" in text
    assert "Ven_bsum en_bsum 0 {0}" in text
    assert "Vp1 p1 0 {vdd}" in text and "Vp2 p2 0 {0}" in text
    assert ("Bstored_p stored_p 0 v = (17*(v(xmdac.bsap)-v(xmdac.tap))"
            " + 20*(v(xmdac.bfap)-v(xmdac.tap)))/37") in text


def test_operating_point_from_the_transient_fallback_fails():
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\nonoise_total = 4.7e-04\n")
    with pytest.raises(noise.NoiseError, match="no operating point of its own"):
        noise.check_log(log, "amplify")


def test_error_line_or_exit_code_fails():
    with pytest.raises(noise.NoiseError, match="ngspice failed"):
        noise.check_log("Error: no such vector\n", "track")
    with pytest.raises(noise.NoiseError, match="ngspice failed"):
        noise.check_log("onoise_total = 1e-4\n", "track", returncode=1)
    noise.check_log("onoise_total = 1e-4\n", "track")


# ----------------------------------------------------------------------------
# Operating point of a configuration
# ----------------------------------------------------------------------------
def operating_log(outp=0.6, outn=0.6, sump=0.6, sumn=0.6, vcm=0.6):
    return "\n".join(f"op_{name} = {value}" for name, value in
                     (("outp", outp), ("outn", outn), ("sump", sump), ("sumn", sumn), ("vcm", vcm)))


def test_working_point_near_vcm_is_taken():
    found = noise.operating_point(operating_log(outp=0.62, outn=0.58, sump=0.61), "amplify")
    assert found["outp"] == pytest.approx(0.62)


def test_outputs_at_zero_give_no_figure():
    with pytest.raises(noise.NoiseError, match="outp sits -600.0 mV"):
        noise.operating_point(operating_log(outp=0.0, outn=0.0), "amplify")


@pytest.mark.parametrize("node", ["outp", "outn", "sump", "sumn"])
@pytest.mark.parametrize("offset", [+0.031, -0.031])
def test_each_node_is_held_to_the_window_both_ways(node, offset):
    with pytest.raises(noise.NoiseError, match=node):
        noise.operating_point(operating_log(**{node: 0.6 + offset}), "transfer")
    noise.operating_point(operating_log(**{node: 0.6 + offset * 0.9}), "transfer")


def test_missing_operating_point_fails():
    with pytest.raises(noise.NoiseError, match="no operating point for sumn"):
        noise.operating_point(operating_log().replace("op_sumn = 0.6", ""), "track")


def test_garbled_operating_point_fails():
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.operating_point(operating_log().replace("op_vcm = 0.6", "op_vcm = nan0x"), "track")
