import math
import os
from pathlib import Path

import numpy as np
import pytest

from furdrv import model, model_bench

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, header, columns):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


# rerun decks

def test_settle_deck_takes_the_corner_and_the_netlist(tmp_path):
    deck = model_bench.bench_deck("settle", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert f'.include "{tmp_path / "cells.spice"}"' in deck
    assert deck.index("header.spice") < deck.index("cells.spice") < deck.index("ip/furdrv.spice")
    assert f'.include "{ROOT / "benches/kickback.spice"}"' in deck
    # the core comes from signoff's netlist, and the supply from the header
    assert "furdrv_core.spice" not in deck
    assert ".param vdd" not in deck
    assert "wrdata settle.txt v_diff track" in deck


def test_thd_deck_keeps_its_periods(tmp_path):
    deck = model_bench.bench_deck("thd_nyquist", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert ".param periods=31" in deck
    assert f'.include "{ROOT / "benches/thd_record.spice"}"' in deck
    assert "furdrv_core.spice" not in deck and ".param vdd" not in deck


def changed_bench(tmp_path, old, new):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    text = (ROOT / "benches/settle.sp").read_text().replace(old, new)
    (root / "benches/settle.sp").write_text(text)
    return root


def test_settle_deck_refuses_a_changed_bench(tmp_path):
    root = changed_bench(tmp_path, ".include kickback.spice", "* kick-back left out")
    with pytest.raises(model_bench.BenchError, match="no longer has .include kickback.spice"):
        model_bench.bench_deck("settle", tmp_path / "header.spice", tmp_path / "cells.spice", root)
    root = changed_bench(tmp_path / "other", ".include kickback.spice", ".include kick.spice")
    with pytest.raises(model_bench.BenchError, match="includes kick.spice, which the model bench can't place"):
        model_bench.bench_deck("settle", tmp_path / "header.spice", tmp_path / "cells.spice", root)


# block decks

def test_furdrv_probed_at_its_filter():
    text = model_bench.probed_furdrv()
    assert text.splitlines()[0].endswith("TRIM0 VOP VON")
    assert "vsensep VOP filter_p 0" in text and "vsensen VON filter_n 0" in text
    assert "xfilter filter_p filter_n OUTP OUTN VSS furdrv_filter" in text
    assert "xfilter VOP" not in text


def test_furdrv_probed_refuses_a_filter_elsewhere(tmp_path):
    (tmp_path / "ip").mkdir()
    text = (ROOT / "ip/furdrv.spice").read_text().replace("xfilter VOP VON", "xfilter VOP_F VON_F")
    (tmp_path / "ip/furdrv.spice").write_text(text)
    with pytest.raises(model_bench.BenchError, match="not on VOP and VON"):
        model_bench.probed_furdrv(tmp_path)


def test_passives_take_the_switch_at_each_voltage():
    control = model_bench.passives_control((0.5, 0.9, 1.3))
    for name in ("c_switch_500mv", "c_switch_900mv", "c_switch_1300mv", "r_switch_500mv", "r_switch_1300mv"):
        assert f"print {name}" in control
    assert "alter vsw dc=1.3" in control
    # 1 mV across the second switch, centred on each voltage
    assert "alter vron_a dc=0.9005" in control and "alter vron_b dc=0.8995" in control
    assert control.index("print c_filter c_dac c_switch_open c_fixture") < control.index("alter vsw")


# block figures

def write_loop(path, frequency, response, impedance):
    write_table(path / "ac.txt", ["frequency", "h", "h", "z", "z"],
                [frequency, response.real, response.imag, impedance.real, impedance.imag])


TANK = {"r_output": 0.4, "l_output": 3.9e-6, "r_output_open": 770.0, "c_output": 2.0e-12}


def test_closed_loop_of_one_pole(tmp_path):
    # 0.99 with its pole at 20 MHz
    frequency = np.logspace(3, 9, 301)
    response = 0.99 / (1 + 1j * frequency / 20e6)
    write_loop(tmp_path, frequency, response, model_bench.tank_impedance(frequency, **TANK))
    gain, bandwidth = model_bench.closed_loop(tmp_path)
    assert gain == pytest.approx(0.99, rel=1e-6)
    assert bandwidth == pytest.approx(20e6, rel=0.01)


def test_closed_loop_needs_its_corner(tmp_path):
    frequency = np.logspace(3, 6, 31)
    response = 0.99 / (1 + 1j * frequency / 20e6)
    write_loop(tmp_path, frequency, response, model_bench.tank_impedance(frequency, **TANK))
    with pytest.raises(model_bench.BenchError, match="never falls 3 dB"):
        model_bench.closed_loop(tmp_path)


def assert_tank(folder):
    """The bench's tank from folder's ac.txt is TANK, and strays under 1 % from the sweep."""
    tank, stray = model_bench.output_impedance(folder)
    assert tank["r_output"] == pytest.approx(0.4, rel=1e-3)
    assert tank["l_output"] == pytest.approx(3.9e-6, rel=1e-3)
    assert tank["r_output_open"] == pytest.approx(770, rel=0.01)
    assert tank["c_output"] == pytest.approx(2.0e-12, rel=0.01)
    assert stray < 0.01


def test_output_impedance_of_a_known_tank(tmp_path):
    # resonance at 1/(2 pi sqrt(3.9 uH x 2 pF)) = 57.0 MHz, inside the sweep
    frequency = np.logspace(3, 9, 301)
    write_loop(tmp_path, frequency, 0.99 / (1 + 1j * frequency / 20e6), model_bench.tank_impedance(frequency, **TANK))
    assert_tank(tmp_path)


def test_output_impedance_is_fitted_below_half_its_resonance(tmp_path):
    # the same tank, with everything above its 57.0 MHz resonance 30 % larger: the band below
    # 28.5 MHz and the resonance itself are unchanged, so the tank is too
    frequency = np.logspace(3, 9, 301)
    impedance = model_bench.tank_impedance(frequency, **TANK)
    impedance = np.where(frequency > 57.1e6, 1.3 * impedance, impedance)
    write_loop(tmp_path, frequency, 0.99 / (1 + 1j * frequency / 20e6), impedance)
    assert_tank(tmp_path)


def test_output_impedance_refuses_what_is_no_tank(tmp_path):
    frequency = np.logspace(3, 9, 301)
    response = 0.99 / (1 + 1j * frequency / 20e6)
    write_loop(tmp_path, frequency, response, 0.4 + 2j * np.pi * frequency * 3.9e-6)
    with pytest.raises(model_bench.BenchError, match="never turns capacitive"):
        model_bench.output_impedance(tmp_path)
    write_loop(tmp_path, frequency, response, -model_bench.tank_impedance(frequency, **TANK))
    with pytest.raises(model_bench.BenchError, match="not resistive and inductive"):
        model_bench.output_impedance(tmp_path)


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
  *slow*) exec sleep 30 ;;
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


def test_a_deck_started_beside_others_is_read_when_it_ends(fake_ngspice):
    first = model_bench.start(fake_ngspice, "thd_nyquist", "* thd\n")
    assert model_bench.read(model_bench.simulate(fake_ngspice, "passives", "* passives\n"), "r_filter", "passives") \
        == pytest.approx(1826.7)
    assert model_bench.read(model_bench.finish(fake_ngspice, "thd_nyquist", first), "r_filter", "thd_nyquist") \
        == pytest.approx(1826.7)


def test_a_failed_block_deck_stops_the_thd_nyquist_deck(fake_ngspice, monkeypatch):
    started = []
    real_start = model_bench.start

    def start(folder, name, text):
        started.append(real_start(folder, name, "* slow\n"))
        return started[-1]

    def fail(*arguments):
        raise model_bench.BenchError("loop: the closed-loop gain never falls 3 dB inside the sweep")

    monkeypatch.setattr(model_bench, "start", start)
    monkeypatch.setattr(model_bench, "bench_deck", lambda bench, header, netlist: "")
    monkeypatch.setattr(model_bench, "block_parameters", fail)
    with pytest.raises(model_bench.BenchError, match="never falls"):
        model_bench.run(fake_ngspice, "header.spice", "cells.spice", 27.0)
    assert len(started) == 1 and started[0].poll() is not None


# settle deck's record

def write_settle(path):
    # switches close at 1 us; the CDAC held 0.85 V, then 0.25 V of error decays with 20 ns onto -0.79 V
    time = np.arange(6201) * 0.5e-9
    track = 1.8 * np.clip((time - 1e-6) / 1e-9 + 0.5, 0, 1)
    after = np.clip(time - 1e-6, 0, None)
    v_diff = np.where(time < 1e-6, 0.85, -0.79 + 0.25 * np.exp(-after / 20e-9))
    write_table(path / "settle.txt", ["time", "v_diff", "track"], [time, v_diff, track])


def test_settle_errors_and_precharge(tmp_path):
    write_settle(tmp_path)
    errors = model_bench.settle_errors(tmp_path, (25e-9, 50e-9, 100e-9))
    expected = [0.25 * (math.exp(-t / 20e-9) - math.exp(-2e-6 / 20e-9)) for t in (25e-9, 50e-9, 100e-9)]
    assert errors == pytest.approx(expected, rel=1e-3)
    assert model_bench.precharge(tmp_path) == pytest.approx(0.85)


def test_early_figures_in_percent_of_the_transistors():
    figures = model_bench.early_figures([0.110, 0.0300, -0.0024], [0.100, 0.0320, 0.0020])
    assert figures["early_25ns_pct"] == pytest.approx(10.0)
    assert figures["early_50ns_pct"] == pytest.approx(6.25)
    assert figures["early_100ns_pct"] == pytest.approx(220.0)
    assert figures["model_early_25ns_mv"] == pytest.approx(110.0)
    with pytest.raises(model_bench.BenchError, match="exactly zero"):
        model_bench.early_figures([0.1, 0.1, 0.1], [0.1, 0.0, 0.1])


# tone deck

def test_tone_distortion_of_a_known_third(tmp_path):
    # 0.8 V differential with a third 60 dB down and 30 deg behind: V3 / V1^3 per side is
    # 4 x 0.8e-3 e^(-j pi/6) / 0.8^3, the differential's times four
    omega = 2 * np.pi * model.THD_FREQUENCY
    time = np.arange(8259) * 1e-9
    v_diff = 0.8 * np.cos(omega * time) + 0.8e-3 * np.cos(3 * omega * time - np.pi / 6)
    write_table(tmp_path / "tone.txt", ["time", "v_diff"], [time, v_diff])
    ratio, dbc = model_bench.tone_distortion(tmp_path)
    assert ratio == pytest.approx(4 * 0.8e-3 * np.exp(-1j * np.pi / 6) / 0.8**3, rel=1e-3)
    assert dbc == pytest.approx(-60.0, abs=0.01)


def test_tone_distortion_needs_its_periods(tmp_path):
    time = np.arange(3000) * 1e-9
    write_table(tmp_path / "tone.txt", ["time", "v_diff"], [time, np.sin(2 * np.pi * model.THD_FREQUENCY * time)])
    with pytest.raises(model_bench.BenchError, match="does not hold 2 periods"):
        model_bench.tone_distortion(tmp_path)


def test_tone_deck_stands_in_for_the_switches():
    circuit = model_bench.tone_circuit(27.0, 0.75e-12)
    assert "rswp OUTP CP 27" in circuit and "cswdn CN 0 3.75e-13" in circuit
    assert "bench_cdac" not in circuit
    assert f"sin(0 0.4 {model.THD_FREQUENCY:g})" in circuit
