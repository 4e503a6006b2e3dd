"""Writes the post-script cases under tests/cases/post/ in ngspice's wrdata layout."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TOP = "# written by tests/cases/make_post_cases.py\n"


def write(case, name, header, rows):
    folder = HERE / "post" / case
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{word:<16}" for word in header)]
    for row in rows:
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    (folder / name).write_text(TOP + "\n".join(lines) + "\n")


def write_text(case, name, text):
    folder = HERE / "post" / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(TOP + text)


# settle: 0.32 V kick-back with a 40 ns time constant and a 20 V/s tail, edge at 1 us
def settle_rows():
    time = np.unique(np.round(np.concatenate([
        np.arange(0, 0.99e-6, 50e-9),
        np.arange(0.99e-6, 1.01e-6, 0.25e-9),
        np.arange(1.01e-6, 1.6e-6, 2e-9),
        np.arange(1.6e-6, 3.6e-6 + 1e-12, 20e-9),
    ]), 13))
    track = np.clip((time - 1e-6 + 0.5e-9) / 1e-9, 0, 1) * 1.8
    since = np.maximum(time - 1e-6, 0)
    v_diff = 0.75 + 0.32 * np.exp(-since / 40e-9) + 20 * since
    return np.column_stack([time, v_diff, track])


# thd: 7 periods in 64 samples, HD2 at -80 dBc and HD3 at -90 dBc
def thd_rows():
    index = np.arange(64)
    phase = 2 * np.pi * 7 * index / 64
    v_diff = 0.8 * (np.sin(phase) + 1e-4 * np.sin(2 * phase + 0.2) + 10 ** -4.5 * np.sin(3 * phase + 0.3))
    return np.column_stack([index * 1e-6, v_diff])


# thd near Nyquist: 31 periods in 64 samples, HD3 at -80 dBc (folded to bin 29) and HD5 at -90 dBc (bin 27)
def nyquist_rows():
    index = np.arange(64)
    phase = 2 * np.pi * 31 * index / 64
    v_diff = 0.8 * (np.sin(phase) + 1e-4 * np.sin(3 * phase + 0.2) + 10 ** -4.5 * np.sin(5 * phase + 0.3))
    return np.column_stack([index * 1e-6, v_diff])


# function: gain -0.985 with 1 mV offset against R_IN = R_F = 5 kOhm and R_S = 50 Ohm
def function_rows():
    index = np.arange(16)
    v_in = 0.8 * np.sin(2 * np.pi * 3 * index / 16 + 0.3)
    return np.column_stack([index * 1e-6 + 8.25e-6, v_in, -0.985 * v_in + 1e-3])


# stb: two-pole loop, 60.0 deg at 30 MHz, seen through injection ratios
def stb_rows():
    freq = np.logspace(2, 9, 141)
    first, crossing = 1e3, 30e6
    second = crossing * math.sqrt(3)
    gain = math.sqrt(1 + (crossing / first) ** 2) * math.sqrt(4 / 3)
    loop = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    ratio = 0.5 / (1 + 1j * freq / 1e7)
    t_v = loop * (1 + ratio) + ratio
    t_i = loop * (1 + 1 / ratio) + 1 / ratio
    return np.column_stack([freq, t_v.real, t_v.imag, t_i.real, t_i.imag])


# wake-up: ENA rises at 1 us; the common mode returns from -0.4 V with 0.3 us, the differential
# from +0.4 V to -0.4 V with 0.2 us
def wake_rows():
    time = np.unique(np.round(np.concatenate([[0, 0.5e-6, 1e-6], np.arange(1.001e-6, 10e-6 + 1e-12, 5e-9)]), 13))
    ena = np.clip((time - 1e-6) / 1e-9, 0, 1) * 1.8
    since = np.maximum(time - 1e-6, 0)
    v_cm = -0.4 * np.exp(-since / 0.3e-6)
    v_diff = -0.4 + 0.8 * np.exp(-since / 0.2e-6)
    return np.column_stack([time, v_diff, v_cm, ena])


# overload: drive from 1 us to 3 us; after its release the differential decays from -1.2 V with
# 50 ns, and the common mode from -60 mV with 20 ns, then swings back by about 12 mV
def overload_rows():
    time = np.unique(np.round(np.concatenate([np.arange(0, 3e-6, 20e-9), np.arange(3e-6, 5e-6 + 1e-12, 1e-9)]), 13))
    drive = np.clip((time - 1e-6) / 1e-9, 0, 1) * np.clip((3.001e-6 - time) / 1e-9, 0, 1) * 0.6
    since = np.maximum(time - 3.0005e-6, 0)
    held = time < 3.0005e-6
    v_diff = np.where(held, -1.2 * (drive / 0.6), -1.2 * np.exp(-since / 50e-9))
    v_cm = np.where(held, 0.0, -0.06 * np.exp(-since / 20e-9) + 0.015 * np.exp(-since / 400e-9) * (1 - np.exp(-since / 20e-9)))
    return np.column_stack([time, v_diff, v_cm, drive])


def main():
    write("good", "wake.txt", ["time", "v_diff", "v_cm", "ena"], wake_rows())
    write("good", "overload.txt", ["time", "v_diff", "v_cm", "drive"], overload_rows())
    write("settle_late", "wake.txt", ["time", "v_diff", "v_cm", "ena"], wake_rows()[:300])
    write("missing_column", "wake.txt", ["time", "v_diff", "v_cm"], wake_rows()[:, :3])
    write("missing_column", "overload.txt", ["time", "v_diff", "drive"], overload_rows()[:, [0, 1, 3]])
    write("good", "settle.txt", ["time", "v_diff", "track"], settle_rows())
    write("good", "thd.txt", ["time", "v_diff"], thd_rows())
    write("good", "function.txt", ["time", "v_in", "v_out"], function_rows())
    write("good", "resistors.txt", ["index", "r_in", "r_f", "r_source"], [[0, 5000, 5000, 50]])
    write("good", "stb.txt", ["frequency", "t_v", "t_v", "t_i", "t_i"], stb_rows())
    write("nyquist", "thd.txt", ["time", "v_diff"], nyquist_rows())

    # a missing column
    write("missing_column", "settle.txt", ["time", "v_diff"], settle_rows()[:, :2])
    write("missing_column", "thd.txt", ["time"], thd_rows()[:, :1])
    write("missing_column", "function.txt", ["time", "v_in"], function_rows()[:, :2])
    write("missing_column", "resistors.txt", ["index", "r_in", "r_f", "r_source"], [[0, 5000, 5000, 50]])
    write("missing_column", "stb.txt", ["frequency", "t_v", "t_v", "t_i"], stb_rows()[:, :4])

    # a text in a number
    for name, header, rows in (("settle.txt", ["time", "v_diff", "track"], settle_rows()),
                               ("thd.txt", ["time", "v_diff"], thd_rows()),
                               ("function.txt", ["time", "v_in", "v_out"], function_rows()),
                               ("stb.txt", ["frequency", "t_v", "t_v", "t_i", "t_i"], stb_rows())):
        write("text_in_number", name, header, rows)
        path = HERE / "post" / "text_in_number" / name
        lines = path.read_text().split("\n")
        words = lines[5].split()
        words[1] = "n/a"
        lines[5] = " " + " ".join(words)
        path.write_text("\n".join(lines))
    write("text_in_number", "resistors.txt", ["index", "r_in", "r_f", "r_source"], [[0, 5000, 5000, 50]])

    # an empty file
    for name in ("settle.txt", "thd.txt", "function.txt", "stb.txt"):
        write_text("empty", name, "")
    write("empty", "resistors.txt", ["index", "r_in", "r_f", "r_source"], [[0, 5000, 5000, 50]])

    # a record of the wrong length, and a lost resistor file
    write("short", "thd.txt", ["time", "v_diff"], thd_rows()[:63])
    write("short", "function.txt", ["time", "v_in", "v_out"], function_rows()[:15])
    write("no_resistors", "function.txt", ["time", "v_in", "v_out"], function_rows())

    # noise parts as ngspice writes a one-point plot with filetype=ascii: two feedback units of
    # 30 uV, a filter unit of 10 uV in two parts, and a transistor that is no resistor
    parts = [("onoise_total", 80e-6), ("onoise_total_r.xdut.xfbnet.x1.x0.rbody", 30e-6),
             ("onoise_total_r.xdut.xfbnet.x1.x0.rbody_thermal", 30e-6), ("onoise_total_r.xdut.xfbnet.x3.x0.rbody", 30e-6),
             ("onoise_total_r.xdut.xfilter.x2.x0.rbody", 8e-6), ("onoise_total_r.xdut.xfilter.x2.x0.rhead", 6e-6),
             ("onoise_total.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8", 50e-6)]
    write_text("good", "noise_parts.txt", raw_point(parts))
    write_text("quiet", "noise_parts.txt", raw_point([(name, value * 1e-3) for name, value in parts]))
    write_text("text_in_number", "noise_parts.txt", raw_point(parts).replace("3.00000000e-05", "3.0000000Oe-05", 1))
    write_text("empty", "noise_parts.txt", "")
    write_text("short", "noise_parts.txt", raw_point(parts).rsplit("\n", 2)[0] + "\n")


def raw_point(parts):
    lines = ["Title: * a noise case", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(parts)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(parts)]
    lines += ["Values:", f" 0\t{parts[0][1]:.8e}"] + [f"\t{value:.8e}" for _, value in parts[1:]]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
