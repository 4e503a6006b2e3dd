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
# with 1 V differential for ac and noise, and VOP and VON take 1 A differential for the output impedance
TRACKING = SUPPLIES + """xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 VOP VON furdrv_probed
vclk clk 0 {vdd}
xcdac VDD 0 OUTP OUTN clk CP CN bench_cdac

* source at 0.5 V common mode, 50 Ohm per leg
vcm src_cm 0 0.5
vsp srcp src_cm 0 ac 0.5
vsn src_cm srcn 0 ac 0.5
rsp srcp INP 50
rsn srcn INN 50

iinjp 0 VOP 0 ac 0
iinjn 0 VON 0 ac 0
"""

CM_CHECK = """let cm_check_mv = 1000*((v(vop) + v(von))/2 - v(vocm))
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
"""

# offset at VOP-VON with the trim at mid-scale; then the gain to VOP-VON as the filter loads it,
# and the output impedance from a current into VOP and VON. With both, the gain is the unloaded one:
# v(VOP) = h vin - z i(filter), so h = (v(VOP) + z i(filter))/vin. The output impedance that the
# model takes is swept once more with the input held at the settle deck's full scale, because the
# kick-back settles onto that output, where the drivers carry other currents than at mid-scale.
LOOP_CONTROL = """.control
set num_threads=1
set numdgt=10
op
""" + CM_CHECK + """let offset = v(vop) - v(von)
print offset
ac dec 50 1k 1g
let vin = v(srcp) - v(srcn)
let loaded = (v(vop) - v(von))/vin
let drawn = (v.xdut.vsensep#branch - v.xdut.vsensen#branch)/vin
set driven = $curplot
alter vsp acmag=0
alter vsn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 50 1k 1g
let z_middle = (v(vop) - v(von))/(1 - (v.xdut.vsensep#branch - v.xdut.vsensen#branch))
let h = {$driven}.loaded + z_middle*{$driven}.drawn
set middle = $curplot
alter vsp dc=""" + f"{model.KICK_INPUT / 2:g}" + """
alter vsn dc=""" + f"{model.KICK_INPUT / 2:g}" + """
ac dec 50 1k 1g
let z = (v(vop) - v(von))/(1 - (v.xdut.vsensep#branch - v.xdut.vsensen#branch))
let h = {$middle}.h
set wr_singlescale
set wr_vecnames
wrdata ac.txt h z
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

xcore VDD 0 VIP VIN VOP VON VOCM IBIAS VCN VBP VCP VBT VDD VDD 0 0 0 0 0 cmc cmc furdrv_core
xbias VDD 0 IBIAS VCN VBP VCP VDD VOCM VBT furdrv_bias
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
set filetype=ascii
write noise_parts.txt
let switches = 0
foreach gate xswp xswn
  let switches = switches + onoise_total.m.xcdac.{$gate}.xmn.msky130_fd_pr__nfet_01v8_lvt^2
  let switches = switches + onoise_total.m.xcdac.{$gate}.xmp.msky130_fd_pr__pfet_01v8_lvt^2
end
let noise_total = onoise_total
let noise_switches = sqrt(switches)
print noise_total noise_switches
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
quit 0
.endc
.end
"""

# the thd_nyquist deck's tone tracked without a break, for the driver's own distortion: the switches
# become their resistance at 0.9 V with their capacitance there, half at each end, and the CDAC follows
TONE_PERIODS = 4


def tone_circuit(r_switch, c_switch):
    lines = [SUPPLIES.rstrip(), "xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv", ""]
    for side in ("p", "n"):
        node, cdac = f"OUT{side.upper()}", f"C{side.upper()}"
        lines += [f"rsw{side} {node} {cdac} {r_switch:.6g}", f"cswf{side} {node} 0 {c_switch / 2:.6g}",
                  f"cswd{side} {cdac} 0 {c_switch / 2:.6g}"]
        lines += [f"xc{side}{unit} {cdac} 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" for unit in (1, 2)]
    amplitude = model.THD_INPUT / 2
    lines += ["", "vcm src_cm 0 0.5", f"vsp srcp src_cm sin(0 {amplitude:g} {model.THD_FREQUENCY:g})",
              f"vsn src_cm srcn sin(0 {amplitude:g} {model.THD_FREQUENCY:g})", "rsp srcp INP 50", "rsn srcn INN 50", ""]
    return "\n".join(lines)


