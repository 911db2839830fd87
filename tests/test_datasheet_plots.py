# ============================================================================
# test_datasheet_plots.py    datasheet band figures from the sp bench data
# ============================================================================

import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASES  = ROOT / "tests" / "cases" / "datasheet"
LIMITS = ROOT / "signoff" / "rx_5g8.limits.toml"

IMAGES  = ["cps_5g8_n67_phase.png", "cps_5g8_n67_s21.png", "cps_5g8_n67_s11.png", "cps_5g8_n67_s22.png"]
CORNERS = ["typical", "slow", "fast", "res_wcs_cap_bcs", "res_bcs_cap_wcs"]

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def draw(runs, out, limits=LIMITS):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--limits", str(limits),
                           "--out", str(out), "--run", "test run"],
                          capture_output=True, text=True, timeout=120)


def good_copy(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "good", runs)
    return runs


def chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    found = []
    at = 8
    while at < len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        found.append((kind.decode("ascii"), data[at + 8:at + 8 + length]))
        at += 12 + length
    return found


# ---------------------------------------------------------------- good case

def test_good_case_draws_four_images(tmp_path):
    done = draw(CASES / "good", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(IMAGES)
    for name in IMAGES:
        found = chunks(tmp_path / "out" / name)
        width, height = struct.unpack(">II", found[0][1][:8])
        assert (found[0][0], width, height) == ("IHDR", 800, 500)


def test_images_hold_no_time_or_software(tmp_path):
    done = draw(CASES / "good", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    for name in IMAGES:
        for kind, body in chunks(tmp_path / "out" / name):
            assert kind != "tIME"
            if kind in ("tEXt", "iTXt", "zTXt"):
                assert body.split(b"\0")[0] not in (b"Software", b"Creation Time", b"date:create")


def test_two_runs_give_the_same_bytes(tmp_path):
    first = draw(CASES / "good", tmp_path / "first")
    second = draw(CASES / "good", tmp_path / "second")
    assert first.returncode == 0 and second.returncode == 0
    for name in IMAGES:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_corners_come_from_the_limits_file():
    corners, limits = plots.read_limits(LIMITS)
    assert corners == CORNERS
    assert limits["phase_fn"] == {"min": -70, "max": -64}
    assert limits["s11_band"] == {"max": -10}


# ---------------------------------------------------------------- bad cases

def test_missing_corner_fails(tmp_path):
    runs = good_copy(tmp_path)
    shutil.rmtree(runs / "fast")
    done = draw(runs, tmp_path / "out")
    assert done.returncode == 1
    assert "corner fast has no run" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_file_fails(tmp_path):
    runs = good_copy(tmp_path)
    (runs / "res_wcs_cap_bcs" / "sp_data.txt").unlink()
    done = draw(runs, tmp_path / "out")
    assert done.returncode == 1
    assert "res_wcs_cap_bcs/sp_data.txt is missing" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("short_line",         "line 3 holds 4 values, not 5"),
    ("long_line",          "line 3 holds 6 values, not 5"),
    ("not_number",         "line 3 holds a value that is not a number"),
    ("nan",                "line 3 holds a value that is not a number"),
    ("not_rising",         "line 4: the frequency 5.8000000000e+09 does not rise"),
    ("repeated_frequency", "line 4: the frequency 5.8000000000e+09 does not rise"),
    ("columns_swapped",    "not the columns frequency s21_db s21_deg s11_db s22_db"),
    ("empty",              "line 1 is '', not the columns"),
    ("no_data",            "holds no data"),
    ("short_of_top",       "covers 4.93 to 6.669 GHz, short of the band"),
    ("short_of_bottom",    "covers 4.931 to 6.67 GHz, short of the band"),
])
def test_garbled_file_fails(tmp_path, case, message):
    runs = good_copy(tmp_path)
    shutil.copy(CASES / f"{case}.txt", runs / "slow" / "sp_data.txt")
    done = draw(runs, tmp_path / "out")
    assert done.returncode == 1
    assert message in done.stderr
    assert "slow/sp_data.txt" in done.stderr
    assert not (tmp_path / "out").exists()


def test_limits_without_a_row_fail(tmp_path):
    done = draw(CASES / "good", tmp_path / "out", limits=ROOT / "tests" / "cases" / "limits_no_s11.toml")
    assert done.returncode == 1
    assert "holds 0 rows phase_flat of cps_5g8_n67, not one" in done.stderr


def test_limits_file_missing_fails(tmp_path):
    done = draw(CASES / "good", tmp_path / "out", limits=tmp_path / "absent.limits.toml")
    assert done.returncode == 1
    assert "absent.limits.toml" in done.stderr


# ---------------------------------------------------------------- derived curves

def band(s21_db, s21_deg):
    count = len(s21_db)
    return {"frequency": np.linspace(4.93e9, 6.67e9, count), "s21_db": np.array(s21_db),
            "s21_deg": np.array(s21_deg)}


@pytest.mark.parametrize("s21, expected", [
    ([-5.0, -6.0, -7.0], [0.0, -1.0, -2.0]),
    ([-7.0, -6.0, -5.0], [-2.0, -1.0, 0.0]),
])
def test_s21_is_taken_from_its_band_peak_in_either_order(s21, expected):
    assert plots.below_peak(band(s21, [0.0] * 3)).tolist() == pytest.approx(expected)


@pytest.mark.parametrize("phase, expected", [
    ([-64.0, -66.0, -70.0], [2.0, 0.0, -4.0]),
    ([-70.0, -66.0, -64.0], [-4.0, 0.0, 2.0]),
])
def test_phase_is_taken_from_its_value_at_fn_in_either_order(phase, expected):
    # three points over the band put 5.8 GHz exactly in the middle
    assert plots.departure(band([0.0] * 3, phase)).tolist() == pytest.approx(expected)
