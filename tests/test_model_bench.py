import os
from pathlib import Path

import numpy as np
import pytest

from furdrv import model_bench

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, header, columns):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


# settle deck

def test_settle_deck_takes_the_corner_and_the_netlist(tmp_path):
    deck = model_bench.settle_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert f'.include "{tmp_path / "cells.spice"}"' in deck
    assert deck.index("header.spice") < deck.index("cells.spice") < deck.index("ip/furdrv.spice")
    assert f'.include "{ROOT / "benches/kickback.spice"}"' in deck
    # the core comes from signoff's netlist, and the supply from the header
    assert "furdrv_core.spice" not in deck
    assert ".param vdd" not in deck
    assert "wrdata settle.txt v_diff track" in deck


def test_settle_deck_refuses_a_changed_bench(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    text = (ROOT / "benches/settle.sp").read_text().replace(".include kickback.spice", ".include kick.spice")
    (root / "benches/settle.sp").write_text(text)
    with pytest.raises(model_bench.BenchError, match="no longer has .include kickback.spice"):
        model_bench.settle_deck(tmp_path / "header.spice", tmp_path / "cells.spice", root)


# block figures

def test_closed_loop_of_one_pole(tmp_path):
    # 0.99 with its pole at 20 MHz
    frequency = np.logspace(3, 9, 301)
    response = 0.99 / (1 + 1j * frequency / 20e6)
    write_table(tmp_path / "ac.txt", ["frequency", "h", "h"], [frequency, response.real, response.imag])
    gain, bandwidth = model_bench.closed_loop(tmp_path)
    assert gain == pytest.approx(0.99, rel=1e-6)
    assert bandwidth == pytest.approx(20e6, rel=0.01)


def test_closed_loop_needs_its_corner(tmp_path):
    frequency = np.logspace(3, 6, 31)
    response = 0.99 / (1 + 1j * frequency / 20e6)
    write_table(tmp_path / "ac.txt", ["frequency", "h", "h"], [frequency, response.real, response.imag])
    with pytest.raises(model_bench.BenchError, match="never falls 3 dB"):
        model_bench.closed_loop(tmp_path)


def test_slew_current_takes_the_sourcing_side(tmp_path):
    time = np.linspace(0, 60e-9, 61)
    sinking = -400e-6 * np.exp(-time / 10e-9)
    sourcing = 160e-6 * (time > 6e-9) * (time < 30e-9)
    write_table(tmp_path / "slew.txt", ["time", "sourced_p", "sourced_n"], [time, sinking, sourcing])
    assert model_bench.slew_current(tmp_path) == pytest.approx(160e-6)
    write_table(tmp_path / "slew.txt", ["time", "sourced_p", "sourced_n"], [time, sourcing, sinking])
    assert model_bench.slew_current(tmp_path) == pytest.approx(160e-6)


def test_noise_density_between_points(tmp_path):
    frequency = np.array([1e5, 1e6, 1e7])
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, [40e-9, 38e-9, 20e-9]])
    assert model_bench.density_at(tmp_path, 1e6) == pytest.approx(38e-9)
    with pytest.raises(model_bench.BenchError, match="does not reach"):
        model_bench.density_at(tmp_path, 1e8)


@pytest.mark.parametrize("printed, message", [
    ({}, "printed 0 times"),
    ({"gain": ["0.99", "0.98"]}, "printed 2 times"),
    ({"gain": ["0.99x"]}, "not a number"),
    ({"gain": ["nan"]}, "not finite"),
])
def test_read_refuses_what_is_not_one_number(printed, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read(printed, "gain", "ac")


def test_read_takes_one_number():
    assert model_bench.read({"gain": ["9.8998e-01"]}, "gain", "ac") == pytest.approx(0.98998)


# batch runs

FAKE = """#!/bin/sh
case "$(cat "$2")" in
  *dies*) echo "doAnalyses: Too many iterations without convergence"; exit 1 ;;
  *aborted*) echo "tran simulation(s) aborted"; exit 0 ;;
  *) echo "r_filter = 1.8267e+03"; exit 0 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return tmp_path


def test_simulate_reads_what_the_deck_printed(fake_ngspice):
    printed = model_bench.simulate(fake_ngspice, "passives", "* passives\n")
    assert model_bench.read(printed, "r_filter", "passives") == pytest.approx(1826.7)
    assert (fake_ngspice / "passives.log").read_text().startswith("r_filter")


@pytest.mark.parametrize("deck, message", [
    ("* dies\n", "exited with 1"),
    ("* aborted\n", "simulation\\(s\\) aborted"),
])
def test_simulate_refuses_a_failed_run(fake_ngspice, deck, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.simulate(fake_ngspice, "slew", deck)
