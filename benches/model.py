#!/usr/bin/env python3
"""Stage model against the signal path."""

import math
import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(ROOT, "model"))
import amplify_phase as phase  # noqa: E402
import make_levels  # noqa: E402
import noise  # noqa: E402
import stage_model as model  # noqa: E402
import stage_post  # noqa: E402
from amplify_phase import BenchError, progress  # noqa: E402
from waveform import WaveformError  # noqa: E402

VREF = 0.4
STAGE_INPUT = os.path.join(BENCHES, "stage_input.inc")
BACKEND = os.path.join(BENCHES, "lib", "backend.spice")
EDGE = 0.1e-9

# amplify-phase transfer: the fixed code q = 2 subtracts Vref/4
SHIFT = VREF / 4
TRANSFER_RESIDUES = (0.0, -0.2, -0.1, 0.1, 0.2)
FRAME_PERIODS = 10

# sampling network: a full-scale tone at 31/64 of the sample rate
TONE_CONVERSIONS = 16
TONE_RATIO = 31 / 64
TONE_AMPLITUDE = 0.399
TOP_PLATE_BIAS = 0.35

# model tone
SNDR_SAMPLES = 4096
SNDR_CYCLES = 2039
SEED = 1


# Figures from waveforms

def transfer_fit(residues, outputs):
    """Offset, gain, even and cubic terms of the output against the ideal residue.

    The even term is fitted so that it does not leak into the offset, and the model leaves it out because a
    differential stage has none by design.
    """
    residues = np.asarray(residues, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if residues.ndim != 1 or residues.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise BenchError("transfer points are missing or not finite")
    if len(np.unique(np.round(residues, 6))) < 5:
        raise BenchError(f"the transfer needs five distinct residues, it has {len(residues)} points")
    if not residues.min() < 0 < residues.max():
        raise BenchError("the transfer residues do not straddle zero")
    basis = np.column_stack([np.ones_like(residues), residues, residues ** 2, residues ** 3])
    (offset, gain, even, cubic), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    if gain <= 0:
        raise BenchError(f"amplify-phase gain is {gain:.4f}")
    return float(gain), float(cubic), float(offset), float(even)


def step_figures(time, output, final):
    """Slew rate, time constant and dead time of one step from zero towards final.

    time starts at the rise of phi2. The time constant comes from the error envelope falling from 10 % to
    1 % of the step, because the loop rings and the error alone crosses zero. The dead time places the
    model's slewing and settling so that it reaches 1 % at the same instant as the circuit.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(time) < 10 or len(output) != len(time) or np.any(np.diff(time) <= 0):
        raise BenchError("the step waveform is too short or not increasing in time")
    size = abs(final)
    if size < 1e-3:
        raise BenchError(f"a step of {final * 1e3:.3f} mV is too small to measure")
    travelled = output * np.sign(final)

    # steepest slope once the output has left its start
    moving = travelled > 0.05 * size
    if not np.any(moving):
        raise BenchError("the output never left its start")
    slope = np.gradient(travelled, time)
    slew_rate = float(np.max(slope[moving]))
    if slew_rate <= 0:
        raise BenchError("the output never rose towards its final value")

    # envelope of the remaining error, looking back from the end
    envelope = np.maximum.accumulate(np.abs(size - travelled)[::-1])[::-1]
    reached = []
    for fraction in (0.1, 0.01):
        inside = np.nonzero(envelope < fraction * size)[0]
        if len(inside) == 0 or inside[0] == 0:
            raise BenchError(f"the step never settled within {fraction:.0%}")
        reached.append(time[inside[0]])
    time_constant = (reached[1] - reached[0]) / math.log(10)
    if time_constant <= 0:
        raise BenchError("the step gave no settling time constant")

    knee = slew_rate * time_constant
    if size > knee:
        dead_time = reached[1] - (size - knee) / slew_rate - time_constant * math.log(knee / (0.01 * size))
    else:
        dead_time = reached[1] - time_constant * math.log(100)
    return slew_rate, float(time_constant), float(dead_time)


def slowest_step(fits):
    """Lowest slew rate, longest time constant and longest dead time over several steps."""
    if not fits:
        raise BenchError("no step to measure")
    return min(fit[0] for fit in fits), max(fit[1] for fit in fits), max(fit[2] for fit in fits)


def tracking_fit(source, slope, plate):
    """Gain and delay of the bottom-plate voltage against the source tone, and the rms of what is left.

    plate = gain (source - delay slope) + constant, to first order in the delay.
    """
    source, slope, plate = (np.asarray(values, dtype=float) for values in (source, slope, plate))
    if len(source) < 4 or not (len(source) == len(slope) == len(plate)):
        raise BenchError("the tracking fit needs at least four samples of each")
    if not np.all(np.isfinite(plate)):
        raise BenchError("the bottom-plate samples are not finite")
    basis = np.column_stack([source, slope, np.ones_like(source)])
    (gain, lag, constant), *_ = np.linalg.lstsq(basis, plate, rcond=None)
    if not 0.5 < gain < 1.5:
        raise BenchError(f"the sampling network's gain is {gain:.3f}")
    residual = plate - basis @ np.array([gain, lag, constant])
    return float(gain), float(-lag / gain), float(np.sqrt(np.mean(residual ** 2)))


def agreement(vin, model_code, model_residue, circuit_code, circuit_residue):
    """Largest difference in input-referred deviation from the per-segment line, level by level."""
    if not np.array_equal(model_code, circuit_code):
        raise BenchError(f"the model decides {list(model_code)} where the bench drove {list(circuit_code)}")
    model_deviation = stage_post.line_deviations(vin, model_code, model_residue)
    circuit_deviation = stage_post.line_deviations(vin, circuit_code, circuit_residue)
    return float(np.max(np.abs(model_deviation - circuit_deviation))), model_deviation, circuit_deviation


# Netlist

def segment_capacitors(cells, factor):
    """Capacitors 0, 1, 2, 3a, 3b and Cf from the cap_array netlist, the two sides averaged."""
    cell = cells.get("cap_array")
    if cell is None:
        raise BenchError("the netlist has no cap_array")
    names = ("0", "1", "2", "3a", "3b")
    found = {}
    for line in cell.lines:
        if line[0].lower() != "x":
            continue
        _, nodes, name, parameters = phase.instance(line)
        value = noise.capacitor_value(name.lower(), parameters, factor)
        if value is None or len(nodes) != 2:
            continue
        for side in ("p", "n"):
            if f"x{side}" not in nodes:
                continue
            other = nodes[1] if nodes[0] == f"x{side}" else nodes[0]
            key = "f" if other == f"f{side}" else other[len(f"s{side}"):] if other.startswith(f"s{side}") else None
            if key in names or key == "f":
                found[(side, key)] = found.get((side, key), 0.0) + value
    values = []
    for key in names + ("f",):
        sides = [found.get((side, key)) for side in ("p", "n")]
        if None in sides:
            raise BenchError(f"cap_array has no capacitor on segment {key} of both sides")
        values.append(sum(sides) / 2)
    return tuple(values)


def stdcell_include(netlist_text):
    if re.search(r"^\s*\.subckt\s+sg13g2_buf_8\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise BenchError(f"no kit standard cells at {path}")
    return f".include {path}\n"


# Block runs

def input_switches():
    """The stage's own bootstrapped switches on phi1 through a kit driver.

    Kit transmission gates, as in the loop bench, are not used here. At ss_cold they sit near threshold at
    mid-rail and bend the transfer by 2 to 5 mV over the residue range, while the stage's own switches
    leave it straight to within 0.1 mV.
    """
    return ["xbuf_phi1 phi1_driven phi1 vdd 0 sg13g2_buf_8",
            "xtrackp vdd 0 phi1_driven vinp sp0 sp1 sp2 sp3a sp3b bootstrap_switch",
            "xtrackn vdd 0 phi1_driven vinn sn0 sn1 sn2 sn3a sn3b bootstrap_switch"]


def transfer_run(simulator, variants, cmc, netlist_text):
    """Stretched amplify phases after a warm-up, one for each residue."""
    settings = simulator.settings
    period = settings.period
    frame = FRAME_PERIODS * period
    levels = (0.0,) + TRANSFER_RESIDUES

    points = {"p": [], "n": []}
    for index, residue in enumerate(levels):
        vin = SHIFT + residue / 2
        change = index * frame - 2 * period
        for side, sign in (("p", 1), ("n", -1)):
            value = phase.VCM + sign * vin / 2
            if index == 0:
                points[side].append(f"0 {value:.6g}")
            else:
                before = points[side][-1].split()[-1]
                points[side].append(f"{change:.6g} {before} {change + EDGE:.6g} {value:.6g}")
    sources = ["", "* input held for each stretched conversion, through the source impedance"]
    for side in ("p", "n"):
        sources.append(f"vin{side}_src src{side} 0 pwl({' '.join(points[side])})")
        sources.append(f"rsrc{side} src{side} vin{side} 100")

    stop = (len(levels) - 1) * frame + (FRAME_PERIODS - 0.5) * period
    maximum_step = period / 12.5
    nodes = ("outp", "outn", "xp", "xn", "cmc")
    control = f"""
save {' '.join(f'v({node})' for node in nodes)}
tran {maximum_step / 4:.4g} {stop:.9g} 0 {maximum_step:.4g}
set wr_singlescale
set wr_vecnames
wrdata transfer.dat {' '.join(f'v({node})' for node in nodes)}
"""
    body = (stdcell_include(netlist_text) + phase.supplies(settings)
            + phase.clocks_running(settings, frame_periods=FRAME_PERIODS)
            + "\n".join(sources + input_switches()) + "\n" + phase.stage()
            + f"\n.ic v(cmc)={cmc:.9g}\n")
    simulator.run("transfer", phase.deck(settings, "amplify phase transfer and steps", variants, body, control))
    table = phase.read_table(os.path.join(settings.folder, "transfer.dat"), [f"v({node})" for node in nodes], "time")

    ends, steps = [], []
    for index, residue in enumerate(levels[1:], start=1):
        start = index * frame + 3 * period
        end = index * frame + (FRAME_PERIODS - 0.5) * period - 0.5e-9
        ends.append(phase.values_at(table, "time", end))
        window = (table["time"] >= start) & (table["time"] <= end)
        output = table["v(outp)"][window] - table["v(outn)"][window]
        steps.append((residue, table["time"][window] - start, output))
    return ends, steps


def tracking_run(simulator, netlist_text, capacitors):
    """Both bootstrap switches into the capacitor array, tracking a near-Nyquist tone.

    The plates are weighted by their capacitors, because the stored charge is what the stage converts.
    """
    settings = simulator.settings
    period = settings.period
    frame = 8 * period
    frequency = TONE_RATIO * settings.msps * 1e6
    stop = (TONE_CONVERSIONS + 1) * frame
    columns = [f"v(s{side}{segment})" for side in ("p", "n") for segment in phase.SEGMENTS]
    plates = " ".join(columns)

    text = f"""* sampling network tracking a tone
.include {settings.header}
.include {settings.netlist}
{stdcell_include(netlist_text)}.option method=gear reltol=1e-4

* supply and phi1 through a kit driver
vsupply vdd 0 dc {{vdd}}
vphi1_src phi1_src 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {2.5 * period - EDGE:.6g} {frame:.6g})
rphi1 phi1_src phi1_in 50
xbuf_phi1 phi1 phi1_in vdd 0 sg13g2_buf_8

