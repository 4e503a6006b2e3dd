import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "post"
FILES = {
    "settle": ["settle.txt"],
    "thd": ["thd.txt"],
    "thd_nyquist": ["thd.txt"],
    "function": ["function.txt", "resistors.txt"],
    "stb": ["stb.txt"],
    "noise": ["noise_parts.txt"],
    "wakeup": ["wake.txt"],
    "overload": ["overload.txt"],
}


def stage(case, kind, folder):
    """Copy a case's files for one kind without their provenance line, as the deck would leave them."""
    for name in FILES[kind]:
        source = CASES / case / name
        if source.exists():
            text = source.read_text()
            assert text.startswith("# written by"), f"{source} lacks its provenance line"
            (folder / name).write_text(text.split("\n", 1)[1])
    return folder


def post(kind, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "furdrv.post", kind], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


@pytest.mark.parametrize("kind, expected", [
    # 0.32 exp(-6.25) + 20 x (0.25 - 2) us = 582.75 uV
    ("settle", {"error_uv": (582.75, 0.3)}),
    # 10 log10(1e-8 + 1e-9) = -79.586 dBc
    ("thd", {"thd_dbc": (-79.586, 0.01)}),
    # ideal -5000 / 5050 = -0.990099; 100 x |0.985 / 0.990099 - 1| = 0.5150 %
    ("function", {"gain_error_pct": (0.5150, 0.001), "gain": (-0.985, 1e-6)}),
    # 180 - atan(30000) - 30 = 60.002 deg at 30 MHz, read from 20 points a decade; below the
    # crossover the phase above -180 deg is least at the last point, 28.18 MHz: 180 - atan(28184) - atan(0.5425) = 61.52 deg
    ("stb", {"pm_deg": (60.0, 0.02), "f_unity_mhz": (30.0, 0.03), "lead_below_deg": (61.52, 0.01)}),
    # resistors: sqrt(30^2 + 30^2 + 8^2 + 6^2) = 43.59 uV; feedback 42.43, filter 10 uV; the thermal
    # part of a unit and the transistor are left out
    ("noise", {"vn_resistors_uv": (43.589, 0.001), "vn_fbnet_uv": (42.426, 0.001), "vn_filter_uv": (10.0, 0.001)}),
    # from the edge's middle at 1.0005 us: 0.3 ln(40) - 0.0005 = 1.1062 us for the common mode,
    # 0.2 ln(0.8 / 390e-6) - 0.0005 = 1.5247 us for the differential
    ("wakeup", {"wake_us": (1.5247, 0.002), "wake_cm_us": (1.1062, 0.002), "wake_dm_us": (1.5247, 0.002)}),
    # 50 ln(1.2 / 390e-6) = 401.6 ns; the first sample, 0.5 ns after the release, holds
    # 60 exp(-0.5/20) - 15 exp(-0.5/400) (1 - exp(-0.5/20)) = 58.15 mV; the swing back,
    # 15 exp(-t/400) (1 - exp(-t/20)) - 60 exp(-t/20), peaks at 11.21 mV near 96 ns
    ("overload", {"recovery_ns": (401.6, 0.5), "cm_excursion_mv": (58.15, 0.01), "cm_rebound_mv": (11.21, 0.01)}),
])
def test_good_file(tmp_path, kind, expected):
    code, figures, error = post(kind, stage("good", kind, tmp_path))
    assert code == 0, error
    assert list(figures) == list(expected)
    for name, (value, tolerance) in expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance)


def test_nyquist_record(tmp_path):
    # 10 log10(1e-8 + 1e-9) = -79.586 dBc; read as 7 periods, the record has no fundamental where it looks
    folder = stage("nyquist", "thd_nyquist", tmp_path)
    code, figures, error = post("thd_nyquist", folder)
    assert code == 0, error
    assert figures["thd_dbc"] == pytest.approx(-79.586, abs=0.01)
    code, figures, error = post("thd", folder)
    assert code != 0 or figures["thd_dbc"] > 0


def test_low_frequency_record_read_near_nyquist(tmp_path):
    code, figures, error = post("thd_nyquist", stage("good", "thd", tmp_path))
    assert code != 0 or figures["thd_dbc"] > 0


GARBLED = [(case, kind) for case in ("missing_column", "text_in_number", "empty") for kind in FILES
           if (CASES / case / FILES[kind][0]).exists()]
GARBLED += [("settle_late", "wakeup"),
            ("quiet", "noise"), ("short", "noise"), ("short", "thd"), ("short", "thd_nyquist"), ("short", "function"), ("no_resistors", "function"), ("nothing", "settle")]


@pytest.mark.parametrize("case, kind", GARBLED)
def test_garbled_file_fails(tmp_path, case, kind):
    code, figures, error = post(kind, stage(case, kind, tmp_path))
    assert code != 0
    assert figures == {}
    assert error.startswith(f"post {kind}: ") and len(error.strip().splitlines()) == 1


def test_without_folder_or_kind():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "furdrv.post", "settle"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
    done = subprocess.run([sys.executable, "-m", "furdrv.post", "ripple"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "usage" in done.stderr