def tone_control():
    end = TONE_PERIODS / model.THD_FREQUENCY
    return f""".control
set num_threads=1
save OUTP OUTN VOCM CP CN
tran 1n {end:.10g} 0 1n
let cm = 1000*((v(outp) + v(outn))/2 - v(vocm))
let cm_check_mv = 1e3
meas tran cm_check_mv avg cm from={end / 2:.10g} to={end:.10g} > /dev/null
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
linearize CP CN
let v_diff = v(cp) - v(cn)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v_diff
quit 0
.endc
.end
"""


# R_FLT from 0.1 V across one side; C_FLT with the open switch's near side, and C_DAC with its far
# side, from the current of 1 V at 1 MHz on both at once, so that the switch's own coupling carries none.
# Both sides are driven in opposition, so a capacitor across the pair counts twice, as the differential
# kick-back sees it.
PASSIVES = """vdd VDD 0 {vdd}
xfilter vop von outp outn 0 furdrv_filter
vop vop 0 0.9
von von 0 0.9
vfp outp 0 dc 0.8 ac 1
vfn outn 0 dc 0.9 ac -1

vclk clk 0 0
xcdac VDD 0 outp outn clk cp cn bench_cdac
vcp cp 0 dc 0.9 ac 1
vcn cn 0 dc 0.9 ac -1

* closed switches: both ends of one on vsw for its capacitance, 1 mV across another for its resistance
vctl ctl 0 {vdd}
vctlb ctlb 0 0
vsw sw 0 dc 0.9 ac 1
xsw VDD 0 sw sw ctl ctlb bench_tgate
vron_a ron_a 0 0.9
vron_b ron_b 0 0.899
xron VDD 0 ron_a ron_b ctl ctlb bench_tgate

* an open switch on vopen; and the settle deck's open precharge gate, its far side on vfix
vopen open 0 dc 0.9 ac 1
xopen VDD 0 open open 0 VDD bench_tgate
vpre pre 0 0.9
vfix fix 0 dc 0.9 ac 1
xfix VDD 0 pre fix 0 VDD bench_tgate
"""

# where the closed switch is taken: the swing of each side about 0.9 V, finely enough to follow the
# slow corners, where the switch is barely on near the common mode
SWITCH_VOLTAGES = tuple(round(0.5 + 0.05 * k, 2) for k in range(17))


def passives_control(voltages=SWITCH_VOLTAGES):
    lines = [".control", "set num_threads=1", "set numdgt=10", "op",
             "let r_filter = 0.1/abs(i(vop))",
             "print r_filter",
             "ac lin 1 1meg 1meg"]
    for name, source in (("c_filter", "vfp"), ("c_dac", "vcp"), ("c_switch_open", "vopen"), ("c_fixture", "vfix")):
        lines.append(f"let {name} = imag(-i({source}))/(2*pi*1e6)")
    lines.append("print c_filter c_dac c_switch_open c_fixture")
    for voltage in voltages:
        capacitance, resistance = switch_names(voltage)
        lines += [f"alter vsw dc={voltage:g}", f"alter vron_a dc={voltage + 0.0005:g}", f"alter vron_b dc={voltage - 0.0005:g}",
                  "op", f"let {resistance} = 0.001/abs(i(vron_a))", f"print {resistance}",
                  "ac lin 1 1meg 1meg", f"let {capacitance} = imag(-i(vsw))/(2*pi*1e6)", f"print {capacitance}"]
    return "\n".join(lines + ["quit 0", ".endc", ".end", ""])


def switch_names(voltage):
    millivolts = round(voltage * 1000)
    return f"c_switch_{millivolts}mv", f"r_switch_{millivolts}mv"


