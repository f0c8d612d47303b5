# ============================================================================
# test_make_results.py    results table from sign-off values
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import make_results  # noqa: E402
from make_results import ResultsError  # noqa: E402

LIMITS = """
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 85

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = -40

[[spec]]
name   = "gain"
figure = "mdac_gain.gain"
min    = 1.80
max    = 1.90

[[spec]]
name   = "settling"
figure = "mdac_settle.error_pct"
max    = 0.05
unit   = "%"

[[spec]]
name   = "stability"
figure = "ota_loop.pm_deg"
min    = 60
unit   = "deg"

[[spec]]
name      = "comparator_offset"
figure    = "comp_offset.offset_mv"
max       = 8
samples   = 40
statistic = "sigma"
corners   = ["typ"]
unit      = "mV"

[[spec]]
name   = "noise"
figure = "noise.input_uv"
max    = 250
at     = { temp = 85 }
unit   = "uV rms"

[[spec]]
name    = "power"
figure  = "adc_power.power_uw"
max     = 40
corners = ["typ"]
unit    = "uW"
"""

PROJECT = """
include = "{limits}"

[[spec]]
name    = "stage_offset"
figure  = "mdac_gain.offset_mv"
max     = 3
samples = 30
unit    = "mV"
"""


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def configuration(tmp_path):
    limits = tmp_path / "small.limits.toml"
    limits.write_text(LIMITS)
    project = tmp_path / "small.toml"
    project.write_text(PROJECT.format(limits=limits))
    return str(project)


def table_of(configuration, values, pending=()):
    corners, rows = make_results.read_configuration("legato", configuration)
    found = make_results.read_values(case(values), rows, corners)
    merged = {("legato", name): entries for name, entries in make_results.merge_values([(values, found)]).items()}
    header, lines = make_results.table(rows, merged, corners, list(pending))
    return header, {line[0]: line for line in lines}


# ----------------------------------------------------------------------------
# Known table
# ----------------------------------------------------------------------------
def test_header_lists_the_corners_in_order(configuration):
    header, _ = table_of(configuration, "results_known.csv")
    assert header == ["Row", "Figure", "Limit", "Unit", "typ", "slow", "fast", "Mismatch", "Source", "Status"]


def test_known_table(configuration):
    _, lines = table_of(configuration, "results_known.csv")
    assert lines["gain"] == ["gain", "mdac_gain.gain", "1.8 to 1.9", "",
                             "1.8495", "1.8493", "1.8488", "n/a", "schematic", "met"]
    assert lines["settling"][4:] == ["0.0028", "0.0104", "0.0061", "n/a", "extracted", "met"]
    assert lines["stability"][2:] == ["at least 60", "deg", "69.7", "66.9", "71.2", "n/a", "extracted", "met"]
    assert lines["comparator_offset"][2:] == ["sigma at most 8", "mV", "n/a", "n/a", "n/a",
                                              "2.79 (sigma of 40)", "schematic", "met"]
    assert lines["noise"][1:] == ["noise.input_uv at temp = 85", "at most 250", "uV rms",
                                  "227.4", "238", "262.5", "n/a", "schematic", "missed"]
    assert lines["power"][4:] == ["14.3", "n/a", "n/a", "n/a", "transistors, schematic", "met"]
    assert lines["stage_offset"][2:] == ["at most 3 (project)", "mV", "n/a", "n/a", "n/a",
                                         "2.16 (worst of 3)", "schematic", "met"]


def test_pending_row_is_marked_pending_not_missed(configuration):
    _, lines = table_of(configuration, "results_known.csv", ["legato:spec:noise"])
    assert lines["noise"][-1] == "pending"
    _, lines = table_of(configuration, "results_known.csv", ["mdac:spec:noise", "legato:spec:gain*"])
    assert lines["noise"][-1] == "missed"


# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", ["results_order_inner_first.csv", "results_order_outer_first.csv"])
def test_worst_whichever_order(configuration, values):
    # 1.885 lies 0.015 inside the upper limit, 1.83 lies 0.03 inside the lower
    _, lines = table_of(configuration, values)
    assert lines["gain"][4] == "1.885"
    assert lines["settling"][4] == "0.04"
    assert lines["stability"][4] == "62"


def test_worst_outside_a_limit_is_kept_with_its_sign():
    row = make_results.Row("legato", "stability", "ota_loop.pm_deg", "deg", minimum=60)
    values = [make_results.Value(number, "typ", False, "worst", 0, "schematic") for number in (-5.0, 61.0)]
    assert make_results.worst(row, values).value == -5.0
    assert row.margin(-5.0) == -65.0


