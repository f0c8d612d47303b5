# ============================================================================
# test_model.py    loop model, record bench and logic bench script
# ============================================================================
import math
import os
import resource
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import synthetic_adc  # noqa: E402
from model import logic_bench, run_model  # noqa: E402
from model.run_model import ModelError  # noqa: E402

IDEAL = synthetic_adc.MODEL_IDEAL
# unequal arrays, so a swap of A and B shows
SKEWED = dict(IDEAL, gain_a=1.82, gain_b=1.88, ref_step_a=0.85, ref_step_b=0.90,
              offset_a=0.011, offset_b=-0.007, transfer_gain=0.99, transfer_offset=0.01,
              comp_offset=0.02)
NOMINAL_WEIGHTS = np.array([32768, 17712, 9574, 5175, 2797, 1512, 817, 442, 239, 129, 70, 38])

INPUT_SEED = 1201
NOISE_SEED = 3407
OTHER_NOISE_SEED = 3408
SIGMA = 0.01


def straight_decisions(vin, parameters, swap=False):
    """y1 to y12 of x0 = g0 vin + e0 and x' = G x - R y + e, B amplifying x1."""
    p = parameters
    arrays = [(p["gain_b"], p["ref_step_b"], p["offset_b"]), (p["gain_a"], p["ref_step_a"], p["offset_a"])]
    if swap:
        arrays.reverse()
    x = p["transfer_gain"] * vin + p["transfer_offset"]
    decisions = []
    for k in range(12):
        y = 1.0 if x + p["comp_offset"] >= 0.0 else -1.0
        decisions.append(int(y))
        gain, step, offset = arrays[k % 2]
        x = gain * x - step * y + offset
    return decisions


def sample_inputs():
    rng = np.random.default_rng(INPUT_SEED)
    edges = [1.0, -1.0, 0.0, 0.5, -0.5, 1e-9, -1e-9, 0.999, -0.999]
    return np.concatenate([edges, rng.uniform(-1.0, 1.0, 55)])


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return run_model.compile_bench(str(tmp_path_factory.mktemp("record_bench")))


@pytest.fixture
def work(image):
    return os.path.dirname(image)


def share_up(decisions, column):
    return float(np.mean(decisions[:, column] == 1))


# ----------------------------------------------------------------------------
# Model against its equations
# ----------------------------------------------------------------------------
def test_ideal_decisions_follow_the_equations(tmp_path):
    inputs = sample_inputs()
    decisions, words = run_model.run(IDEAL, inputs, NOISE_SEED, str(tmp_path))
    expected = np.array([straight_decisions(vin, IDEAL) for vin in inputs])
    assert decisions.shape == (len(inputs), 12)
    np.testing.assert_array_equal(decisions, expected)
    np.testing.assert_array_equal(words * 2**15, expected @ NOMINAL_WEIGHTS)


def test_unequal_arrays_follow_the_equations(image, work):
    inputs = sample_inputs()
    decisions, _ = run_model.run_bench(image, work, SKEWED, inputs, NOISE_SEED)
    expected = np.array([straight_decisions(vin, SKEWED) for vin in inputs])
    swapped = np.array([straight_decisions(vin, SKEWED, swap=True) for vin in inputs])
    np.testing.assert_array_equal(decisions, expected)
    assert np.any(decisions != swapped)


def test_inverted_reference_step_changes_the_decisions(image, work):
    inputs = sample_inputs()
    inverted = dict(IDEAL, ref_step_a=-IDEAL["ref_step_a"], ref_step_b=-IDEAL["ref_step_b"])
    decisions, _ = run_model.run_bench(image, work, inverted, inputs, NOISE_SEED)
    ideal = np.array([straight_decisions(vin, IDEAL) for vin in inputs])
    changed = np.mean(np.any(decisions != ideal, axis=1))
    assert changed > 0.9


def test_4096_conversions_take_well_under_a_minute(image, work):
    inputs = np.random.default_rng(INPUT_SEED).uniform(-1.0, 1.0, 4096)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    decisions, words = run_model.run_bench(image, work, IDEAL, inputs, NOISE_SEED)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    assert decisions.shape == (4096, 12) and words.shape == (4096,)
    assert seconds < 30


# ----------------------------------------------------------------------------
# Noise and offset
# ----------------------------------------------------------------------------
# With the mean one sigma above the threshold, 84.1% of decisions are +1.
# Twice or half the noise gives 69.1% or 97.7%, and a flipped sign 15.9%.
ONE_SIGMA_SHARE = 0.5 * (1 + math.erf(1 / math.sqrt(2)))
NOISY_CONVERSIONS = 600