# the bench decks that the model bench reruns, and where each of their includes is found here;
# the core's include takes the corner's header and signoff's netlist
RERUNS = {
    "settle": ("benches/settle.sp", {
        "../ip/furdrv_core.spice": None,
        "../ip/furdrv.spice": "ip/furdrv.spice",
        "cdac.spice": "benches/cdac.spice",
        "kickback.spice": "benches/kickback.spice",
    }),
    "thd_nyquist": ("benches/thd_nyquist.sp", {
        "../ip/furdrv_core.spice": None,
        "../ip/furdrv.spice": "ip/furdrv.spice",
        "cdac.spice": "benches/cdac.spice",
        "thd_record.spice": "benches/thd_record.spice",
    }),
}


class BenchError(RuntimeError):
    pass


def deck(title, header, netlist, circuit, control, root=ROOT):
    """A block deck on the corner's header and netlist, with furdrv and the bench CDAC above them."""
    includes = [header, netlist, root / "ip/furdrv.spice", root / "benches/cdac.spice"]
    return "\n".join([f"* furdrv model: {title}"] + [f'.include "{path}"' for path in includes]
                     + [circuit, control])


def bench_deck(bench, header, netlist, root=ROOT):
    """A bench's own deck, with the corner's header and netlist in place of its core and supply."""
    path, places = RERUNS[bench]
    lines, found = [], set()
    for line in (root / path).read_text().splitlines():
        stripped = line.strip()
        include = re.match(r"^\.include\s+(\S+)$", stripped, re.I)
        if include and include.group(1) in places:
            name = include.group(1)
            found.add(f".include {name}")
            if places[name] is None:
                lines += [f'.include "{header}"', f'.include "{netlist}"']
            else:
                lines.append(f'.include "{root / places[name]}"')
        elif include:
            raise BenchError(f"{path} includes {include.group(1)}, which the model bench can't place")
        elif re.match(r"^\.param\s+vdd\s*=", stripped, re.I):
            found.add(".param vdd")
        else:
            lines.append(line)
    missing = sorted({f".include {name}" for name in places} - found | {".param vdd"} - found)
    if missing:
        raise BenchError(f"{path} no longer has {', '.join(missing)}, so it can't be rerun here")
    return "\n".join(lines) + "\n"


def probed_furdrv(root=ROOT):
    """furdrv as ip/furdrv.spice draws it, with VOP and VON brought out and an ammeter into each side of the filter."""
    text = (root / "ip/furdrv.spice").read_text()
    body = re.search(r"^\.subckt\s+furdrv\s+([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("ip/furdrv.spice has no subcircuit furdrv")
    ports, lines = body.group(1).split(), body.group(2).splitlines()
    if any(line.lstrip().startswith("+") for line in lines) or {"VOP", "VON"} & {port.upper() for port in ports}:
        raise BenchError("ip/furdrv.spice: furdrv has changed its form, so its filter can't be probed here")

    probed, found = [f".subckt furdrv_probed {' '.join(ports)} VOP VON"], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "xfilter":
            if len(words) != 7 or [word.upper() for word in words[1:3]] != ["VOP", "VON"]:
                raise BenchError(f"ip/furdrv.spice: the filter is placed as '{line.strip()}', not on VOP and VON")
            probed += ["vsensep VOP filter_p 0", "vsensen VON filter_n 0",
                       " ".join([words[0], "filter_p", "filter_n"] + words[3:])]
            found = True
        else:
            probed.append(line)
    if not found:
        raise BenchError("ip/furdrv.spice: furdrv has no xfilter")
    return "\n".join(probed + [".ends furdrv_probed", ""])


def start(folder, name, text):
    """Start one deck in batch, its output going to NAME.log."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    """Wait for a deck that start() began and return what it printed as name = value, each once."""
    returncode = process.wait()
    output = (folder / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {name}.log")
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


def simulate(folder, name, text):
    """Run one deck in batch and return what it printed as name = value, each once."""
    return finish(folder, name, start(folder, name, text))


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


def loop_response(folder):
    data = post.read_wrdata(folder / "ac.txt", ["frequency", ("h", True), ("z", True)])
    if np.any(data["frequency"] <= 0) or np.any(np.diff(data["frequency"]) <= 0):
        raise BenchError("ac.txt: the frequencies do not rise")
    return data["frequency"], data["h"], data["z"]


def closed_loop(folder):
    """DC gain magnitude at the sweep's start and the first -3 dB frequency above it."""
    frequency, response, _ = loop_response(folder)
    magnitude = np.abs(response)
    gain = magnitude[0]
    below = np.flatnonzero(magnitude < gain / math.sqrt(2))
    if gain <= 0 or below.size == 0 or below[0] == 0:
        raise BenchError("ac.txt: the closed-loop gain never falls 3 dB inside the sweep")
    k = below[0]
    level = np.log10(gain / math.sqrt(2))
    share = (np.log10(magnitude[k - 1]) - level) / (np.log10(magnitude[k - 1]) - np.log10(magnitude[k]))
    bandwidth = 10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1]))
    return float(gain), float(bandwidth)


