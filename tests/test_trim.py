import os
import subprocess
import sys
from pathlib import Path

import pytest

from furdrv import trim

ROOT = Path(__file__).resolve().parents[1]
STEP = 238.7e-6  # V per code at INP, INN


# search on synthetic curves

@pytest.mark.parametrize("slope, zero, best", [
    (STEP, 40.3, 40),  # rising, zero nearer 40 than 41
    (STEP, 40.7, 41),
    (-STEP, 17.6, 18),  # falling, zero nearer 18 than 17
    (-STEP, 17.4, 17),
    (STEP, -3.0, 0),  # beyond either end
    (STEP, 70.0, 63),
    (-STEP, 70.0, 63),
])
def test_search_finds_the_least_offset(slope, zero, best):
    def offset(code):
        return slope * (code - zero)

    code, measured = trim.search(offset)
    assert code == best
    assert len(measured) <= 4
    assert abs(measured[code]) == min(abs(offset(c)) for c in range(64))


def test_search_on_a_bowed_curve():
    # monotonic but uneven, as a DAC with a heavy MSB: steps of 1 unit below 32 and 1.3 above
    def offset(code):
        units = code if code < 32 else 31 + 1.3 * (code - 31)
        return STEP * (units - 35.0)

    code, _ = trim.search(offset)
    assert code == min(range(64), key=lambda c: abs(offset(c)))


def test_search_walks_from_a_poor_guess():
    # steps of 1.5 units above code 31 put the guess at 49, five codes past the zero
    def offset(code):
        units = code if code < 32 else 31 + 1.5 * (code - 31)
        return STEP * (units - 50.0)

    code, measured = trim.search(offset)
    assert code == min(range(64), key=lambda c: abs(offset(c))) == 44
    assert sorted(measured) == [0, 32, *range(43, 50)]


def test_search_rejects_a_dead_trim_or_a_bad_reading():
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.search(lambda code: 1e-3)
    with pytest.raises(trim.TrimError, match="not a finite"):
        trim.search(lambda code: float("nan") if code == 32 else STEP * (code - 20))
    with pytest.raises(trim.TrimError, match="not a finite"):
        trim.search(lambda code: None)


def test_sweep_figures_both_orders():
    # 31.5 units to code 0 and 40 units to code 63; the largest step, 9.5 units, sits at 62 to 63
    units = [c - 31.5 for c in range(63)] + [31.5 + 8.5]
    offsets = [STEP * unit for unit in units]
    reach, step, steps = trim.sweep_figures(dict(enumerate(offsets)))
    assert reach == pytest.approx(31.5 * STEP)
    assert step == pytest.approx(9.5 * STEP)
    assert steps == 63

    # mirrored: the short reach and the big step are now at the other end
    reach, step, _ = trim.sweep_figures(dict(enumerate(-value for value in reversed(offsets))))
    assert reach == pytest.approx(31.5 * STEP)
    assert step == pytest.approx(9.5 * STEP)

    # the zero lies midway between 31 and 32, not at code 31
    shifted = [value + 0.5 * STEP for value in offsets]
    assert trim.sweep_figures(dict(enumerate(shifted)))[0] == pytest.approx(31.5 * STEP)


def test_step_codes_hold_each_carry_once():
    # six kinds of step, one carry into each bit (2 to 3 is a second step of bit 0), and both ends
    pairs = [(c, c + 1) for c in trim.STEP_CODES if c + 1 in trim.STEP_CODES]
    assert pairs == [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8), (15, 16), (31, 32)]
    assert {0, 31, 32, 63} <= set(trim.STEP_CODES) and len(trim.STEP_CODES) == 12


def test_step_codes_find_a_carry_step():
    # a binary DAC whose bit 5 is 2 % heavy: the step from 31 to 32 is 1 + 0.02 x 32 = 1.64 units
    def offset(code):
        return STEP * (code + 0.02 * 32 * (code >> 5) - 31.5)

    reach, step, steps = trim.sweep_figures({c: offset(c) for c in trim.STEP_CODES})
    assert steps == 7
    assert step == pytest.approx(1.64 * STEP)
    assert trim.sweep_figures({c: offset(c) for c in range(64)})[1] == pytest.approx(step)
    # the zero sits midway between 31 (-0.5 units) and 32 (1.14 units), 31.82 units from either end
    assert reach == pytest.approx(31.82 * STEP)


