"""Writes the small recorded run under tests/cases/plots/run/ that the plot tests draw from."""

import json
import math
from pathlib import Path

import numpy as np

RUN = Path(__file__).resolve().parent / "plots" / "run"
TOP = "# written by tests/cases/make_plots_cases.py\n"


def write(name, text):
    path = RUN / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(TOP + text)


def write_table(name, header, rows):
    lines = [" " + "".join(f"{word:<14}" for word in header)]
    lines += [" " + " ".join(f"{value: .6e}" for value in row) for row in rows]
    write(name, "\n".join(lines) + "\n")


# settle: 0.3 V kick-back with a 30 ns time constant, edge at 1 us
def settle_rows():
    time = np.unique(np.round(np.concatenate([
        [0, 0.5e-6, 0.99e-6, 0.999e-6, 1e-6, 1.0005e-6],
        np.arange(1.001e-6, 1.3e-6, 5e-9),
        np.arange(1.3e-6, 3.1e-6 + 1e-12, 100e-9),
    ]), 13))
    track = np.clip((time - 1e-6) / 1e-9, 0, 1) * 1.8
    since = np.maximum(time - 1e-6, 0)
    v_diff = -0.5 + 0.3 * np.exp(-since / 30e-9)
    return np.column_stack([time, v_diff, track])


# thd: 7 periods in 64 samples at 1 MS/s, HD2 at -80 dBc and HD3 at -90 dBc
def thd_rows():
    index = np.arange(64)
    phase = 2 * np.pi * 7 * index / 64
    v_diff = 0.8 * (np.sin(phase) + 1e-4 * np.sin(2 * phase + 0.2) + 10 ** -4.5 * np.sin(3 * phase + 0.3))
    return np.column_stack([8.25e-6 + index * 1e-6, v_diff])


# stb: a loop seen through both injection ratios
def stb_rows(loop, freq):
    ratio = 0.5 / (1 + 1j * freq / 1e7)
    t_v = loop * (1 + ratio) + ratio
    t_i = loop * (1 + 1 / ratio) + 1 / ratio
    return np.column_stack([freq, t_v.real, t_v.imag, t_i.real, t_i.imag])


def loops(freq):
    # differential: two poles, 60 deg at 30 MHz
    first, crossing = 1e3, 30e6
    second = crossing * math.sqrt(3)
    gain = math.sqrt(1 + (crossing / first) ** 2) * math.sqrt(4 / 3)
    differential = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))

    # common mode: two low poles near DC, so the phase starts near -180 deg, and a zero at 1 MHz
    shape = (1 + 1j * freq / 1e6) / ((1 + 1j * freq / 10) ** 2 * (1 + 1j * freq / 100e6))
    common_mode = shape / abs(shape[np.argmin(abs(freq - 5e6))])
    return differential, common_mode


# wakeup: ENA rises at 1 us; the common mode and the differential settle with 0.3 us and 0.2 us
def wake_rows(delay):
    time = np.unique(np.round(np.concatenate([[0, 0.999e-6], np.arange(1e-6, 10e-6 + 1e-12, 20e-9)]), 13))
    ena = np.clip((time - 1e-6) / 1e-9, 0, 1) * 1.8
    since = np.maximum(time - 1e-6 - delay, 0)
    on = time > 1e-6 + delay
    v_cm = np.where(on, -0.4 * np.exp(-since / 0.3e-6), -0.4)
    v_diff = np.where(on, -0.4 + 0.8 * np.exp(-since / 0.2e-6), 0.4)
    return np.column_stack([time, v_diff, v_cm, ena])


# model: an ideal 12-bit quantizer on the model's sine, with 100 uV of seeded noise
def model_codes():
    index = np.arange(4096)
    sine = 0.8 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 2039 * index / 4096)
    noisy = sine + np.random.default_rng(1).normal(0, 100e-6, index.size)
    return np.clip(np.floor(noisy / (1.6 / 4096)) + 2048, 0, 4095).astype(int)


def main():
    write("report.json", json.dumps({"name": "furdrv", "verdict": "OPEN"}) + "\n")

    values = ["row,where,value,unit,netlist", "settling,tt,2.1,uV,schematic", "settling,slow_hot,30.5,uV,schematic",
              "wake_up,tt,1.9,us,schematic", "wake_up,slow_hot,2.4,us,schematic"]
    offsets = [(-850.0, 12.5), (420.0, 60.1), (1310.0, 95.0), (-95.0, 3.2), (640.0, 41.7)]
    for sample, (untrimmed, trimmed) in enumerate(offsets, start=1):
        values.append(f"offset_trimmed,tt sample {sample},{trimmed},uV,schematic")
        write(f"spec/trim/tt_sample_{sample}/command.log",
              f"offset_uv = {trimmed}\noffset_cold_uv = {trimmed + 9}\noffset_hot_uv = {trimmed + 4}\n"
              f"offset_untrimmed_uv = {untrimmed}\ncode = {32 + round(untrimmed / 240)}\n")
    write("spec/values.csv", "\n".join(values) + "\n")

    write_table("spec/settle/slow_hot/settle.txt", ["time", "v_diff", "track"], settle_rows())
    write_table("spec/thd/tt/thd.txt", ["time", "v_diff"], thd_rows())
    freq = np.logspace(3, 9, 25)
    differential, common_mode = loops(freq)
    header = ["frequency", "t_v", "t_v", "t_i", "t_i"]
    write_table("spec/stb_dm/tt/stb.txt", header, stb_rows(differential, freq))
    write_table("spec/stb_cm/tt/stb.txt", header, stb_rows(common_mode, freq))
    for corner, delay in (("tt", 0.3e-6), ("slow_hot", 0.8e-6)):
        write_table(f"spec/wakeup/{corner}/wake.txt", ["time", "v_diff", "v_cm", "ena"], wake_rows(delay))
    write("spec/model/tt/record.txt", "code\n" + "\n".join(str(code) for code in model_codes()) + "\n")


if __name__ == "__main__":
    main()