def tank_impedance(frequency, r_output, l_output, r_output_open, c_output):
    """r_output in series with l_output, r_output_open and c_output in parallel."""
    s = 2j * np.pi * np.asarray(frequency)
    return r_output + 1 / (1 / (s * l_output) + 1 / r_output_open + s * c_output)


def output_impedance(folder):
    """The tank that stands for the closed loop's output impedance, and how far it strays over its band.

    Well below the loop's crossover the output looks like r_output in series with an
    inductance, so r_output comes from the sweep's first point. Where the reactance falls
    through zero the tank resonates at f_0, and the rest of the tank is fitted below f_0 / 2,
    where the kick-back rings. Past r_output the tank's admittance is linear in its parameters,

        Y = 1 / (Z - r_output) = 1 / (j w l_output) + 1 / r_output_open + j w c_output,

    so its real part gives 1 / r_output_open and its imaginary part 1 / l_output and c_output,
    each point weighted by 1 / |Y| so that every point counts by its relative error in Z.
    """
    frequency, _, z = loop_response(folder)
    r_output = z[0].real
    if r_output <= 0 or z[0].imag <= 0:
        raise BenchError(f"ac.txt: the output impedance starts at {z[0]:.4g} Ohm, not resistive and inductive")

    falling = np.flatnonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0))
    if falling.size == 0:
        raise BenchError("ac.txt: the output impedance never turns capacitive inside the sweep")
    k = falling[0]
    share = z.imag[k] / (z.imag[k] - z.imag[k + 1])
    resonance = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))

    band = frequency <= resonance / 2
    if np.count_nonzero(band) < 4:
        raise BenchError(f"ac.txt: fewer than four points below {resonance / 2:.4g} Hz")
    w = 2 * np.pi * frequency[band]
    admittance = 1 / (z[band] - r_output)
    weight = 1 / np.abs(admittance)
    conductance = float(np.sum(weight**2 * admittance.real) / np.sum(weight**2))
    columns = np.stack([-1 / w, w], axis=1) * weight[:, None]
    scale = np.linalg.norm(columns, axis=0)
    solution = np.linalg.lstsq(columns / scale, admittance.imag * weight, rcond=None)[0] / scale
    inverse_l, c_output = (float(value) for value in solution)
    if conductance <= 0 or inverse_l <= 0 or c_output <= 0:
        raise BenchError(f"ac.txt: below {resonance / 2:.4g} Hz the output impedance is no tank")
    tank = {"r_output": float(r_output), "l_output": 1 / inverse_l, "r_output_open": 1 / conductance,
            "c_output": c_output}

    fit = tank_impedance(frequency[band], **tank)
    stray = float(np.max(np.abs(fit - z[band]) / np.abs(z[band])))
    return tank, stray


def tone_distortion(folder, periods=2):
    """V3 / V1^3 per side on the CDAC over the tone deck's last periods.

    Each side carries half the differential, so V3 / V1^3 per side is four times the differential's.
    """
    data = post.read_wrdata(folder / "tone.txt", ["time", "v_diff"])
    time, v_diff = data["time"], data["v_diff"]
    span = periods / model.THD_FREQUENCY
    if time[-1] - span < time[0] or np.any(np.diff(time) <= 0):
        raise BenchError(f"tone.txt does not hold {periods} periods of the tone")

    # whole periods exactly, between the simulator's points, so that the tone leaks into no harmonic
    count = 2048 * periods
    instants = time[-1] - span + np.arange(count) * span / count
    samples = np.interp(instants, time, v_diff)
    omega = 2 * np.pi * model.THD_FREQUENCY
    first, third = (2 * np.mean(samples * np.exp(-1j * order * omega * instants)) for order in (1, 3))
    if abs(first) == 0:
        raise BenchError("tone.txt holds no tone")
    return complex(4 * third / first**3), float(20 * np.log10(abs(third) / abs(first)))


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