def test_sweep_figures_reject_bad_input():
    with pytest.raises(trim.TrimError, match="needs codes 63"):
        trim.sweep_figures({c: 0.0 for c in range(63)})
    with pytest.raises(trim.TrimError, match="finite"):
        trim.sweep_figures({c: 0.0 for c in range(63)} | {63: float("inf")})
    with pytest.raises(trim.TrimError, match="finite"):
        trim.sweep_figures({c: 0.0 for c in range(64)} | {64: 0.0})


def test_sweep_codes_setting():
    assert trim.sweep_codes(None) == trim.sweep_codes("") == trim.STEP_CODES
    assert trim.sweep_codes("all") == tuple(range(64))
    with pytest.raises(trim.TrimError, match="only be 'all'"):
        trim.sweep_codes("nokit")


# the routine against a fake ngspice on a pipe

FAKE = r'''
import math
import sys

mode = sys.argv[1]
bits = [0] * 6
temp = 27.0
count = 0


def offset():
    code = sum(bit << k for k, bit in enumerate(bits))
    drift = 1 + 0.004 * (temp - 27)
    return 238.7e-6 * (code - 40.3) * drift


def answer(name):
    out_diff = -offset() * 5000 / 5050
    common = 0.95 if mode == "latched" else 0.9
    values = {"v(outp)": common + out_diff / 2, "v(outn)": common - out_diff / 2, "v(vocm)": 0.9}
    if name == "i(vprobe)":
        scale = 1 if mode == "cold_room" else 1 + 0.0005 * (temp - 27)
        return f"{-1 / (2500 * scale):.10e}"
    if mode == "garbled" and name == "v(outn)":
        return "9.0001e-0l"
    if mode == "nan" and name == "v(outp)":
        return "nan"
    return f"{values[name]:.10e}"


for line in sys.stdin:
    count += 1
    command = line.strip()
    print(f"ngspice {count} -> {command}", flush=True)
    if mode == "endless" and command == "op":
        while True:
            print("Note: Starting dynamic gmin stepping", flush=True)
    if mode == "dies" and command == "op":
        sys.exit(1)
    if command.startswith("echo "):
        print(command[5:])
    elif command.startswith("alter vtrim"):
        bits[int(command[11])] = 1 if float(command.split("=")[1]) > 0 else 0
    elif command.startswith("option temp"):
        temp = float(command.split("=")[1])
    elif command.startswith("source "):
        # a new circuit starts from the deck: every trim input at 0 V and the header's temperature
        bits = [0] * 6
        temp = 27.0
    elif command == "print all":
        for name in ("inp", "outp", "outn", "vocm", "xdut.xcore.foldp", "xdut.xcore.xtrim_bit0", "trim5"):
            print(f"{name} = {answer('v(outp)') if name == 'outp' else '8.0000000000e-01'}")
        print("m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8#body = 1.8000000000e+00")
        print("vprobe#branch = -4.0000000000e-04")
    elif command == "op":
        print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
        if mode == "stepping":
            print("Note: True gmin stepping completed")
        if mode == "error":
            print("Error: no convergence in op")
    elif command.startswith("print "):
        for name in command.split()[1:]:
            if mode == "missing" and name == "v(outn)":
                continue
            print(f"{name} = {answer(name)}")
    elif command == "quit":
        break
    sys.stdout.flush()
'''


@pytest.fixture
def fake(tmp_path):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")

    def run(mode, nominal=True, read_limit=trim.READ_LIMIT, codes=trim.STEP_CODES):
        folder = tmp_path / mode
        folder.mkdir()
        command = [sys.executable, str(script), mode]
        return trim.run(folder, header, netlist, 1.8, 27.0, nominal, codes, command, read_limit)

    return run


def test_run_on_a_fake_simulator(fake):
    # zero at code 40.3, so code 40 leaves 0.3 x 238.7 = 71.61 uV
    # held at -40 C the slope shrinks by 1 - 0.004 x 67: 71.61 x 0.732 = 52.42 uV
    # held at 85 C it grows by 1 + 0.004 x 58: 71.61 x 1.232 = 88.22 uV
    # zero midway at 31.5: reach 31.5 x 238.7 uV = 7.519 mV to both ends, step 238.7 uV
    # untrimmed at mid-scale: (32 - 40.3) x 238.7 = -1981.2 uV, signed
    figures = fake("good")
    assert figures["code"] == 40
    assert figures["offset_uv"] == pytest.approx(71.61, abs=0.01)
    assert figures["offset_untrimmed_uv"] == pytest.approx(-1981.2, abs=0.1)
    assert figures["offset_cold_uv"] == pytest.approx(52.42, abs=0.01)
    assert figures["offset_hot_uv"] == pytest.approx(88.22, abs=0.01)
    assert figures["range_mv"] == pytest.approx(7.519, abs=0.001)
    assert figures["step_uv"] == pytest.approx(238.7, abs=0.01)


