"""Production trim search, run by signoff as a command bench: python3 -m furdrv.trim."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from furdrv import measure

ROOT = Path(__file__).resolve().parents[1]

BITS = 6
CODES = 2**BITS
MID_SCALE = CODES // 2  # the code of every other bench, untrimmed
# A step from code 2**k - 1 to 2**k clears k low bits and sets bit k, and every other step between
# adjacent codes clears and sets the same bits with some higher bits held. The units' currents add,
# so a nominal run measures each of these six kinds of step once, at the carry into each bit, with
# both ends for the reach: 12 codes. FURDRV_TRIM_CODES=all sweeps all 64 (make trim-sweep).
STEP_CODES = tuple(sorted({code for bit in range(BITS) for code in (2**bit - 1, 2**bit)} | {CODES - 1}))
R_IN = R_F = 5e3
R_SOURCE = 50.0
CM_TOLERANCE = 10e-3  # V, output common mode against the VOCM pin
COLD, HOT = -40.0, 85.0
PROBE_LEAST_CHANGE = 0.005  # res_high_po rises about 3 % from 27 C to 85 C and falls as much at -40 C
READ_LIMIT = 20000  # lines read for one request before ngspice counts as hung

FAULT = re.compile(r"^\s*(error|fatal)\b|\berror:|no such command|not available|simulation\(s\) aborted|"
                   r"iteration limit|timestep too small|unable to open|could not find|can't find|"
                   r"undefined (parameter|subcircuit)|unknown (subckt|device|model)", re.I)
PROMPT = re.compile(r"^ngspice \d+ ->")
STEPPED = re.compile(r"gmin stepping|source stepping|transient op", re.I)
LOGIC_NET = re.compile(r"(?:^|[._])(bitb?)(\d)$")  # the DAC's bit and inverted-bit nets, as in ip/furdrv_trim.spice


class TrimError(RuntimeError):
    pass


def deck_text(header, netlist, root=ROOT, nodesets=None):
    trims = "\n".join(f"vtrim{bit} TRIM{bit} 0 0" for bit in reversed(range(BITS)))
    seeds = ""
    if nodesets:
        seeds = "\n* the first operating point's node voltages, trim nets left out\n" + "\n".join(
            f".nodeset v({name})={value:.10g}" for name, value in sorted(nodesets.items())) + "\n"
    return f"""* furdrv trim search
.include "{header}"
.include "{netlist}"
.include "{root}/ip/furdrv.spice"

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 furdrv

* supply, shorted input, VOCM and bias
vdd VDD 0 {{vdd}}
vin src 0 0.5
rsp src INP 50
rsn src INN 50
vocm ocm 0 0.9
rocm ocm VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg

* sampling capacitors in track, 2 pF per side
xcsp1 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* trim code, set by alter
{trims}

* temperature probe: a res_high_po with 1 V across it, apart from the circuit
vprobe probe 0 1
xrprobe probe 0 0 sky130_fd_pr__res_high_po w=2.85 l=20.66

* KLU solves each operating point of the extracted cells in less than half the time; this deck runs
* no .noise, which KLU breaks. Newton's method stops once no node moves by more than reltol of its
* voltage, and at the sign-off's 1e-4 a code's output stopped 3 uV short in a scratch run.
.option klu reltol=1e-6
{seeds}.end
"""


class Ngspice:
    """One interactive ngspice process on a pipe. Every request ends with an echoed marker."""

    def __init__(self, log_path, command=None, read_limit=READ_LIMIT):
        if command is None:
            command = ["ngspice", "-p"]
            if shutil.which("stdbuf"):
                command = ["stdbuf", "-oL", "-eL", *command]
        self.read_limit = read_limit
        self.requests = 0
        self.log = open(log_path, "w")
        try:
            self.process = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            raise TrimError(f"can't start ngspice: {error}") from None

    def ask(self, *commands):
        """Send commands and return what ngspice printed for them, prompts left out."""
        self.requests += 1
        marker = f"@@furdrv {self.requests}"
        try:
            for command in (*commands, f"echo {marker}"):
                self.log.write(f">>> {command}\n")
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TrimError(f"ngspice stopped before '{commands[0]}'") from None

        lines = []
        for _ in range(self.read_limit):
            line = self.process.stdout.readline()
            if not line:
                raise TrimError(f"ngspice ended while answering '{commands[0]}'")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            if not PROMPT.match(line):
                lines.append(line)
        else:
            raise TrimError(f"no answer to '{commands[0]}' within {self.read_limit} lines")

        faults = [line.strip() for line in lines if FAULT.search(line)]
        if faults:
            raise TrimError(f"ngspice: {faults[0]}")
        return lines

    def values(self, *names):
        """Print the named vectors and return them as floats, each printed exactly once."""
        lines = self.ask("print " + " ".join(names))
        found = {}
        for line in lines:
            name, equals, value = line.partition("=")
            if equals:
                found.setdefault(name.strip().lower(), []).append(value.strip())
        result = {}
        for name in names:
            printed = found.get(name.lower(), [])
            if len(printed) != 1:
                raise TrimError(f"ngspice printed {name} {len(printed)} times, not once")
            try:
                result[name] = float(printed[0])
            except ValueError:
                raise TrimError(f"ngspice printed {name} = {printed[0]!r}, which is not a number") from None
            if not math.isfinite(result[name]):
                raise TrimError(f"ngspice printed {name} = {printed[0]}, which is not finite")
        return result

    def close(self):
        """quit, and keep what ngspice still prints."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            for line in self.process.stdout:
                self.log.write(line)
        except OSError:
            pass
        self.process.wait()
        self.log.close()

    def kill(self):
        self.process.kill()
        self.process.wait()
        self.log.close()