def settle_errors(folder, times):
    """Signed errors of the transistor settle deck at each time after the switches close, as measure reads them."""
    data = post.read_wrdata(folder / "settle.txt", ["time", "v_diff", "track"])
    return np.array([measure.settling_deviation(data["time"], data["v_diff"], data["track"], read_after=instant)
                     for instant in times])


def precharge(folder, before=1e-9):
    """Differential voltage on the CDAC just before the settle deck's switches close.

    The precharge gate opens 100 ns earlier and leaves its own pedestal, so this is not exactly
    the 0.8 V it was charged to.
    """
    data = post.read_wrdata(folder / "settle.txt", ["time", "v_diff", "track"])
    closing = measure.rising_edge(data["time"], data["track"])
    if closing - before < data["time"][0]:
        raise BenchError("settle.txt starts after the switches close")
    return float(np.interp(closing - before, data["time"], data["v_diff"]))


def load_caps(count=10):
    lines = []
    for side in ("p", "n"):
        lines += [f"xcl{side}{unit} load{side} 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" for unit in range(count)]
    return "\n".join(lines)


def filter_noise(folder):
    """R_FLT's noise on the CDAC, from every res_high_po contribution under the filter's instance."""
    total, count = post.resistor_noise(post.read_raw_point(folder / "noise_parts.txt"), "xdut.xfilter.")
    if not count:
        raise BenchError("noise: no res_high_po contribution under xdut.xfilter, so R_FLT's noise can't be taken out")
    return total


def block_parameters(folder, header, netlist, temperature):
    """Every model parameter from its own block deck at this corner."""
    passives = simulate(folder, "passives", deck("R_FLT, C_FLT, C_DAC and the switch at the corner", header, netlist,
                                                 PASSIVES, passives_control()))
    tracking = TRACKING + probed_furdrv()
    loop = simulate(folder, "loop", deck("closed-loop offset, gain and output impedance", header, netlist,
                                         tracking, LOOP_CONTROL))
    gain, bandwidth = closed_loop(folder)
    output, stray = output_impedance(folder)
    noise = simulate(folder, "noise", deck("noise on the CDAC in track", header, netlist, tracking, NOISE_CONTROL))
    simulate(folder, "slew", deck("output slew current", header, netlist, SLEW_CIRCUIT + load_caps(),
                                  SLEW_CONTROL))

    total = read(noise, "noise_total", "noise")
    passive = math.hypot(filter_noise(folder), read(noise, "noise_switches", "noise"))
    if passive >= total:
        raise BenchError(f"noise: the filter and switches give {passive:.4g} V of {total:.4g} V, leaving no amplifier part")
    open_switch = read(passives, "c_switch_open", "passives")
    middle = switch_names(model.COMMON_MODE)
    simulate(folder, "tone", deck("the driver's own distortion near Nyquist, linear switches", header, netlist,
                                  tone_circuit(read(passives, middle[1], "passives"), read(passives, middle[0], "passives")),
                                  tone_control()))
    driver_hd3, driver_hd3_dbc = tone_distortion(folder)
    figures = {
        "gain": gain,
        "bandwidth": bandwidth,
        "slew_current": slew_current(folder),
        "offset": read(loop, "offset", "loop"),
        "noise_amplifier": math.sqrt(total**2 - passive**2),
        "r_filter": read(passives, "r_filter", "passives"),
        "c_filter": read(passives, "c_filter", "passives"),
        "c_dac": read(passives, "c_dac", "passives"),
        "switch_voltage": SWITCH_VOLTAGES,
        "switch_capacitance": [read(passives, switch_names(voltage)[0], "passives") - open_switch
                               for voltage in SWITCH_VOLTAGES],
        "switch_resistance": [read(passives, switch_names(voltage)[1], "passives") for voltage in SWITCH_VOLTAGES],
        "driver_hd3_real": driver_hd3.real,
        "driver_hd3_imag": driver_hd3.imag,
        "temperature": temperature,
    } | output
    extra = {"noise_total": total, "noise_passive": passive, "density_1mhz": density_at(folder, 1e6),
             "output_stray": stray, "c_fixture": read(passives, "c_fixture", "passives"),
             "driver_hd3_dbc": driver_hd3_dbc}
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