def test_no_code_is_solved_twice(fake, tmp_path):
    # the search (0, 32, the guess 40 and its neighbour 41) and the step codes share 0 and 32:
    # 14 codes at 27 C, then the held code at -40 and 85 C
    figures = fake("good")
    log = (tmp_path / "good" / "trim.log").read_text().splitlines()
    assert sum(line == ">>> op" for line in log) == 14 + 2
    assert figures["steps_measured"] == 7


def test_later_points_start_from_the_first(fake, tmp_path):
    # the first point is solved from ngspice's own guess, then the deck is loaded again with its
    # node voltages as nodesets, the trim nets and device internals left out
    fake("good")
    log = (tmp_path / "good" / "trim.log").read_text().splitlines()
    assert sum(line == ">>> print all" for line in log) == 1
    assert sum(line.startswith(">>> source ") for line in log) == 2
    seeded = (tmp_path / "good" / "trim_seeded.sp").read_text()
    assert ".nodeset v(xdut.xcore.foldp)=0.8" in seeded and ".nodeset v(vocm)=0.8" in seeded
    assert "trim_bit" not in seeded.lower().split("* trim code")[0] and ".nodeset v(trim5)" not in seeded
    assert "#" not in "".join(line for line in seeded.splitlines() if line.startswith(".nodeset"))


def test_points_that_need_stepping_load_each_code_afresh(fake, tmp_path):
    # once a point falls back to gmin stepping, each new code is loaded with the last point's voltages
    # and the DAC's logic nets at that code's levels; the figures do not change
    figures = fake("stepping")
    assert figures["code"] == 40 and figures["offset_uv"] == pytest.approx(71.61, abs=0.01)
    log = (tmp_path / "stepping" / "trim.log").read_text().splitlines()
    ops = sum(line == ">>> op" for line in log)
    assert sum(line.startswith(">>> source ") for line in log) == 1 + 1 + (14 - 1)
    assert ops == 14 + 2
    seeded = (tmp_path / "stepping" / "trim_seeded.sp").read_text()
    assert ".nodeset v(xdut.xcore.xtrim_bit0)=0" in seeded or ".nodeset v(xdut.xcore.xtrim_bit0)=1.8" in seeded


def test_all_codes_on_request(fake, tmp_path):
    figures = fake("good", codes=tuple(range(64)))
    log = (tmp_path / "good" / "trim.log").read_text().splitlines()
    assert sum(line == ">>> op" for line in log) == 64 + 2
    assert figures["steps_measured"] == 63
    assert figures["step_uv"] == pytest.approx(238.7, abs=0.01)


def test_mismatch_sample_skips_the_sweep(fake):
    figures = fake("good", nominal=False)
    assert set(figures) == {"offset_uv", "offset_untrimmed_uv", "offset_cold_uv", "offset_hot_uv", "code"}


def test_deck_includes_both_files_and_the_levels(fake, tmp_path):
    fake("good", nominal=False)
    deck = (tmp_path / "good" / "trim.sp").read_text()
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert f'.include "{tmp_path / "cells.spice"}"' in deck
    # the core comes from signoff's netlist, extracted or schematic, never from ip/
    assert "furdrv_core.spice" not in deck
    assert f'.include "{ROOT}/ip/furdrv.spice"' in deck
    assert "xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 furdrv" in deck
    assert ".option klu reltol=1e-6" in deck.splitlines()
    assert not any(line.startswith(".noise") for line in deck.splitlines())
    log = (tmp_path / "good" / "trim.log").read_text()
    assert log.index("set num_threads=1") < log.index("source ")


@pytest.mark.parametrize("mode, message", [
    ("garbled", "not a number"),
    ("missing", "0 times"),
    ("nan", "not finite"),
    ("error", "Error: no convergence"),
    ("latched", "common mode"),
    ("dies", "ended"),
    ("cold_room", "temperature did not change"),
])
def test_fake_faults_stop_the_run(fake, mode, message):
    with pytest.raises(trim.TrimError, match=message):
        fake(mode)


def test_endless_output_times_out_in_reads(fake):
    with pytest.raises(trim.TrimError, match="within 500 lines"):
        fake("endless", read_limit=500)


def test_main_exits_nonzero_without_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "furdrv.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("trim: ") and "SIGNOFF_DIR" in done.stderr