# ----------------------------------------------------------------------------
# Rows without figures
# ----------------------------------------------------------------------------
def test_row_without_values_says_no_figure(configuration):
    _, lines = table_of(configuration, "results_header_only.csv")
    for line in lines.values():
        assert line[-1] == "no figure"
        assert "0" not in line[4:8]
    assert lines["gain"][4:7] == ["no figure"] * 3
    assert lines["gain"][8] == ""
    assert lines["power"][8] == "transistors"
    assert lines["comparator_offset"][7] == "no figure"


def test_missing_corner_is_not_met(configuration):
    _, lines = table_of(configuration, "results_order_inner_first.csv")
    assert lines["settling"][4:7] == ["0.04", "no figure", "no figure"]
    assert lines["settling"][-1] == "no figure at slow, fast"


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, message", [
    ("results_garbled_fields.csv", r"results_garbled_fields.csv:3: 4 fields"),
    ("results_garbled_value.csv", r"'1.84x7' is not a number"),
    ("results_garbled_header.csv", r":1: header"),
    ("results_unknown_row.csv", r":3: unknown row 'gain_typo'"),
    ("results_unknown_corner.csv", r"corner 'nominal' is not one of typ, slow, fast"),
    ("results_wrong_unit.csv", r"unit 'ns' of row settling"),
    ("results_sample_of_plain_row.csv", r"mismatch sample of a row without samples"),
])
def test_garbled_values_fail(configuration, values, message):
    with pytest.raises(ResultsError, match=message):
        table_of(configuration, values)


def test_missing_values_file_fails(configuration):
    with pytest.raises(ResultsError, match="no such values file"):
        table_of(configuration, "results_not_there.csv")


def test_same_place_from_two_files_fails(configuration):
    corners, rows = make_results.read_configuration("legato", configuration)
    found = make_results.read_values(case("results_known.csv"), rows, corners)
    with pytest.raises(ResultsError, match="row gain at 'typ' is also in first.csv"):
        make_results.merge_values([("first.csv", found), ("second.csv", found)])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run_main(configuration, tmp_path, values, *extra):
    pending = tmp_path / "pending"
    pending.write_text("legato:spec:noise  the noise misses its limit at fast\n")
    return make_results.main(["--run", "CI run of commit abc1234 on 2026-12-21",
                              "--configuration", f"legato={configuration}",
                              "--values", f"legato={case(values)}",
                              "--pending", str(pending), *extra])


def test_writes_rst_and_readme(configuration, tmp_path, capsys):
    out = tmp_path / "results.rst"
    readme = tmp_path / "README.md"
    readme.write_text(f"# top\n\nbefore\n{make_results.README_START}\nstale table\n{make_results.README_END}\nafter\n")
    assert run_main(configuration, tmp_path, "results_known.csv", "--out", str(out), "--readme", str(readme)) == 0

    text = out.read_text()
    assert text.splitlines()[1].startswith(".. results.rst ")
    assert "Generated by doc/make_results.py" in text
    assert "CI run of commit abc1234 on 2026-12-21" in text
    assert "   * - ``noise``" in text
    assert "     - pending" in text

    written = readme.read_text()
    assert written.startswith("# top\n\nbefore\n")
    assert written.endswith(f"{make_results.README_END}\nafter\n")
    assert "stale table" not in written
    assert "| `gain` | `mdac_gain.gain` | 1.8 to 1.9 |  | 1.8495 | 1.8493 | 1.8488 | n/a | schematic | met |" in written


def test_no_figure_is_said(configuration, tmp_path, capsys):
    out = tmp_path / "results.rst"
    assert run_main(configuration, tmp_path, "results_header_only.csv", "--out", str(out), "--readme", "") == 0
    assert "row gain has no figure in this run" in capsys.readouterr().err
    assert "These rows have no figure at all in this run: gain, settling" in " ".join(out.read_text().split())


def test_readme_without_markers_fails_and_writes_nothing(configuration, tmp_path, capsys):
    out = tmp_path / "results.rst"
    readme = tmp_path / "README.md"
    readme.write_text("# top\n")
    assert run_main(configuration, tmp_path, "results_known.csv", "--out", str(out), "--readme", str(readme)) == 1
    assert "needs exactly one line" in capsys.readouterr().err
    assert readme.read_text() == "# top\n"
    assert not out.exists()