def noisy_share(image, work, parameters, vin, column):
    inputs = np.full(NOISY_CONVERSIONS, vin)
    decisions, _ = run_model.run_bench(image, work, parameters, inputs, NOISE_SEED)
    return share_up(decisions, column)


def test_comparator_noise_and_offset(image, work):
    parameters = dict(IDEAL, comp_noise=SIGMA, comp_offset=SIGMA)
    assert noisy_share(image, work, parameters, 0.0, 0) == pytest.approx(ONE_SIGMA_SHARE, abs=0.05)


def test_transfer_noise(image, work):
    parameters = dict(IDEAL, transfer_noise=SIGMA)
    assert noisy_share(image, work, parameters, SIGMA, 0) == pytest.approx(ONE_SIGMA_SHARE, abs=0.05)


def test_sample_noise(image, work):
    parameters = dict(IDEAL, sample_noise=SIGMA)
    assert noisy_share(image, work, parameters, SIGMA, 0) == pytest.approx(ONE_SIGMA_SHARE, abs=0.05)


def test_stage_noise(image, work):
    # x0 well above zero, so y1 = +1 and x1 = G x0 - R = one sigma
    parameters = dict(IDEAL, stage_noise=SIGMA)
    vin = (IDEAL["ref_step_b"] + SIGMA) / IDEAL["gain_b"]
    assert noisy_share(image, work, parameters, vin, 1) == pytest.approx(ONE_SIGMA_SHARE, abs=0.05)


def test_noise_follows_the_seed(image, work):
    parameters = dict(IDEAL, comp_noise=SIGMA)
    inputs = np.zeros(200)
    first, _ = run_model.run_bench(image, work, parameters, inputs, NOISE_SEED)
    again, _ = run_model.run_bench(image, work, parameters, inputs, NOISE_SEED)
    other, _ = run_model.run_bench(image, work, parameters, inputs, OTHER_NOISE_SEED)
    np.testing.assert_array_equal(first, again)
    assert np.any(first != other)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_parameter_is_named(image, work):
    parameters = dict(IDEAL)
    del parameters["comp_noise"]
    with pytest.raises(ModelError, match="comp_noise"):
        run_model.run_bench(image, work, parameters, [0.1], NOISE_SEED)


def test_unknown_parameter_is_named(image, work):
    with pytest.raises(ModelError, match="gain_c"):
        run_model.run_bench(image, work, dict(IDEAL, gain_c=1.8), [0.1], NOISE_SEED)


@pytest.mark.parametrize("name, value", [("gain_a", float("nan")), ("stage_noise", -1e-4), ("offset_b", "0.1")])
def test_bad_parameter_values(image, work, name, value):
    with pytest.raises(ModelError, match=name):
        run_model.run_bench(image, work, dict(IDEAL, **{name: value}), [0.1], NOISE_SEED)


@pytest.mark.parametrize("inputs", [[], [0.1, float("inf")], [[0.1, 0.2]], ["a"]])
def test_bad_inputs(image, work, inputs):
    with pytest.raises(ModelError):
        run_model.run_bench(image, work, IDEAL, inputs, NOISE_SEED)


@pytest.mark.parametrize("seed", [-1, 2**31, 1.5, True])
def test_bad_seed(image, work, seed):
    with pytest.raises(ModelError, match="seed"):
        run_model.run_bench(image, work, IDEAL, [0.1], seed)


