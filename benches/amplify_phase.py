"""Amplify-phase testbench shared by the loop and noise benches."""

import math
import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass

import numpy as np

import waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = os.path.join(ROOT, "benches", "lib", "sources.spice")

VCM = 0.6
INPUT_DIFFERENTIAL = 0.1
HOLD_NODES = ("xp", "xn", "cmc")
CHECKED_NODES = ("outp", "outn", "xp", "xn", "cmc")

# code for +0.1 V: comparators 0 and 1 high, 2 low, so the residue is near zero
DAC_CODE = {"dacp0": 1, "dacp1": 1, "dacp2": 0, "dacn0": 0, "dacn1": 0, "dacn2": 1}
SEGMENTS = ("0", "1", "2", "3a", "3b")


class BenchError(Exception):
    pass


def progress(text):
    print(text, flush=True)


@dataclass
class Settings:
    folder: str
    header: str
    netlist: str
    corner: str
    vdd: float
    msps: float
    temp: float

    @property
    def period(self):
        return 1 / (8 * self.msps * 1e6)

    @property
    def fast(self):
        return self.msps > 10


def settings_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_MSPS", "SIGNOFF_TEMP")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    try:
        numbers = {name: float(environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_MSPS", "SIGNOFF_TEMP")}
    except ValueError as error:
        raise BenchError(f"unreadable corner setting: {error}") from error
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environ[name]):
            raise BenchError(f"{name} names no file: {environ[name]}")
    return Settings(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                    environ.get("SIGNOFF_CORNER", "unnamed"), numbers["SIGNOFF_VDD"], numbers["SIGNOFF_MSPS"],
                    numbers["SIGNOFF_TEMP"])


# Netlist handling

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


def read_subckts(text):
    cells = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt in {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise BenchError(f"subckt {current.name} has no .ends")
    return cells


def instance(line):
    """Name, nodes, model and parameters of an X or M line."""
    words = line.split()
    name = words[0]
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) < 2:
        raise BenchError(f"cannot read instance: {line}")
    return name, positional[:-1], positional[-1], parameters


def is_mos(model):
    return re.search(r"(nmos|pmos|nfet|pfet)", model.lower()) is not None


def move_gates(cell, net, probe):
    """Copy of a cell with every MOS gate on net moved to probe; diode-connected devices keep theirs."""
    moved, kept, lines = [], [], []
    for line in cell.lines:
        if line[0].lower() in "xm":
            name, nodes, model, _ = instance(line)
            if is_mos(model) and len(nodes) == 4 and nodes[1] == net:
                # An extractor may name either diffusion the drain, so a diode can have its gate on the source.
                if net in (nodes[0], nodes[2]):
                    kept.append(name)
                else:
                    words = line.split()
                    words[2] = probe
                    line = " ".join(words)
                    moved.append(name)
        lines.append(line)
    if not moved:
        raise BenchError(f"no MOS gate on net {net} in {cell.name}")
    return lines, moved, kept


def uses_net(cell, net):
    for line in cell.lines:
        if line[0].lower() in "xmrcvlibe":
            words = line.split()
            if net in words[1:]:
                return True
    return False


def subckt_text(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}", ""])


AMPLIFIER_PORTS = ["vdd", "vss", "ibias", "fast", "phi1e", "phi2", "inp", "inn", "outp", "outn", "vcm", "vcmi"]


def amplifier_variants(cells):
    """The amplifier with cmc brought out, and with each common-mode loop opened at its gates."""
    amplifier = cells.get("amplifier")
    if amplifier is None:
        raise BenchError("the netlist has no amplifier")
    if amplifier.ports != AMPLIFIER_PORTS:
        raise BenchError(f"amplifier ports changed: {' '.join(amplifier.ports)}")
    for net in ("cmc", "ncm"):
        if not uses_net(amplifier, net):
            raise BenchError(f"the amplifier has no net {net}")

    text = [subckt_text("amplifier_hold", amplifier.ports + ["cmc"], amplifier.lines)]
    report = {}
    for loop, net in (("cmfb", "cmc"), ("first_stage", "ncm")):
        lines, moved, kept = move_gates(amplifier, net, f"{net}_gate")
        ports = amplifier.ports + (["cmc"] if net != "cmc" else []) + [net, f"{net}_gate"]
        text.append(subckt_text(f"amplifier_{loop}_break", ports, lines))
        report[loop] = (moved, kept)
    return "\n".join(text), report


# Deck parts

def supplies(settings):
    fast = "{vdd}" if settings.fast else "0"
    return f"""
* supply, bias and references
vsupply vdd 0 dc {{vdd}} ac 0
ibias_src 0 ibias 20u
rbias ibias 0 1meg
vfast fast 0 {fast}
xrefs vrefp vrefn vcm bench_references
"""


def clocks_running(settings, edge=0.1e-9, frame_periods=8):
    """phi1e 0..2T, bench input switch 0..2.5T, phi2 and the DAC lines 3T..7.5T, every 8T.

    A longer frame stretches the amplify phase, which then ends 0.5T before the frame does.
    """
    period = settings.period
    frame = frame_periods * period
    amplify_end = (frame_periods - 0.5) * period

    def high_at_start(fall, rise):
        return f"pulse({{vdd}} 0 {fall:.6g} {edge:g} {edge:g} {rise - fall - edge:.6g} {frame:.6g})"

    def low_at_start(rise, fall):
        return f"pulse(0 {{vdd}} {rise:.6g} {edge:g} {edge:g} {fall - rise - edge:.6g} {frame:.6g})"

    lines = ["", "* clocks with 0.1 ns edges",
             f"vphi1e phi1e 0 {high_at_start(2 * period, frame)}",
             f"vphi1 phi1 0 {high_at_start(2.5 * period, frame)}",
             f"vphi1b phi1b 0 {low_at_start(2.5 * period, frame)}",
             f"vphi2 phi2 0 {low_at_start(3 * period, amplify_end)}"]
    for name, bit in DAC_CODE.items():
        wave = low_at_start(3 * period, amplify_end) if bit else "0"
        lines.append(f"v{name} {name} 0 {wave}")
    return "\n".join(lines) + "\n"


def clocks_held():
    lines = ["", "* clocks held in the amplify phase",
             "vphi1e phi1e 0 0", "vphi1 phi1 0 0", "vphi1b phi1b 0 {vdd}", "vphi2 phi2 0 {vdd}"]
    for name, bit in DAC_CODE.items():
        lines.append(f"v{name} {name} 0 {'{vdd}' if bit else '0'}")
    return "\n".join(lines) + "\n"


def clocks_sampling():
    lines = ["", "* clocks held in the sampling phase, just before phi1e falls",
             "vphi1e phi1e 0 {vdd}", "vphi1 phi1 0 {vdd}", "vphi1b phi1b 0 0", "vphi2 phi2 0 0"]
    lines += [f"v{name} {name} 0 0" for name in DAC_CODE]
    return "\n".join(lines) + "\n"


def input_switches():
    """Kit transmission gates stand in for the bootstrapped input switch, which this bench does not list."""
    lines = ["", "* input sampled on the bottom plates while phi1 is high",
             f"vinp_src vinp 0 {VCM + INPUT_DIFFERENTIAL / 2:g}",
             f"vinn_src vinn 0 {VCM - INPUT_DIFFERENTIAL / 2:g}"]
    for side, source in (("p", "vinp"), ("n", "vinn")):
        for segment in SEGMENTS:
            plate = f"s{side}{segment}"
            lines.append(f"xin{side}{segment}_n {plate} phi1 {source} 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1")
            lines.append(f"xin{side}{segment}_p {plate} phi1b {source} vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1")
    return "\n".join(lines) + "\n"


def stage(amplifier="amplifier_hold", extra_ports=("cmc",), voltage_ac=0):
    """Amplifier, capacitors and switches wired as in mobshift_core, outputs split for loop breaking."""
    return f"""
* amplifier outputs aop and aon, load side outp and outn
xamp vdd 0 ibias fast phi1e phi2 xn xp aop aon vcm vcmi {' '.join(extra_ports)} {amplifier}
vprobep outp aop dc 0 ac {voltage_ac} 0
vproben outn aon dc 0 ac {voltage_ac} 180
iprobep 0 aop dc 0 ac 0 0
iproben 0 aon dc 0 ac 0 180

* capacitor array and DAC switches
xcaps sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn 0 cap_array
xdac vdd 0 phi1e phi2 dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 vrefp vrefn vcm vcmi
+ sp0 sp1 sp2 sp3a sp3b sn0 sn1 sn2 sn3a sn3b xp xn fp fn outp outn strobe dac_switches

* next stage, 1 pF and 0.1 pF of wiring per side
xloadp outp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xloadn outn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xwirep outp 0 cparasitic C=100f
xwiren outn 0 cparasitic C=100f
"""


def holds(values):
    """Each floating node tied through 1 Gohm to a source that a DC servo keeps at its transient value.

    Gate leakage drops a few hundred mV across 1 Gohm on cmc, so the servo gain is 1e6. Its filter pole sits at 0.16 uHz, which leaves the servo loop far below 0 dB at 1 kHz.
    The hold resistors are noiseless because the path exists only in the bench.
    """
    lines = ["", "* floating nodes held at their transient values"]
    for node, value in values.items():
        lines += [f"ehold_{node} hold_{node}_sense 0 {node} 0 1",
                  f"rhold_{node}_filter hold_{node}_sense hold_{node}_slow 1 noisy=0",
                  f"chold_{node} hold_{node}_slow 0 1meg",
                  f"bhold_{node} hold_{node}_drive 0 v={value:.12g}+1e6*({value:.12g}-v(hold_{node}_slow))",
                  f"rhold_{node} {node} hold_{node}_drive 1g noisy=0"]
    return "\n".join(lines) + "\n"


def start_servo():
    """DC servos that put the outputs at vcm with no differential, to start cmc near its steady value.

    The cmc servo works through 1 Mohm, because the SC-CMFB switches leak about a nanoampere at 105 C.
    """
    return """
* start-up servos through 1 Gohm
bstart_xp start_xp 0 v=v(vcmi)+(v(outp)-v(outn))
bstart_xn start_xn 0 v=v(vcmi)-(v(outp)-v(outn))
bstart_cmc start_cmc 0 v=0.6+100*((v(outp)+v(outn))/2-v(vcm))
rstart_xp xp start_xp 1g noisy=0
rstart_xn xn start_xn 1g noisy=0
rstart_cmc cmc start_cmc 1meg noisy=0
"""


def deck(settings, title, variants, body, control):
    return f"""* {title}
.include {settings.header}
.include {settings.netlist}
.include {variants}
.include {SOURCES}
.option method=gear reltol=1e-4
{body}
.control
set num_threads=1
{control.strip()}
.endc
.end
"""


def print_nodes():
    return "print " + " ".join(f"v({node})" for node in CHECKED_NODES)


# Running ngspice

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix"
                     r"|could not be simulated|no such vector|no convergence", re.IGNORECASE | re.MULTILINE)


RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def log_failures(text):
    """Failure lines of an ngspice log.

    A singular-matrix warning that gmin or source stepping then resolved is not a failure, because the
    extracted amplifier has inner nets that start singular before gmin is applied.
    """
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if RECOVERED.search(text):
        failures = [line for line in failures if not line.lower().startswith("warning: singular matrix")]
    return failures


class Simulator:
    def __init__(self, settings):
        self.settings = settings
        self.seconds = 0.0

    def run(self, name, text):
        folder = self.settings.folder
        path = os.path.join(folder, f"{name}.sp")
        log = os.path.join(folder, f"{name}.log")
        with open(path, "w") as handle:
            handle.write(text)
        started = time.monotonic()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        elapsed = time.monotonic() - started
        self.seconds += elapsed
        with open(log) as handle:
            output = handle.read()
        failures = log_failures(output)
        progress(f"ran {name}.sp in {elapsed:.1f} s")
        if result.returncode != 0 or failures:
            detail = "; ".join(failures[:3]) or f"exit code {result.returncode}"
            raise BenchError(f"{name}.sp failed: {detail} (see {log})")
        return output


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Reading results

def read_prints(text, names):
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s+=\s+(\S+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name.lower() not in values:
            raise BenchError(f"ngspice printed no value for {name}")
        try:
            result[name] = float(values[name.lower()])
        except ValueError as error:
            raise BenchError(f"unreadable value for {name}: {values[name.lower()]}") from error
        if not math.isfinite(result[name]):
            raise BenchError(f"{name} is {result[name]}")
    return result


def read_table(path, columns, scale):
    try:
        return waveform.read_table(path, columns, scale)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from error


# Transient and hold values

def start_values(simulator, variants):
    settings = simulator.settings
    body = supplies(settings) + clocks_held() + input_switches() + stage() + start_servo()
    text = simulator.run("start", deck(settings, "amplify phase start-up point", variants, body,
                                       "op\n" + print_nodes()))
    values = read_prints(text, [f"v({node})" for node in CHECKED_NODES])
    differential = values["v(outp)"] - values["v(outn)"]
    common = (values["v(outp)"] + values["v(outn)"]) / 2
    if abs(differential) > 5e-3 or abs(common - VCM) > 20e-3:
        raise BenchError(f"start-up servo left the outputs at {differential * 1e3:.1f} mV differential, "
                         f"{common * 1e3:.1f} mV common mode")
    progress(f"start point: cmc {values['v(cmc)']:.4f} V")
    return values["v(cmc)"]


def transient_end(simulator, variants, conversions=3):
    """Node voltages 0.5 ns before phi2 falls in the last of a few conversions."""
    settings = simulator.settings
    cmc = start_values(simulator, variants)
    period = settings.period
    stop = (conversions - 1) * 8 * period + 7.5 * period
    instant = stop - 0.5e-9
    maximum_step = period / 50

    control = f"""
save {' '.join(f'v({node})' for node in CHECKED_NODES)}
tran {maximum_step / 4:.4g} {stop:.9g} 0 {maximum_step:.4g}
set wr_singlescale
set wr_vecnames
wrdata transient.dat {' '.join(f'v({node})' for node in CHECKED_NODES)}
"""
    body = (supplies(settings) + clocks_running(settings) + input_switches() + stage()
            + f"\n.ic v(cmc)={cmc:.9g}\n")
    simulator.run("transient", deck(settings, "amplify phase transient", variants, body, control))
    table = read_table(os.path.join(settings.folder, "transient.dat"), [f"v({node})" for node in CHECKED_NODES], "time")
    end = values_at(table, "time", instant)
    residue = end["outp"] - end["outn"]
    progress(f"end of amplify phase after {conversions} conversions: residue {residue * 1e3:.2f} mV, "
             f"output common mode {(end['outp'] + end['outn']) / 2:.4f} V, cmc {end['cmc']:.4f} V")
    return end


def values_at(table, scale, instant):
    times = table.get(scale)
    if times is None or np.any(np.diff(times) <= 0):
        raise BenchError(f"the table has no increasing {scale}")
    if not times[0] <= instant <= times[-1]:
        raise BenchError(f"{instant:.4g} s lies outside the simulated {times[0]:.4g} to {times[-1]:.4g} s")
    values = {}
    for name, column in table.items():
        if name != scale:
            values[name[2:-1] if name.startswith("v(") else name] = float(np.interp(instant, times, column))
    return values


def operating_point_error(text, end):
    """Largest distance in volts between the held operating point and the end of the transient."""
    point = read_prints(text, [f"v({node})" for node in CHECKED_NODES])
    return max(abs(point[f"v({node})"] - end[node]) for node in CHECKED_NODES)


def prepare(settings):
    os.makedirs(settings.folder, exist_ok=True)
    with open(settings.netlist) as handle:
        cells = read_subckts(handle.read())
    for name in ("amplifier", "cap_array", "dac_switches"):
        if name not in cells:
            raise BenchError(f"the netlist has no {name}")
    text, report = amplifier_variants(cells)
    variants = os.path.join(settings.folder, "amplifier_variants.spice")
    with open(variants, "w") as handle:
        handle.write(text)
    return cells, variants, report