class Bench:
    """The trim bench in one ngspice process: codes by alter, temperature by option temp.

    From ngspice's own first guess Newton's method fails on these cells, and each point needs gmin
    stepping (15 to 30 s). From a nearby point it converges in 7 to 30 iterations, so after the first
    point the deck is loaded again with that point's node voltages as nodesets. A new code moves the
    trim logic by the whole supply, so its nets are left out and codes are set by alter. Where a point
    still needs gmin stepping (at fast_cold, say), every later code is loaded afresh from the last
    point, with the logic nets at that code's levels."""

    def __init__(self, simulator, vdd, seeded_deck):
        self.simulator = simulator
        self.vdd = vdd
        self.bits = None
        self.temperature = None
        self.seeded_deck = seeded_deck
        self.voltages = None
        self.reload = False

    def set_code(self, code):
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise TrimError(f"code {code!r} is outside 0 to {CODES - 1}")
        bits = [(code >> bit) & 1 for bit in range(BITS)]
        changed = [bit for bit in range(BITS) if self.bits is None or bits[bit] != self.bits[bit]]
        if changed:
            self.simulator.ask(*(f"alter vtrim{bit} dc = {self.vdd * bits[bit]:g}" for bit in changed))
        self.bits = bits

    def set_temperature(self, temp):
        self.simulator.ask(f"option temp = {temp:g}")
        self.temperature = temp

    def node_voltages(self):
        """Every node voltage of the last operating point, without branches or device internals."""
        voltages = {}
        for line in self.simulator.ask("print all"):
            name, equals, value = line.partition(" = ")
            name = name.strip()
            if not equals or "#" in name or name.startswith(("m.", "@")):
                continue
            try:
                voltages[name] = float(value)
            except ValueError:
                raise TrimError(f"ngspice printed {name} = {value.strip()!r}, which is not a number") from None
        if not voltages:
            raise TrimError("ngspice printed no node voltages")
        return voltages

    def load(self, code=None):
        """Load the deck again with the last point's node voltages as nodesets: without the trim nets, or
        with all of them and the logic at the levels of code."""
        nodesets = {}
        for name, value in self.voltages.items():
            lower = name.lower()
            if code is None:
                if "trim" not in lower:
                    nodesets[name] = value
                continue
            logic = LOGIC_NET.search(lower)
            if logic:
                high = (code >> int(logic.group(2))) & 1
                value = self.vdd * (high if logic.group(1) == "bit" else 1 - high)
            nodesets[name] = value
        header, netlist, path = self.seeded_deck
        path.write_text(deck_text(header, netlist, nodesets=nodesets))
        self.simulator.ask("remcirc", f"source {path}")
        self.bits = [0] * BITS
        if self.temperature is not None:
            self.set_temperature(self.temperature)

    def offset(self, code):
        """Input-referred offset at INP, INN in volts, after checking the output common mode."""
        if self.reload and self.bits != [(code >> bit) & 1 for bit in range(BITS)]:
            self.load(code)
        self.set_code(code)
        stepped = any(STEPPED.search(line) for line in self.simulator.ask("op"))
        read = self.simulator.values("v(outp)", "v(outn)", "v(vocm)")
        if self.voltages is None:
            self.voltages = self.node_voltages()
            self.load()
        elif stepped or self.reload:
            self.reload = True
            self.voltages = self.node_voltages()
        common_mode = (read["v(outp)"] + read["v(outn)"]) / 2
        if abs(common_mode - read["v(vocm)"]) > CM_TOLERANCE:
            raise TrimError(f"at code {code} the output common mode is {common_mode:.4f} V against VOCM at "
                            f"{read['v(vocm)']:.4f} V, so the operating point is not the amplifier's")
        return measure.input_offset(read["v(outp)"] - read["v(outn)"], R_IN, R_F, R_SOURCE)

    def probe_resistance(self):
        current = self.simulator.values("i(vprobe)")["i(vprobe)"]
        if current == 0:
            raise TrimError("the temperature probe carries no current")
        return abs(1 / current)