* tone through the source impedance
vsrcp srcp 0 sin({phase.VCM:g} {TONE_AMPLITUDE / 2:g} {frequency:.9g} 0 0 0)
vsrcn srcn 0 sin({phase.VCM:g} {TONE_AMPLITUDE / 2:g} {frequency:.9g} 0 0 180)
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* switches, array, top plates at the amplifier's input common mode and Cf at VCM
xtrackp vdd 0 phi1 vinp sp0 sp1 sp2 sp3a sp3b bootstrap_switch
xtrackn vdd 0 phi1 vinn sn0 sn1 sn2 sn3a sn3b bootstrap_switch
xcaps sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn 0 cap_array
vtopp xp 0 {TOP_PLATE_BIAS:g}
vtopn xn 0 {TOP_PLATE_BIAS:g}
vcfp fp 0 {phase.VCM:g}
vcfn fn 0 {phase.VCM:g}

.control
set num_threads=1
save {plates}
tran {period / 100:.4g} {stop:.9g} 0 {period / 25:.4g}
set wr_singlescale
set wr_vecnames
wrdata tracking.dat {plates}
.endc
.end
"""
    simulator.run("tracking", text)
    table = phase.read_table(os.path.join(settings.folder, "tracking.dat"), columns, "time")
    weights = np.array(capacitors[:5]) / sum(capacitors[:5])
    stored = sum(weight * (table[f"v(sp{segment})"] - table[f"v(sn{segment})"])
                 for weight, segment in zip(weights, phase.SEGMENTS))

    # top plates open 2T into each tracking phase; the first conversion is warm-up
    instants = (np.arange(1, TONE_CONVERSIONS + 1) * frame) + 2 * period
    plate = np.interp(instants, table["time"], stored)
    angle = 2 * math.pi * frequency * instants
    source = TONE_AMPLITUDE * np.sin(angle)
    slope = TONE_AMPLITUDE * 2 * math.pi * frequency * np.cos(angle)
    return tracking_fit(source, slope, plate)


def noise_run(simulator, cells, variants, end, factor):
    """Input-referred kT/C of the sampling network and output noise of the held amplify phase."""
    settings = simulator.settings
    sides = noise.measured_sides(simulator, cells, variants, factor)
    sampling = math.sqrt(noise.sampled_noise(sides, settings.temp))
    noise.check_rppd(simulator, cells)
    text = simulator.run("noise", noise.noise_deck(settings, variants, end))
    noise.check_sparse(text, "noise.sp")
    progress(f"held operating point within {phase.operating_point_error(text, end) * 1e3:.3f} mV of the transient")
    names, data = noise.read_raw(os.path.join(settings.folder, "noise_spectra.raw"))
    frequency, total, spectra = noise.device_spectra(names, data)
    power, _ = noise.ranked_shares(frequency, total, spectra)
    return sampling, math.sqrt(power)


# Signal path on transistors

def stage_levels():
    """Warm-up and measured levels, checked against the committed stage input."""
    levels = list(make_levels.WARMUP) + make_levels.measured_levels()
    with open(STAGE_INPUT) as handle:
        text = handle.read()
    match = re.search(r"conversions=(\d+)\s+warmup=(\d+)", text)
    if not match or int(match.group(1)) != len(levels) or int(match.group(2)) != len(make_levels.WARMUP):
        raise BenchError("benches/stage_input.inc does not match benches/make_levels.py")
    return levels


def phase_source(name, period, high_first, change, length):
    """A bench phase repeating every 8T: it leaves its reset level at change and returns after length."""
    low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    return (f"v{name}_src {name}_src 0 pulse({low} {high} {change * period:.6g} {EDGE:g} {EDGE:g} "
            f"{length * period - EDGE:.6g} {8 * period:.6g})")


def decision_lines(levels, period):
    """DAC lines of each conversion, high in phi2 as the decisions at the known levels give them."""
    decisions = [[level > threshold for threshold in (-VREF / 2, 0.0, VREF / 2)] for level in levels]
    lines = []
    for bit in range(3):
        for name, wanted in ((f"dacp{bit}", True), (f"dacn{bit}", False)):
            points = ["0 0"]
            for index, decided in enumerate(decisions):
                rise = (7.5 + 8 * index) * period
                fall = (12 + 8 * index) * period
                level = "{vdd}" if decided[bit] == wanted else "0"
                points.append(f"{rise:.6g} 0 {rise + EDGE:.6g} {level} {fall:.6g} {level} {fall + EDGE:.6g} 0")
            lines.append(f"v{name}_src {name}_src 0 pwl({' '.join(points)})")
    return lines


def signal_path_deck(settings, netlist_text, levels):
    period = settings.period
    fast = "{vdd}" if settings.fast else "0"
    phases = [
        phase_source("phi1e", period, True, 6.5, 6),
        phase_source("phi1", period, True, 7, 5.5),
        phase_source("phi2", period, False, 7.5, 4.5),
        phase_source("phi2e", period, False, 7.5, 4),
    ]
    drivers = []
    for name, cell in (("phi1", "sg13g2_buf_8"), ("phi1e", "sg13g2_buf_8"), ("phi2", "sg13g2_buf_8"),
                       ("phi2e", "sg13g2_buf_2")):
        drivers.append(f"r{name} {name}_src {name}_in 50")
        drivers.append(f"xbuf_{name} {name} {name}_in vdd 0 {cell}")
    for bit in range(3):
        for name in (f"dacp{bit}", f"dacn{bit}"):
            drivers.append(f"r{name} {name}_src {name}_in 50")
            drivers.append(f"xbuf_{name} {name} {name}_in vdd 0 sg13g2_buf_2")

    saved = ("v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(phi2e) "
             "v(dacp0) v(dacp1) v(dacp2)")
    newline = "\n"
    return f"""* stage signal path without clockgen and comparators