def early_figures(model_errors, transistor_errors):
    """Each early model error against the transistors', in percent of the transistors'."""
    figures = {}
    for instant, ours, theirs in zip(model.KICK_EARLY, model_errors, transistor_errors):
        label = f"{round(instant * 1e9)}ns"
        if theirs == 0:
            raise BenchError(f"settle: the transistors' error at {label} is exactly zero")
        figures |= {f"model_early_{label}_mv": ours * 1e3, f"transistor_early_{label}_mv": theirs * 1e3,
                    f"early_{label}_pct": 100 * abs(ours - theirs) / abs(theirs)}
    return figures


def run(folder, header, netlist, temperature):
    # the thd_nyquist deck, the longest, needs nothing from the others, so it runs beside them
    nyquist = start(folder, "thd_nyquist", bench_deck("thd_nyquist", header, netlist))
    try:
        return compare(folder, header, netlist, temperature, nyquist)
    finally:
        if nyquist.poll() is None:
            nyquist.kill()
            nyquist.wait()


def compare(folder, header, netlist, temperature, nyquist):
    parameters, extra = block_parameters(folder, header, netlist, temperature)

    # kick-back, on the settle deck's own CDAC and precharge
    simulate(folder, "settle", bench_deck("settle", header, netlist))
    times = (model.KICK_READ,) + model.KICK_EARLY
    transistor_errors = settle_errors(folder, times)
    extra["precharge"] = precharge(folder)
    model_errors = model.kickback(parameters, times, extra["precharge"], extra["c_fixture"])

    # THD near Nyquist
    finish(folder, "thd_nyquist", nyquist)
    transistor_thd = post.thd_nyquist(folder)["thd_dbc"]
    held = model.thd_record(parameters)
    np.savetxt(folder / "thd_model.txt", held, fmt="%.9e", header="v_diff", comments="")
    model_thd = measure.thd_dbc(held, model.THD_CYCLES)

    codes = model.record(parameters)
    np.savetxt(folder / "record.txt", codes, fmt="%d", header="code", comments="")
    sndr = model.sndr_db(codes, model.CYCLES)

    return parameters, extra, {
        "sndr_db": sndr,
        "model_error_uv": abs(model_errors[0]) * 1e6,
        "transistor_error_uv": abs(transistor_errors[0]) * 1e6,
        "agreement_uv": abs(model_errors[0] - transistor_errors[0]) * 1e6,
    } | early_figures(model_errors[1:], transistor_errors[1:]) | {
        "model_thd_nyquist_dbc": model_thd,
        "transistor_thd_nyquist_dbc": transistor_thd,
        "thd_difference_db": abs(model_thd - transistor_thd),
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
        "r_output_ohm": p.r_output,
        "l_output_uh": p.l_output * 1e6,
        "r_output_open_ohm": p.r_output_open,
        "c_output_pf": p.c_output * 1e12,
        "output_stray_pct": extra["output_stray"] * 100,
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
        "r_switch_ohm": p.r_switch,
        "c_dac_pf": p.c_dac * 1e12,
        "c_switch_pf": p.c_switch * 1e12,
        "driver_hd3_dbc": extra["driver_hd3_dbc"],
        "driver_hd3_deg": math.degrees(math.atan2(p.driver_hd3_imag, p.driver_hd3_real)),
        "c_fixture_pf": extra["c_fixture"] * 1e12,
        "precharge_v": extra["precharge"],
        "temperature_c": p.temperature,
    } | figures
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
