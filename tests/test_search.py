# ==============================================================================
# test_search.py  tests of the calibration search runner
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from retap import search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "retap.search", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# ------------------------------------------------------------------ known answers

def test_target_counts_of_the_channel_plan():
    assert search.target_count(3.45e9) == 2938
    assert search.target_count(4.05e9) == 3449
    assert search.target_count(4.65e9) == 3960


def test_centre_frequency_follows_the_bank():
    params = {f"td0_{r}": 100.0 + r for r in range(4)}
    params.update({f"k{i}": 0.01 * 2 ** i for i in range(7)})
    assert search.centre_frequency(params, 0, 0) == pytest.approx(5.0e9, rel=1e-12)
    assert search.centre_frequency(params, 2, 0b0000101) == pytest.approx(1 / (2 * 102e-12 * 1.05), rel=1e-12)
    assert search.centre_frequency(params, 1, 127) < search.centre_frequency(params, 1, 126)


def test_known_answer(tmp_path):
    # RANGE 1 at code 64 lands exactly on TARGET, and each neighbour is 7 counts away.
    done = run_command("--params", CASES / "line_known_4p05.txt", "--fc", "4.05e9", "--work", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["target"] == 3449
    assert values["range"] == 1
    assert values["code"] == 64
    assert values["status"] == 0
    assert abs(values["count"] - 3449) <= 1
    assert abs(values["fc_err_ppm"]) < 100
    assert values["fc_hz"] == pytest.approx(4.05e9, rel=1e-4)


def test_out_of_reach_is_printed_not_an_error(tmp_path):
    done = run_command("--params", CASES / "line_ch1_tt.txt", "--fc", "5.5e9", "--work", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert (values["status"], values["range"], values["code"]) == (3, 3, 0)


def test_dead_ring_is_printed(tmp_path):
    done = run_command("--params", CASES / "line_ch1_tt.txt", "--fc", "4.05e9", "--work", tmp_path, "--dead")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["status"] == 1


# ------------------------------------------------------------------ bad inputs

def test_missing_parameter_file_fails(tmp_path):
    done = run_command("--params", tmp_path / "absent.txt", "--fc", "4.05e9", "--work", tmp_path)
    assert done.returncode != 0
    assert "cannot read parameter file" in done.stderr
    assert "code =" not in done.stdout


@pytest.mark.parametrize("name, message", [
    ("missing", "missing k6"),
    ("word", "has no number"),
    ("suffix", "has no number"),
    ("extra", "expected 'name value'"),
    ("unknown", "unknown name 'k7'"),
    ("twice", "td0_2 given twice"),
    ("negative", "td0_0 = -120.0 is out of range"),
])
def test_garbled_parameter_file_fails(name, message):
    with pytest.raises(search.SearchError, match=message):
        search.read_params(CASES / f"line_bad_{name}.txt")


def test_garbled_parameter_file_fails_on_the_command_line(tmp_path):
    done = run_command("--params", CASES / "line_bad_word.txt", "--fc", "4.05e9", "--work", tmp_path)
    assert done.returncode != 0
    assert "has no number" in done.stderr


@pytest.mark.parametrize("name", ["missing", "word", "suffix", "extra", "unknown", "twice", "negative"])
def test_model_rejects_garbled_file_too(tmp_path, name):
    image = search.build(tmp_path)
    with pytest.raises(search.SearchError, match="retap_line"):
        search.simulate(image, CASES / f"line_bad_{name}.txt", 3449, tmp_path)


def test_build_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "SOURCES", ("model/absent.sv",))
    with pytest.raises(search.SearchError, match="iverilog failed"):
        search.build(tmp_path)


def test_time_out_by_cycle_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "MAX_CYCLES", 1000)
    image = search.build(tmp_path)
    with pytest.raises(search.SearchError, match="no DONE within 1000 CLK cycles"):
        search.simulate(image, CASES / "line_ch1_tt.txt", 3449, tmp_path)
