"""Model bench, run by signoff as a command bench: python3 -m furdrv.model_bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from furdrv import measure, model, post
from furdrv.docs import FIGURE
from furdrv.trim import FAULT

ROOT = Path(__file__).resolve().parents[1]

SUPPLIES = """vdd VDD 0 {vdd}
vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg
"""

# furdrv in track, the switches held closed on the CDAC; the input is shorted at DC and driven
# with 1 V differential for ac and noise
TRACKING = SUPPLIES + """xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD 0 0 0 0 0 furdrv
vclk clk 0 {vdd}
xcdac VDD 0 OUTP OUTN clk CP CN bench_cdac

* source at 0.5 V common mode, 50 Ohm per leg
vcm src_cm 0 0.5
vsp srcp src_cm 0 ac 0.5
vsn src_cm srcn 0 ac 0.5
rsp srcp INP 50
rsn srcn INN 50
"""

CM_CHECK = """let cm_check_mv = 1000*((v(xdut.vop) + v(xdut.von))/2 - v(vocm))
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
"""

# offset at VOP-VON with the trim at mid-scale, then gain and bandwidth to VOP-VON,
# loaded by the filter and the CDAC
LOOP_CONTROL = """.control
set num_threads=1
set numdgt=10
op
""" + CM_CHECK + """let offset = v(xdut.vop) - v(xdut.von)
print offset
ac dec 50 1k 1g
let h = (v(xdut.vop) - v(xdut.von))/(v(srcp) - v(srcn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt h
quit 0
.endc
.end
"""

# the most one output sources into the kit's capacitors after a full-scale input step
SLEW_CIRCUIT = SUPPLIES + """vcm src_cm 0 0.5
vsp srcp src_cm pwl(0 -0.4 5n -0.4 6n 0.4)
vsn src_cm srcn pwl(0 -0.4 5n -0.4 6n 0.4)
rsp srcp INP 50
rsn srcn INN 50

xcore VDD 0 VIP VIN VOP VON VOCM IBIAS VCN VBP VCP VDD 0 0 0 0 0 cmc cmc furdrv_core
xbias VDD 0 IBIAS VCN VBP VCP furdrv_bias
xfbnet INP INN VIP VIN VOP VON 0 furdrv_fbnet

* 10 pF per side straight on the outputs, so the step asks far more than the output stage has
vlp VOP loadp 0
vln VON loadn 0
"""

SLEW_CONTROL = """.control
set num_threads=1
save VOP VON vlp#branch vln#branch
tran 0.2n 60n
let sourced_p = i(vlp)
let sourced_n = i(vln)
set wr_singlescale
set wr_vecnames
wrdata slew.txt sourced_p sourced_n
quit 0
.endc
.end
"""

# the switches' and R_FLT's parts come out again, because kT/C stands in for them in the model
NOISE_CONTROL = """.control
set num_threads=1
set numdgt=10
op
""" + CM_CHECK + """delete all
noise v(CP,CN) vsp dec 40 1k 100meg 1
let filter = 0
foreach unit fltp fltn
  let filter = filter + onoise_total_r.xdut.xfilter.xr_{$unit}.rbody^2 + onoise_total_r.xdut.xfilter.xr_{$unit}.rhead^2
end
let switches = 0
foreach gate xswp xswn
  let switches = switches + onoise_total.m.xcdac.{$gate}.xmn.msky130_fd_pr__nfet_01v8_lvt^2
  let switches = switches + onoise_total.m.xcdac.{$gate}.xmp.msky130_fd_pr__pfet_01v8_lvt^2
end
let noise_total = onoise_total
let noise_filter = sqrt(filter)
let noise_switches = sqrt(switches)
print noise_total noise_filter noise_switches
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
quit 0
.endc
.end
"""

# R_FLT from 0.1 V across one side; C_FLT with the open switch's near side, and C_DAC with its far
# side, from the current of 1 V at 1 MHz on both at once, so that the switch's own coupling carries none
PASSIVES = """vdd VDD 0 {vdd}
xfilter vop von outp outn 0 furdrv_filter
vop vop 0 0.9
von von 0 0.9
vfp outp 0 dc 0.8 ac 1
vfn outn 0 0.9

vclk clk 0 0
xcdac VDD 0 outp outn clk cp cn bench_cdac
vcp cp 0 dc 0.9 ac 1
vcn cn 0 0.9
"""

PASSIVES_CONTROL = """.control
set num_threads=1
set numdgt=10
op
let r_filter = 0.1/abs(i(vop))
print r_filter
ac lin 1 1meg 1meg
let c_filter = imag(-i(vfp))/(2*pi*1e6)
let c_dac = imag(-i(vcp))/(2*pi*1e6)
print c_filter c_dac
quit 0
.endc
.end
"""

SETTLE_INCLUDES = {
    ".include ../ip/furdrv_core.spice": None,
    ".include ../ip/furdrv.spice": "ip/furdrv.spice",
    ".include cdac.spice": "benches/cdac.spice",
    ".include kickback.spice": "benches/kickback.spice",
}


class BenchError(RuntimeError):
    pass


def deck(title, header, netlist, circuit, control, root=ROOT):
    """A block deck on the corner's header and netlist, with furdrv and the bench CDAC above them."""
    includes = [header, netlist, root / "ip/furdrv.spice", root / "benches/cdac.spice"]
    return "\n".join([f"* furdrv model: {title}"] + [f'.include "{path}"' for path in includes]
                     + [circuit, control])


def settle_deck(header, netlist, root=ROOT):
    """The settle bench's own deck, with the corner's header and netlist in place of its includes."""
    source = (root / "benches/settle.sp").read_text()
    lines, found = [], set()
    for line in source.splitlines():
        stripped = line.strip()
        if stripped in SETTLE_INCLUDES:
            found.add(stripped)
            if stripped == ".include ../ip/furdrv_core.spice":
                lines += [f'.include "{header}"', f'.include "{netlist}"']
            else:
                lines.append(f'.include "{root / SETTLE_INCLUDES[stripped]}"')
        elif re.match(r"^\.param\s+vdd\s*=", stripped, re.I):
            found.add(".param vdd")
        else:
            lines.append(line)
    missing = sorted((set(SETTLE_INCLUDES) | {".param vdd"}) - found)
    if missing:
        raise BenchError(f"benches/settle.sp no longer has {', '.join(missing)}, so it can't be rerun here")
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck in batch and return what it printed as name = value, each once."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    faults = [line.strip() for line in output.splitlines() if FAULT.search(line)]
    if faults:
        raise BenchError(f"{name}: ngspice printed '{faults[0]}'")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            key, text = match.groups()
            figures.setdefault(key, []).append(text)
    return figures


def read(figures, name, deck):
    printed = figures.get(name, [])
    if len(printed) != 1:
        raise BenchError(f"{deck}: {name} was printed {len(printed)} times, not once")
    try:
        value = float(printed[0])
    except ValueError:
        raise BenchError(f"{deck}: {name} = {printed[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} = {printed[0]} is not finite")
    return value


def closed_loop(folder):
    """DC gain magnitude at 1 kHz and the first -3 dB frequency above it."""
    data = post.read_wrdata(folder / "ac.txt", ["frequency", ("h", True)])
    frequency, magnitude = data["frequency"], np.abs(data["h"])
    gain = magnitude[0]
    below = np.flatnonzero(magnitude < gain / math.sqrt(2))
    if gain <= 0 or below.size == 0 or below[0] == 0:
        raise BenchError("ac.txt: the closed-loop gain never falls 3 dB inside the sweep")
    k = below[0]
    level = np.log10(gain / math.sqrt(2))
    share = (np.log10(magnitude[k - 1]) - level) / (np.log10(magnitude[k - 1]) - np.log10(magnitude[k]))
    bandwidth = 10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1]))
    return float(gain), float(bandwidth)


