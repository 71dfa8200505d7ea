import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def post(*arguments, signoff_dir=CASES, extra_environment=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    environment.update(extra_environment or {})
    return subprocess.run(
        [sys.executable, "-m", "pemlin.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def two_pole_margin(dc_gain, p1, p2):
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


# Figures from the generated cases

def test_thd_of_output_difference():
    printed = figures(post("thd", "thd_channel.dat"))
    assert list(printed) == ["thd_db", "vout_vpp"]
    assert printed["thd_db"] == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.05)
    assert printed["vout_vpp"] == pytest.approx(1.0, abs=0.002)


def test_thd_name_and_window_options():
    printed = figures(post("thd", "thd_channel.dat", "--settle", "1.2", "--periods", "3", "--name", "thd_late_db"))
    assert printed["thd_late_db"] == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.05)


def test_improvement_of_reference_over_pemlin():
    printed = figures(post("improvement", "thd_pair.dat"))
    assert printed["vout_vpp"] == pytest.approx(1.0, abs=0.002)
    assert printed["vout_reference_vpp"] == pytest.approx(1.0, abs=0.002)
    assert printed["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert printed["thd_reference_db"] == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert printed["improvement_db"] == pytest.approx(40 + 20 * math.log10(0.03), abs=0.05)


def test_improvement_needs_two_vectors():
    result = post("improvement", "sinad_tone.dat")
    assert result.returncode == 1 and result.stdout == ""


def test_sinad_of_one_output():
    printed = figures(post("sinad", "sinad_tone.dat"))
    assert printed == {"sinad_db": pytest.approx(-10 * math.log10(1e-4 + 9e-6), abs=0.05)}


def test_match_of_two_high_pass_corners():
    printed = figures(post("match", "ac_pair.dat"))
    assert list(printed) == ["fhp_hz", "fhp_reference_hz", "fhp_ratio"]
    assert printed["fhp_hz"] == pytest.approx(0.3, rel=0.01)
    assert printed["fhp_reference_hz"] == pytest.approx(0.36, rel=0.01)
    assert printed["fhp_ratio"] == pytest.approx(1.2, rel=0.01)


def test_match_needs_two_vectors():
    result = post("match", "ac_single.dat")
    assert result.returncode == 1
    assert "match needs 2 vectors" in result.stderr


def test_corners_of_output_difference():
    printed = figures(post("corners", "ac_channel.dat"))
    assert list(printed) == ["gain_10hz_db", "fhp_hz", "flp_hz"]
    assert printed["gain_10hz_db"] == pytest.approx(40, abs=0.01)
    assert printed["fhp_hz"] == pytest.approx(0.3, rel=0.01)
    assert printed["flp_hz"] == pytest.approx(4000, rel=0.01)


def test_corners_of_one_output_and_other_reference():
    printed = figures(post("corners", "ac_single.dat", "--ref", "100"))
    assert list(printed) == ["gain_100hz_db", "fhp_hz", "flp_hz"]
    assert printed["fhp_hz"] == pytest.approx(0.3, rel=0.01)
    assert printed["flp_hz"] == pytest.approx(4000, rel=0.01)


def test_margin():
    printed = figures(post("margin", "loop_gain.dat", "--name", "pm_cm_deg"))
    assert printed == {"pm_cm_deg": pytest.approx(two_pole_margin(1000, 10, 1e4), abs=0.5)}


def test_settle():
    expected = 1e3 * (6e-3 * math.log(12) - 0.9e-3)
    assert figures(post("settle", "powerup.dat")) == {"settle_ms": pytest.approx(expected, rel=1e-3)}
    assert figures(post("settle", "powerup.dat", "--vdd", "1.8")) == {"settle_ms": pytest.approx(expected, rel=1e-3)}


def test_settle_supply_follows_corner():
    # The case's supply ends at 1.8 V, so a 1.62 V corner puts 90 % at 1.458 / 1.8 ms.
    expected = 1e3 * (6e-3 * math.log(12) - 1.458e-3 / 1.8)
    result = post("settle", "powerup.dat", extra_environment={"SIGNOFF_VDD": "1.62"})
    assert figures(result) == {"settle_ms": pytest.approx(expected, rel=1e-3)}


def test_recovery_and_ripple():
    # The slower output is within 10 mV after 0.2 ms ln(20); the ripple is 1 mV peak to peak.
    printed = figures(post("recovery", "cm_recovery.dat", "--release", "0.006", "--stop", "0.03"))
    assert list(printed) == ["recovery_ms", "ripple_mv"]
    assert printed["recovery_ms"] == pytest.approx(0.2 * math.log(20), abs=0.01)
    assert printed["ripple_mv"] == pytest.approx(1.0, abs=0.01)


def test_absolute_path_without_signoff_dir():
    printed = figures(post("margin", str(CASES / "loop_gain.dat"), signoff_dir=None))
    assert "pm_dm_deg" in printed


# Failures print nothing and exit 1

FAILURES = {
    "missing file": ["thd", "missing.dat"],
    "empty file": ["thd", "empty.dat"],
    "header only": ["thd", "header_only.dat"],
    "no header": ["thd", "no_header.dat"],
    "truncated row": ["thd", "truncated.dat"],
    "text in field": ["thd", "text_field.dat"],
    "nan in field": ["sinad", "nan_field.dat"],
    "scale backwards": ["thd", "backwards.dat"],
    "row too wide": ["thd", "wide_row.dat"],
    "thd of a sweep": ["thd", "ac_channel.dat"],
    "thd of three vectors": ["thd", "powerup.dat"],
    "corners of a transient": ["corners", "thd_channel.dat"],
    "margin of two vectors": ["margin", "ac_channel.dat"],
    "settle of two vectors": ["settle", "thd_channel.dat"],
    "recovery of three vectors": ["recovery", "powerup.dat", "--release", "0.01", "--stop", "0.1"],
    "recovery without release": ["recovery", "cm_recovery.dat", "--stop", "0.03"],
    "recovery past the record": ["recovery", "cm_recovery.dat", "--release", "0.006", "--stop", "0.05"],
    "record too short": ["thd", "thd_channel.dat", "--settle", "1.5"],
    "partial period": ["sinad", "sinad_tone.dat", "--stop", "1.55"],
    "reference outside sweep": ["corners", "ac_channel.dat", "--ref", "1e7"],
    "no upper edge": ["corners", "ac_channel.dat", "--ref", "1e-5"],
    "never settles": ["settle", "powerup.dat", "--before", "0.01"],
    "option not a number": ["thd", "thd_channel.dat", "--freq", "abc"],
    "nan option": ["thd", "thd_channel.dat", "--freq", "nan"],
    "unknown kind": ["noise", "thd_channel.dat"],
    "no file": ["thd"],
}


@pytest.mark.parametrize("arguments", FAILURES.values(), ids=FAILURES.keys())
def test_failure_exits_1_without_figure(arguments):
    result = post(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("pemlin.post: ")


def test_relative_file_is_not_found_without_signoff_dir():
    result = post("margin", "loop_gain.dat", signoff_dir=None)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_failure_names_the_file_and_line():
    result = post("thd", "text_field.dat")
    assert f"{CASES / 'text_field.dat'}:4:" in result.stderr