.include {settings.header}
.include {settings.netlist}
{stdcell_include(netlist_text)}.include {BACKEND}
.include {phase.SOURCES}
.param tm={period:.9g}
.include {STAGE_INPUT}
.csparam tstop={{tstop}}
.option method=gear klu

* supply, references and bias
vsupply vdd 0 pwl(0 0 2n {{vdd}})
xrefs vrefp vrefn vcm bench_references
ibias_src 0 ibias 20u
rbias ibias 0 1meg
vfast fast 0 {fast}

* input through the source impedance
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* phases held in sampling through reset, then every 8T
{newline.join(phases)}

* decisions from the known levels
{newline.join(decision_lines(levels, period))}

* kit drivers for the phases and the DAC lines
{newline.join(drivers)}

* input sampling, array, DAC and amplifier as in mobshift_core
xtrackp vdd 0 phi1 vinp sp0 sp1 sp2 sp3a sp3b bootstrap_switch
xtrackn vdd 0 phi1 vinn sn0 sn1 sn2 sn3a sn3b bootstrap_switch
xcaps sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn 0 cap_array
xdac vdd 0 phi1e phi2 dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 vrefp vrefn vcm vcmi
+ sp0 sp1 sp2 sp3a sp3b sn0 sn1 sn2 sn3a sn3b xp xn fp fn voutp voutn strobe dac_switches
xamp vdd 0 ibias fast phi1e phi2 xn xp voutp voutn vcm vcmi amplifier
xnext vdd 0 voutp voutn phi2 phi2e topp topn backend_sampler