def test_bench_refuses_a_missing_plusarg(image, work):
    plusargs = [f"+{name}={value!r}" for name, value in IDEAL.items() if name != "stage_noise"]
    inputs = os.path.join(work, "one_input.txt")
    with open(inputs, "w") as stream:
        stream.write("0.1\n")
    result = subprocess.run([run_model.VVP, "-n", image, "+seed=1", f"+inputs={inputs}",
                             f"+decisions={work}/d.txt", f"+words={work}/w.txt"] + plusargs,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "stage_noise" in result.stdout + result.stderr


def test_failed_compile_is_reported(tmp_path):
    with pytest.raises(ModelError, match="did not compile"):
        run_model.compile_bench(str(tmp_path / "work"), root=str(tmp_path))


def test_failed_run_is_reported(image, work, monkeypatch):
    monkeypatch.setattr(run_model, "VVP", "false")
    with pytest.raises(ModelError, match="failed"):
        run_model.run_bench(image, work, IDEAL, [0.1], NOISE_SEED)


def test_short_record_is_refused(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("+1 -1 +1 -1 +1 -1 +1 -1 +1 -1 +1 -1\n" * 3)
    assert run_model.read_decisions(str(path), 3).shape == (3, 12)
    with pytest.raises(ModelError, match="3 conversions, expected 4"):
        run_model.read_decisions(str(path), 4)


@pytest.mark.parametrize("line", ["+1 -1 +1 -1 +1 -1 +1 -1 +1 -1 +1 0",
                                  "+1 -1 +1 -1 +1 -1 +1 -1 +1 -1 +1",
                                  "+1 -1 +1 -1 +1 -1 +1 -1 +1 -1 +1 +2"])
def test_garbled_record_is_refused(tmp_path, line):
    path = tmp_path / "garbled.txt"
    path.write_text(line + "\n")
    with pytest.raises(ModelError, match="garbled.txt:1"):
        run_model.read_decisions(str(path), 1)


def test_words_are_read_as_fractions(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("32768\n-16384\n")
    np.testing.assert_array_equal(run_model.read_words(str(path), 2), [1.0, -0.5])
    with pytest.raises(ModelError, match="2 words, expected 3"):
        run_model.read_words(str(path), 3)
    path.write_text("32768\n0x10\n")
    with pytest.raises(ModelError, match="not a word"):
        run_model.read_words(str(path), 2)


def test_command_line(tmp_path, capsys):
    parameters = tmp_path / "loop.toml"
    parameters.write_text("".join(f"{name} = {value!r}\n" for name, value in IDEAL.items()))
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.25\n-0.6\n")
    work = tmp_path / "work"
    assert run_model.main(["--parameters", str(parameters), "--inputs", str(inputs),
                           "--seed", "7", "--work", str(work)]) == 0
    assert "conversions = 2" in capsys.readouterr().out
    record = (work / run_model.RECORD).read_text().splitlines()
    assert record[0].split() == [f"{y:+d}" for y in straight_decisions(0.25, IDEAL)]

    # an input in the place of a file that the run writes is never overwritten
    clash = work / run_model.INPUTS
    clash.write_text("0.5\n")
    assert run_model.main(["--parameters", str(parameters), "--inputs", str(clash),
                           "--seed", "7", "--work", str(work)]) == 1
    assert clash.read_text() == "0.5\n"


# ----------------------------------------------------------------------------
# Logic bench figures
# ----------------------------------------------------------------------------
def test_figures_are_read():
    text = "checks = 6274\nconversions = 240\nfailures = 3\nreset_unknowns = 0\n"
    assert logic_bench.read_figures(text, "rtl run") == {"failures": 3, "reset_unknowns": 0}


@pytest.mark.parametrize("text, message", [
    ("failures = 0\n", "no line 'reset_unknowns = N'"),
    ("reset_unknowns = 0\n", "no line 'failures = N'"),
    ("failures = x\nreset_unknowns = 0\n", "not a count"),
    ("failures = -1\nreset_unknowns = 0\n", "not a count"),
    ("failures = 0\nfailures = 0\nreset_unknowns = 0\n", "printed twice"),
    ("", "no line"),
])
def test_bad_figures_are_refused(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.read_figures(text, "rtl run")


@pytest.mark.parametrize("order", [("rtl", "gates"), ("gates", "rtl")])
def test_failures_add_and_unknowns_take_the_worst(order):
    figures = {"rtl": {"failures": 2, "reset_unknowns": 5}, "gates": {"failures": 1, "reset_unknowns": 9}}
    runs = {name: figures[name] for name in order}
    assert logic_bench.combined(runs) == {"failures": 3, "reset_unknowns": 9}
    figures["rtl"]["reset_unknowns"] = 11
    assert logic_bench.combined(runs) == {"failures": 3, "reset_unknowns": 11}


def test_error_status_needs_a_counted_failure():
    text = "failures = 0\nreset_unknowns = 0\n"
    assert logic_bench.verdict(0, text, "rtl run") == {"failures": 0, "reset_unknowns": 0}
    with pytest.raises(logic_bench.BenchError, match="exit status 1"):
        logic_bench.verdict(1, text, "rtl run")
    assert logic_bench.verdict(1, "failures = 4\nreset_unknowns = 0\n", "rtl run")["failures"] == 4
    with pytest.raises(logic_bench.BenchError, match="no run"):
        logic_bench.combined({})
