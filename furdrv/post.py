"""Post scripts of the benches: python3 -m furdrv.post KIND, with the run's folder in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from furdrv import measure

THD_SAMPLES = 64
THD_PERIODS = 7
NYQUIST_PERIODS = 31
FUNCTION_SAMPLES = 16
LSB = 390e-6  # V differential, as the specification states it
CM_BAND = 10e-3  # V about VOCM, for the wake-up


def read_wrdata(path, columns, rows=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    columns names the expected header, scale first; a complex vector is given as (name, complex)
    and takes two columns. A scale of None accepts any name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    expected = []
    for column in columns:
        name, is_complex = column if isinstance(column, tuple) else (column, False)
        expected += [name] * (2 if is_complex else 1)
    header, body = lines[0], lines[1:]
    if len(header) != len(expected) or any(want not in (None, got.lower()) for want, got in zip(expected, header)):
        shown = ["*" if name is None else name for name in expected]
        raise ValueError(f"{path} has the columns {' '.join(header)}, not {' '.join(shown)}")
    if not body:
        raise ValueError(f"{path} has a header and no rows")
    if rows is not None and len(body) != rows:
        raise ValueError(f"{path} has {len(body)} rows, not {rows}")

    table = np.empty((len(body), len(expected)))
    for number, words in enumerate(body, start=2):
        if len(words) != len(expected):
            raise ValueError(f"{path} line {number} has {len(words)} values, not {len(expected)}")
        try:
            table[number - 2] = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path} line {number} holds something that is not a number: {' '.join(words)}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")

    result, place = {}, 0
    for column in columns:
        name, is_complex = column if isinstance(column, tuple) else (column, False)
        key = name or "scale"
        if is_complex:
            result[key] = table[:, place] + 1j * table[:, place + 1]
            place += 2
        else:
            result[key] = table[:, place]
            place += 1
    return result


def settle(folder):
    data = read_wrdata(folder / "settle.txt", ["time", "v_diff", "track"])
    error = measure.settling_error(data["time"], data["v_diff"], data["track"])
    return {"error_uv": error * 1e6}


def thd(folder, periods=THD_PERIODS):
    data = read_wrdata(folder / "thd.txt", ["time", "v_diff"], rows=THD_SAMPLES)
    return {"thd_dbc": measure.thd_dbc(data["v_diff"], periods)}


def thd_nyquist(folder):
    return thd(folder, NYQUIST_PERIODS)


def function(folder):
    data = read_wrdata(folder / "function.txt", ["time", "v_in", "v_out"], rows=FUNCTION_SAMPLES)
    resistors = read_wrdata(folder / "resistors.txt", [None, "r_in", "r_f", "r_source"], rows=1)
    gain = measure.record_gain(data["v_in"], data["v_out"])
    ideal = measure.ideal_gain(resistors["r_in"][0], resistors["r_f"][0], resistors["r_source"][0])
    return {"gain_error_pct": measure.gain_error_pct(gain, ideal), "gain": gain}


def stb(folder):
    data = read_wrdata(folder / "stb.txt", ["frequency", ("t_v", True), ("t_i", True)])
    loop = measure.middlebrook_loop_gain(data["t_v"], data["t_i"])
    f_unity, margin = min(measure.unity_crossings(data["frequency"], loop), key=lambda crossing: crossing[1])
    lead = measure.lead_below_crossover(data["frequency"], loop)
    return {"pm_deg": margin, "f_unity_mhz": f_unity / 1e6, "lead_below_deg": lead}


def read_raw_point(path):
    """Every vector of a one-point ASCII rawfile (ngspice's write with filetype=ascii), by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start, values = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path} has no Variables or Values section") from None
    names = []
    for line in lines[start + 1:values]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: cannot read the variable line {line!r}")
        names.append(words[1].removeprefix("v(").removesuffix(")"))
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) != len(names) + 1 or numbers[0] != "0":
        raise ValueError(f"{path} holds {len(numbers) - 1} values for {len(names)} variables")
    try:
        return dict(zip(names, map(float, numbers[1:])))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# A kit whose res_high_po makes no noise would leave the resistors' share far below this.
RESISTOR_NOISE_FLOOR_UV = 10.0


def resistor_noise(parts, prefix=""):
    """RSS of the res_high_po units' contributions (V rms) under an instance path, and their count;
    an extraction renumbers the units, so they are found by the path."""
    squares = [value ** 2 for name, value in parts.items()
               if name.startswith("onoise_total_r." + prefix) and name.endswith((".rbody", ".rhead"))]
    return float(np.sqrt(sum(squares))), len(squares)


def noise(folder):
    """The res_high_po units' share of the output noise: all of them, and by block where the
    netlist keeps the blocks (an extraction of the whole macro is flat)."""
    parts = read_raw_point(folder / "noise_parts.txt")
    figures = {}
    for figure, prefix in (("vn_resistors_uv", ""), ("vn_fbnet_uv", "xdut.xfbnet."), ("vn_filter_uv", "xdut.xfilter.")):
        total, count = resistor_noise(parts, prefix)
        if count or not prefix:
            figures[figure] = 1e6 * total
    if figures["vn_resistors_uv"] < RESISTOR_NOISE_FLOOR_UV:
        raise ValueError(f"the res_high_po units give {figures['vn_resistors_uv']:.3g} uV rms: their noise is missing")
    return figures


def wakeup(folder):
    """Time from ENA rising until the common mode stays within CM_BAND of VOCM and the
    differential within one LSB of its value at the end of the record."""
    data = read_wrdata(folder / "wake.txt", ["time", "v_diff", "v_cm", "ena"])
    time = data["time"]
    start = measure.rising_edge(time, data["ena"])
    common = measure.time_within(time, data["v_cm"], CM_BAND, start)
    differential = measure.time_within(time, data["v_diff"] - data["v_diff"][-1], LSB, start)
    return {"wake_us": 1e6 * max(common, differential), "wake_cm_us": 1e6 * common, "wake_dm_us": 1e6 * differential}


def overload(folder):
    """Recovery from the release of an overdriven input: time until the differential stays within
    one LSB of its value at the end of the record, the common mode's largest excursion after the
    release, and its largest swing the other way after that peak, which a ringing loop makes large."""
    data = read_wrdata(folder / "overload.txt", ["time", "v_diff", "v_cm", "drive"])
    time, v_cm = data["time"], data["v_cm"]
    release = measure.falling_edge(time, data["drive"])
    recovery = measure.time_within(time, data["v_diff"] - data["v_diff"][-1], LSB, release)
    after = np.flatnonzero(time >= release)
    peak = after[np.argmax(np.abs(v_cm[after]))]
    rebound = -v_cm[peak:] * np.sign(v_cm[peak])
    return {"recovery_ns": 1e9 * recovery, "cm_excursion_mv": 1e3 * abs(v_cm[peak]),
            "cm_rebound_mv": 1e3 * max(float(rebound.max()), 0.0)}


KINDS = {"settle": settle, "thd": thd, "thd_nyquist": thd_nyquist, "function": function, "stb": stb, "noise": noise,
         "wakeup": wakeup, "overload": overload}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in KINDS:
        print(f"usage: python3 -m furdrv.post {'|'.join(KINDS)}", file=sys.stderr)
        return 2
    kind = arguments[0]
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"post {kind}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = KINDS[kind](Path(os.environ["SIGNOFF_DIR"]))
    except (ValueError, OSError) as error:
        print(f"post {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