def test_garbled_input_leaves_the_old_table(configuration, tmp_path, capsys):
    out = tmp_path / "results.rst"
    out.write_text("old table\n")
    assert run_main(configuration, tmp_path, "results_garbled_value.csv", "--out", str(out), "--readme", "") == 1
    assert "is not a number" in capsys.readouterr().err
    assert out.read_text() == "old table\n"


def test_input_is_never_overwritten(configuration, tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_bytes(open(case("results_known.csv"), "rb").read())
    pending = tmp_path / "pending"
    pending.write_text("")
    status = make_results.main(["--run", "a run", "--configuration", f"legato={configuration}",
                                "--values", f"legato={values}", "--pending", str(pending),
                                "--out", str(values), "--readme", ""])
    assert status == 1
    assert "is an input of this run" in capsys.readouterr().err
    assert values.read_bytes() == open(case("results_known.csv"), "rb").read()


def test_empty_run_name_fails(configuration, tmp_path, capsys):
    status = make_results.main(["--run", " ", "--configuration", f"legato={configuration}",
                                "--out", str(tmp_path / "results.rst"), "--readme", ""])
    assert status == 1
    assert "--run is empty" in capsys.readouterr().err


def test_project_configurations_are_read(monkeypatch):
    # includes are relative to the project's root, as signoff reads them
    monkeypatch.chdir(ROOT)
    for name in make_results.CONFIGURATIONS:
        corners, rows = make_results.read_configuration(name, os.path.join("signoff", f"{name}.toml"))
        assert corners == ["typ", "slow", "cold", "fast"]
        found = make_results.read_values(case("results_header_only.csv"), rows, corners)
        _, lines = make_results.table(rows, found, corners, [])
        assert len(lines) == len(rows) > 0
        assert all(line[-1].endswith("no figure") for line in lines)


# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
import numpy as np  # noqa: E402

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


def test_last_ratio_of_one_stage():
    # x1 = G x0 - (G-1) r y1 is uniform on (-(G-1) r, 1 - (G-1) r ... G - (G-1) r) for
    # x0 uniform on +/-1, so E|x1| = ((G-1)^2 r^2 + (G - (G-1) r)^2) / (2 G)
    gain, reference = 1.85, 1.03
    step = (gain - 1) * reference
    expected = (step**2 + (gain - step) ** 2) / (2 * gain) / step
    inputs = np.linspace(-1, 1, 200001)
    assert plots.last_ratio(inputs, gain, reference, decisions=2) == pytest.approx(expected, abs=1e-4)


def test_nominal_weights_are_radix_with_the_last_ratio():
    inputs = np.linspace(-1, 1, 20001)
    weights = plots.nominal_weights(inputs)
    assert len(weights) == 12
    assert weights[:11] == pytest.approx(1.85 ** -np.arange(11.0), rel=1e-12)
    assert weights[11] / weights[10] == pytest.approx(plots.last_ratio(inputs), rel=1e-12)
    assert 0.44 < weights[11] / weights[10] < 0.47


def test_nominal_weights_reconstruct_the_ideal_loop():
    inputs = np.linspace(-1, 1, 20001)
    decisions, _ = plots.ideal_decisions(inputs)
    words = decisions @ plots.nominal_weights(inputs) * (1.85 - 1) * 1.03 / 1.85
    assert np.max(np.abs(words - inputs)) < 1.85**-11


def test_corner_values_in_corner_order(configuration):
    chosen = plots.corner_values(configuration, case("results_known.csv"))
    _, gain = chosen["gain"]
    assert list(gain) == ["typ", "slow", "fast"]
    assert gain["typ"] == [1.8497, 1.8495]
    _, settling = chosen["settling"]
    assert settling["slow"] == [0.0104]


def test_corner_plot_needs_every_corner(configuration):
    with pytest.raises(PlotError, match="row gain has no value at slow, fast"):
        plots.corner_values(configuration, case("results_order_inner_first.csv"))


def test_corner_plot_needs_its_values(configuration, tmp_path, capsys):
    status = plots.main(["corners", "--values", case("results_not_there.csv"),
                         "--configuration", configuration, "--run", "a run", "--out", str(tmp_path / "corners.png")])
    assert status == 1
    assert "no such values file" in capsys.readouterr().err


def test_plot_never_overwrites_its_input(configuration, tmp_path, capsys):
    values = tmp_path / "values.png"
    values.write_text("row,where,value,unit,netlist\n")
    status = plots.main(["corners", "--values", str(values), "--configuration", configuration,
                         "--run", "a run", "--out", str(values)])
    assert status == 1
    assert "is an input of this plot" in capsys.readouterr().err
    assert values.read_text() == "row,where,value,unit,netlist\n"