def slew_current(folder):
    data = post.read_wrdata(folder / "slew.txt", ["time", "sourced_p", "sourced_n"])
    current = float(max(data["sourced_p"].max(), data["sourced_n"].max()))
    if current <= 0:
        raise BenchError("slew.txt: the output never sources current")
    return current


def density_at(folder, frequency):
    data = post.read_wrdata(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    if not data["frequency"][0] <= frequency <= data["frequency"][-1]:
        raise BenchError(f"noise.txt does not reach {frequency:g} Hz")
    return float(np.interp(np.log10(frequency), np.log10(data["frequency"]), data["onoise_spectrum"]))


def settle_error(folder):
    """Signed error of the transistor settle deck, as measure.settling_error reads it."""
    data = post.read_wrdata(folder / "settle.txt", ["time", "v_diff", "track"])
    return measure.settling_deviation(data["time"], data["v_diff"], data["track"])


def load_caps(count=10):
    lines = []
    for side in ("p", "n"):
        lines += [f"xcl{side}{unit} load{side} 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" for unit in range(count)]
    return "\n".join(lines)


def block_parameters(folder, header, netlist, temperature):
    """Every model parameter from its own block deck at this corner."""
    passives = simulate(folder, "passives", deck("R_FLT, C_FLT and C_DAC at the corner", header, netlist,
                                                 PASSIVES, PASSIVES_CONTROL))
    loop = simulate(folder, "loop", deck("closed-loop offset, gain and bandwidth", header, netlist,
                                         TRACKING, LOOP_CONTROL))
    gain, bandwidth = closed_loop(folder)
    noise = simulate(folder, "noise", deck("noise on the CDAC in track", header, netlist, TRACKING, NOISE_CONTROL))
    simulate(folder, "slew", deck("output slew current", header, netlist, SLEW_CIRCUIT + load_caps(),
                                  SLEW_CONTROL))

    total = read(noise, "noise_total", "noise")
    passive = math.hypot(read(noise, "noise_filter", "noise"), read(noise, "noise_switches", "noise"))
    if passive >= total:
        raise BenchError(f"noise: the filter and switches give {passive:.4g} V of {total:.4g} V, leaving no amplifier part")
    figures = {
        "gain": gain,
        "bandwidth": bandwidth,
        "slew_current": slew_current(folder),
        "offset": read(loop, "offset", "loop"),
        "noise_amplifier": math.sqrt(total**2 - passive**2),
        "r_filter": read(passives, "r_filter", "passives"),
        "c_filter": read(passives, "c_filter", "passives"),
        "c_dac": read(passives, "c_dac", "passives"),
        "temperature": temperature,
    }
    extra = {"noise_total": total, "noise_passive": passive, "density_1mhz": density_at(folder, 1e6)}
    return model.Parameters.read(figures), extra


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a number") from None
    return folder, header, netlist, temperature


def run(folder, header, netlist, temperature):
    parameters, extra = block_parameters(folder, header, netlist, temperature)

    codes = model.record(parameters)
    np.savetxt(folder / "record.txt", codes, fmt="%d", header="code", comments="")
    sndr = model.sndr_db(codes, model.CYCLES)
    model_error = model.kickback(parameters)

    simulate(folder, "settle", settle_deck(header, netlist))
    transistor_error = settle_error(folder)

    return parameters, extra, {
        "sndr_db": sndr,
        "model_error_uv": abs(model_error) * 1e6,
        "transistor_error_uv": abs(transistor_error) * 1e6,
        "agreement_uv": abs(model_error - transistor_error) * 1e6,
    }


def main():
    try:
        parameters, extra, figures = run(*environment())
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    p = parameters
    printed = {
        "gain": p.gain,
        "bandwidth_mhz": p.bandwidth / 1e6,
        "slew_current_ua": p.slew_current * 1e6,
        "offset_uv": p.offset * 1e6,
        "noise_total_uv": extra["noise_total"] * 1e6,
        "noise_passive_uv": extra["noise_passive"] * 1e6,
        "noise_amplifier_uv": p.noise_amplifier * 1e6,
        "density_1mhz_nv": extra["density_1mhz"] * 1e9,
        "ktc_uv": p.ktc * 1e6,
        "noise_sample_uv": p.noise * 1e6,
        "r_filter_ohm": p.r_filter,
        "c_filter_pf": p.c_filter * 1e12,
        "c_dac_pf": p.c_dac * 1e12,
        "temperature_c": p.temperature,
    } | figures
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