def search(offset_at):
    """Best code for a monotonic offset(code): a guess from the slope between codes 0 and 32, then a walk
    to the two codes that straddle the zero."""
    measured = {}

    def offset(code):
        if code not in measured:
            value = offset_at(code)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"the offset at code {code} is {value!r}, not a finite number")
            measured[code] = value
        return measured[code]

    # slope over the lower half, whose codes the sweep measures anyway
    slope = (offset(MID_SCALE) - offset(0)) / MID_SCALE
    if slope == 0:
        raise TrimError(f"the offset is the same at codes 0 and {MID_SCALE}, so the trim does not act")
    rising = slope > 0
    guess = min(max(round(MID_SCALE - offset(MID_SCALE) / slope), 0), CODES - 1)

    def wants_higher(code):
        return (offset(code) < 0) == rising

    # Each operating point takes seconds, so the guess saves most of them. The walk still ends on the
    # zero's two neighbours wherever the steps are uneven.
    code = guess
    if wants_higher(code):
        while code + 1 < CODES and wants_higher(code + 1):
            code += 1
        candidates = [code, code + 1]
    else:
        while code > 0 and not wants_higher(code - 1):
            code -= 1
        candidates = [code - 1, code]
    best = min((c for c in candidates if 0 <= c < CODES), key=lambda c: abs(offset(c)))
    return best, measured


def sweep_figures(offsets):
    """Range in volts from the DAC's zero to the nearer end, the largest step between adjacent codes
    among those measured, and how many such steps there were; offsets maps code to volts."""
    missing = [code for code in STEP_CODES if code not in offsets]
    if missing:
        raise TrimError(f"the sweep needs codes {', '.join(map(str, missing))}")
    if not all(0 <= code < CODES and math.isfinite(value) for code, value in offsets.items()):
        raise TrimError(f"the sweep needs finite offsets at codes 0 to {CODES - 1}")
    zero = (offsets[MID_SCALE - 1] + offsets[MID_SCALE]) / 2
    reach = min(abs(offsets[0] - zero), abs(offsets[CODES - 1] - zero))
    steps = [abs(offsets[code + 1] - offsets[code]) for code in sorted(offsets) if code + 1 in offsets]
    return reach, max(steps), len(steps)


def sweep_codes(setting):
    """The codes of a nominal run: STEP_CODES, or all of them with FURDRV_TRIM_CODES=all."""
    if setting in ("", None):
        return STEP_CODES
    if setting == "all":
        return tuple(range(CODES))
    raise TrimError(f"FURDRV_TRIM_CODES is {setting!r}; it may only be 'all' or unset")


def _environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise TrimError(f"{path} does not exist")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise TrimError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
        raise TrimError("SIGNOFF_VDD must be positive and SIGNOFF_TEMP finite")
    nominal = os.environ.get("SIGNOFF_SEED", "") == ""
    return folder, header, netlist, vdd, temp, nominal, sweep_codes(os.environ.get("FURDRV_TRIM_CODES"))


def run(folder, header, netlist, vdd, temp, nominal, codes=STEP_CODES, command=None, read_limit=READ_LIMIT):
    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist))
    simulator = Ngspice(folder / "trim.log", command, read_limit)
    try:
        # num_threads is read when the circuit is loaded, so it is set before source.
        simulator.ask("set num_threads=1", "set numdgt=10", f"source {deck}")
        bench = Bench(simulator, vdd, (header, netlist, folder / "trim_seeded.sp"))

        # Each operating point of the extracted cells takes seconds, so no code is solved twice.
        code, measured = search(bench.offset)

        def offset(code):
            if code not in measured:
                measured[code] = bench.offset(code)
            return measured[code]

        figures = {"offset_uv": abs(measured[code]) * 1e6, "offset_untrimmed_uv": offset(MID_SCALE) * 1e6}
        resistance = bench.probe_resistance()

        if nominal:
            reach, step, steps = sweep_figures({c: offset(c) for c in codes})
            figures |= {"range_mv": reach * 1e3, "step_uv": step * 1e6, "steps_measured": steps}

        for name, held_temp in (("offset_cold_uv", COLD), ("offset_hot_uv", HOT)):
            bench.set_temperature(held_temp)
            figures[name] = abs(bench.offset(code)) * 1e6
            change = bench.probe_resistance() / resistance - 1
            direction = math.copysign(1, held_temp - temp)
            if abs(held_temp - temp) > 1 and change * direction < PROBE_LEAST_CHANGE:
                raise TrimError(f"at {held_temp:g} C the probe resistor moved {change * 100:.2f} % from its value at "
                                f"{temp:g} C, so the temperature did not change")
        figures["code"] = code
    except BaseException:
        simulator.kill()
        raise
    simulator.close()
    return figures


def main():
    try:
        figures = run(*_environment())
    except (TrimError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name in ("offset_uv", "offset_untrimmed_uv", "offset_cold_uv", "offset_hot_uv", "code", "range_mv", "step_uv",
                 "steps_measured"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if name in ("code", "steps_measured") else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