.control
set num_threads=1
save {saved}
tran 1n $&tstop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata signal_path.dat {saved}
.endc
.end
"""


def signal_path_run(simulator, netlist_text, levels):
    settings = simulator.settings
    simulator.run("signal_path", signal_path_deck(settings, netlist_text, levels))
    columns = ("v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(topp)", "v(topn)", "v(xnext.botp)", "v(xnext.botn)",
               "v(phi2e)", "v(dacp0)", "v(dacp1)", "v(dacp2)")
    table = phase.read_table(os.path.join(settings.folder, "signal_path.dat"), columns, "time")

    # the code that the DAC lines carried, written as the stage's code pins
    count = sum((table[f"v(dacp{bit})"] > settings.vdd / 2).astype(int) for bit in range(3))
    table["v(code0)"] = settings.vdd * (count % 2)
    table["v(code1)"] = settings.vdd * (count // 2)
    try:
        record = stage_post.conversions(table, settings.period, settings.vdd)
    except WaveformError as error:
        raise BenchError(str(error)) from error
    if len(record["edge"]) != len(levels):
        raise BenchError(f"found {len(record['edge'])} conversions, expected {len(levels)}")
    warmup = len(make_levels.WARMUP)
    return record["vin"][warmup:], record["code"][warmup:], record["held"][warmup:]


# Model

def build_parameters(settings, capacitors, transfer, steps, tracking, noises):
    gain, cubic, offset, _ = transfer
    slew_rate, time_constant, dead_time = steps
    tracking_gain, tracking_delay, _ = tracking
    sampling, amplifier = noises
    return model.StageParameters(
        vref=VREF, tracking_delay=tracking_delay, tracking_gain=tracking_gain, sampling_noise=sampling,
        capacitors=capacitors, gain=gain, cubic=cubic, offset=offset, slew_rate=slew_rate,
        time_constant=time_constant, dead_time=dead_time, amplify_time=4 * settings.period,
        amplifier_noise=amplifier)


def main():
    started = phase.cpu_seconds()
    try:
        settings = phase.settings_from_environment()
        progress(f"model bench at {settings.corner}, {settings.vdd:g} V, {settings.temp:g} C, {settings.msps:g} MS/s")
        cells, variants, _ = phase.prepare(settings)
        with open(settings.netlist) as handle:
            netlist_text = handle.read()
        with open(settings.header) as handle:
            factor = noise.cap_factor(handle.read())
        capacitors = segment_capacitors(cells, factor)
        progress("capacitors 0, 1, 2, 3a, 3b, f: " + ", ".join(f"{value * 1e15:.1f}" for value in capacitors) + " fF")
        simulator = phase.Simulator(settings)

        # amplify-phase transfer and steps
        cmc = phase.start_values(simulator, variants)
        ends, steps = transfer_run(simulator, variants, cmc, netlist_text)
        nominal = model.StageParameters(vref=VREF, capacitors=capacitors)
        decisions, _ = model.decide(nominal, np.array([SHIFT]))
        ideal = [float(model.transferred(nominal, np.array([SHIFT + residue / 2]), decisions)[0])
                 for residue in TRANSFER_RESIDUES]
        outputs = [end["outp"] - end["outn"] for end in ends]
        transfer = transfer_fit(ideal, outputs)
        progress("transfer: " + ", ".join(f"{u * 1e3:+.1f} mV -> {v * 1e3:+.3f} mV" for u, v in zip(ideal, outputs)))
        progress(f"CPU time so far {phase.cpu_seconds() - started:.0f} s")
        progress(f"gain {transfer[0]:.6f}, cubic {transfer[1]:.5f} /V2, offset {transfer[2] * 1e3:.4f} mV, "
                 f"even term {transfer[3]:.5f} /V, not modelled")

        # the largest steps of either sign
        fits = []
        for residue, time, output in steps:
            if abs(residue) < 0.15:
                continue
            fits.append(step_figures(time, output, output[-1]))
            progress(f"step to {output[-1] * 1e3:+.1f} mV: slew {fits[-1][0] / 1e6:.1f} V/us, "
                     f"time constant {fits[-1][1] * 1e9:.3f} ns, dead time {fits[-1][2] * 1e9:.3f} ns")
        slew_rate, time_constant, dead_time = slowest_step(fits)

        # noise at the zero-residue operating point
        end = ends[TRANSFER_RESIDUES.index(0.0)]
        sampling, output_noise = noise_run(simulator, cells, variants, end, factor)
        progress(f"noise: sampling {sampling * 1e6:.1f} uV at the input, amplify phase {output_noise * 1e6:.1f} uV "
                 "at the output, estimated from kT/C and .noise")

        progress(f"CPU time so far {phase.cpu_seconds() - started:.0f} s")

        # sampling network
        tracking = tracking_run(simulator, netlist_text, capacitors)
        progress(f"tracking: gain {tracking[0]:.5f}, delay {tracking[1] * 1e12:.1f} ps, "
                 f"{tracking[2] * 1e6:.1f} uV rms left over")

        parameters = build_parameters(settings, capacitors, transfer, (slew_rate, time_constant, dead_time),
                                      tracking, (sampling, output_noise))

        progress(f"CPU time so far {phase.cpu_seconds() - started:.0f} s")

        # transistors at the stage bench's levels
        levels = stage_levels()
        vin, code, held = signal_path_run(simulator, netlist_text, levels)
        progress(f"CPU time so far {phase.cpu_seconds() - started:.0f} s")
        decisions, count = model.decide(parameters, vin)
        residue = model.amplify(parameters, model.transferred(parameters, vin, decisions))
        worst, model_deviation, circuit_deviation = agreement(vin, count, residue, code, held)
        for level, first, second in zip(vin, model_deviation, circuit_deviation):
            progress(f"  {level * 1e3:+8.2f} mV: model {first * 1e6:+7.2f} uV, transistors {second * 1e6:+7.2f} uV")

        rate = settings.msps * 1e6
        output, frequency = model.tone_record(parameters, rate, SNDR_SAMPLES, SNDR_CYCLES, seed=SEED)
        sndr = model.sndr_db(output, SNDR_CYCLES)
        progress(f"model tone at {frequency / 1e6:.4f} MHz over {SNDR_SAMPLES} samples: SNDR {sndr:.2f} dB")

        # keep the tone's spectrum for the datasheet
        bins, power = model.spectrum_dbfs(output, rate, parameters.vref)
        np.savetxt(os.path.join(settings.folder, "spectrum.dat"), np.column_stack((bins, power)),
                   fmt="%.6e", header="frequency power_dbfs", comments="")
    except (BenchError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"agreement_uv = {worst * 1e6:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"deviation_uv = {np.max(np.abs(model_deviation)) * 1e6:.3f}")
    print(f"transistor_deviation_uv = {np.max(np.abs(circuit_deviation)) * 1e6:.3f}")
    print(f"gain = {parameters.gain:.6f}")
    print(f"cubic_per_v2 = {parameters.cubic:.6f}")
    print(f"offset_mv = {parameters.offset * 1e3:.4f}")
    print(f"slew_v_per_us = {parameters.slew_rate / 1e6:.2f}")
    print(f"time_constant_ns = {parameters.time_constant * 1e9:.4f}")
    print(f"dead_time_ns = {parameters.dead_time * 1e9:.4f}")
    print(f"tracking_delay_ps = {parameters.tracking_delay * 1e12:.2f}")
    print(f"sampling_noise_uv = {parameters.sampling_noise * 1e6:.2f}")
    closed_loop = sum(capacitors[:5]) / capacitors[5]
    print(f"amplifier_noise_uv = {parameters.amplifier_noise / closed_loop * 1e6:.2f}")
    cpu = phase.cpu_seconds() - started
    print(f"cpu_s = {cpu:.1f}")
    progress(f"ngspice wall time {simulator.seconds:.0f} s, CPU time {cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
