#!/usr/bin/env python3
"""Input-referred noise of the stage."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplify_phase as phase  # noqa: E402
from amplify_phase import BenchError, progress  # noqa: E402

BOLTZMANN = 1.380649e-23
SWEEP = "dec 20 1k 10g"
PROBE_FREQUENCY = 1e6

# cap_cmim in the PDK: area coefficient scaled by the corner, sidewall fixed
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# summing-node pins of each cell on the positive and negative side of the stage
SUMMING = {"cap_array": {"xp": "p", "xn": "n"}, "dac_switches": {"xp": "p", "xn": "n"},
           "amplifier": {"inn": "p", "inp": "n"}}
SAMPLING = {"p": ("sp0", "sp1", "sp2", "sp3a", "sp3b"), "n": ("sn0", "sn1", "sn2", "sn3a", "sn3b")}
FEEDBACK = {"p": "fp", "n": "fn"}


# Sampling network

def cap_factor(header_text):
    found = set(re.findall(r"cornerCAP\.lib\s+cap_(typ|wcs|bcs)", header_text, re.IGNORECASE))
    if len(found) != 1:
        raise BenchError("the header selects no single cap_typ, cap_wcs or cap_bcs corner")
    return CAP_FACTOR[found.pop().lower()]


def capacitor_value(model, parameters, factor):
    multiplier = phase.spice_number(parameters.get("m", "1"))
    if model == "cap_cmim":
        if "w" not in parameters or "l" not in parameters:
            raise BenchError("cap_cmim without w or l")
        width = phase.spice_number(parameters["w"]) * 1e6
        length = phase.spice_number(parameters["l"]) * 1e6
        return multiplier * (CMIM_AREA * factor * width * length + CMIM_PERIMETER * 2 * (width + length))
    if model == "cparasitic":
        if "c" not in parameters:
            raise BenchError("cparasitic without C")
        return multiplier * phase.spice_number(parameters["c"]) * factor
    return None


def summing_capacitance(cells, factor):
    """Cs, Cf and Cp of each side, from the capacitors that touch the summing nodes."""
    sides = {side: {"cs": 0.0, "cf": 0.0, "cp": 0.0} for side in ("p", "n")}
    for cell_name, pins in SUMMING.items():
        cell = cells.get(cell_name)
        if cell is None:
            raise BenchError(f"the netlist has no {cell_name}")
        for line in cell.lines:
            if line[0].lower() != "x":
                continue
            _, nodes, model, parameters = phase.instance(line)
            value = capacitor_value(model.lower(), parameters, factor)
            if value is None or len(nodes) != 2:
                continue
            touched = [node for node in nodes if node in pins]
            if not touched:
                continue
            side = pins[touched[0]]
            other = nodes[1] if nodes[0] == touched[0] else nodes[0]
            if cell_name == "cap_array" and other in SAMPLING[side]:
                sides[side]["cs"] += value
            elif cell_name == "cap_array" and other == FEEDBACK[side]:
                sides[side]["cf"] += value
            else:
                sides[side]["cp"] += value
    for side, values in sides.items():
        if values["cs"] <= 0 or values["cf"] <= 0:
            raise BenchError(f"no sampling or feedback capacitors found on side {side}")
    return sides


def capacitance(frequency, voltage, current=1.0):
    """Capacitance of a node from its complex voltage under an injected ac current."""
    if frequency <= 0 or not math.isfinite(frequency):
        raise BenchError(f"probe frequency {frequency} Hz is not positive")
    if voltage == 0 or not (math.isfinite(voltage.real) and math.isfinite(voltage.imag)):
        raise BenchError(f"summing-node response {voltage} is zero or not finite")
    return (current / voltage).imag / (2 * math.pi * frequency)


def summing_deck(settings, variants):
    """Sampling phase held just before phi1e falls, opposite ac currents into the two summing nodes."""
    body = (phase.supplies(settings) + phase.clocks_sampling() + phase.input_switches() + phase.stage()
            + "\n* summing nodes driven differentially\n"
            + "iprobe_xp 0 xp dc 0 ac 1 0\niprobe_xn 0 xn dc 0 ac 1 180\n")
    control = f"""
op
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let xp_real = real(v(xp))
let xp_imag = imag(v(xp))
let xn_real = real(v(xn))
let xn_imag = imag(v(xn))
print xp_real xp_imag xn_real xn_imag
"""
    return phase.deck(settings, "summing-node capacitance in the sampling phase", variants, body, control)


def measured_sides(simulator, cells, variants, factor):
    """Cs and Cf from the netlist, Cp as the rest of the summing node's capacitance in the sampling phase.

    The ac measurement counts the input pair's gate capacitance, the switches' junctions and every
    extracted wiring capacitor, which the capacitor instances alone miss. It takes half the
    differential voltage, because the top-plate switches' conductance is hundreds of times the
    capacitive admittance, and a common-mode residue of 1e-4 would move a single side by 0.4 pF.
    """
    sides = summing_capacitance(cells, factor)
    text = simulator.run("summing", summing_deck(simulator.settings, variants))
    values = phase.read_prints(text, ["xp_real", "xp_imag", "xn_real", "xn_imag"])
    half = (complex(values["xp_real"], values["xp_imag"]) - complex(values["xn_real"], values["xn_imag"])) / 2
    total = capacitance(PROBE_FREQUENCY, half)
    for side, values in sides.items():
        instances = values["cp"]
        values["cp"] = total - values["cs"] - values["cf"]
        if values["cp"] < instances:
            raise BenchError(f"side {side}: measured Cp {values['cp'] * 1e15:.1f} fF is below the "
                             f"{instances * 1e15:.1f} fF of capacitor instances on the summing node")
        progress(f"side {side}: Cs {values['cs'] * 1e12:.4f} pF, Cf {values['cf'] * 1e12:.4f} pF "
                 f"at cap factor {factor:g}, Cp {values['cp'] * 1e15:.1f} fF at {PROBE_FREQUENCY / 1e6:g} MHz "
                 f"in the sampling phase ({instances * 1e15:.1f} fF of it in capacitor instances)")
    return sides


def sampled_noise(sides, temp_c):
    """Differential input-referred variance of the charge that the top-plate switch leaves, kT(Cs+Cf+Cp)/Cs^2 per side."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return sum(kt * (side["cs"] + side["cf"] + side["cp"]) / side["cs"] ** 2 for side in sides.values())


# Noise spectra

def integrate_density(frequency, density):
    """Integral of a power density, taken as a power law between neighbouring points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(density) != len(frequency):
        raise BenchError("noise spectrum needs at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("noise spectrum frequencies must be positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise BenchError("noise spectrum has negative or non-finite values")

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def read_raw(path):
    """Names and real values of an ASCII rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path} is not an ASCII rawfile") from error

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise BenchError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2:
                raise BenchError(f"{path}: point line {line!r} has no index")
            fields = fields[1:]
        if len(fields) != 1:
            raise BenchError(f"{path}: unreadable value line {line!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from error
    if len(numbers) != count * points:
        raise BenchError(f"{path}: {len(numbers)} values, expected {count * points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    return names, data


def device_name(vector):
    """xamp.xmp1 for onoise_n.xamp.xmp1.nsg13_lv_pmos, r2 for onoise_r2."""
    parts = vector[len("onoise_"):].split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        kind, parts = parts[0], parts[1:]
        if kind == "n" and len(parts) > 1:
            parts = parts[:-1]
    return ".".join(parts)


def device_spectra(names, data):
    """Output noise density of each device, in V/sqrt(Hz), checked against the total."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BenchError("noise spectra lack frequency or onoise_spectrum")
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]

    # ngspice names the parts of a device DEVICE_PART; only the device sums are kept
    totals = [name for name in vectors if not any(other != name and name.startswith(other + "_") for other in vectors)]
    if not totals:
        raise BenchError("the noise analysis gave no device contributions (pts_per_summary missing?)")
    spectra = {}
    for name in totals:
        device = device_name(name)
        spectra[device] = np.hypot(spectra.get(device, 0.0), data[:, names.index(name)])

    total = data[:, names.index("onoise_spectrum")]
    summed = np.sqrt(sum(spectrum ** 2 for spectrum in spectra.values()))
    if np.max(np.abs(summed / total - 1)) > 0.02:
        raise BenchError("device contributions do not add up to onoise_spectrum")
    return data[:, names.index("frequency")], total, spectra


def ranked_shares(frequency, total, spectra, count=10):
    power = integrate_density(frequency, total ** 2)
    shares = [(device, integrate_density(frequency, spectrum ** 2) / power) for device, spectrum in spectra.items()]
    shares.sort(key=lambda item: item[1], reverse=True)
    return power, shares[:count]


# Simulator checks

def check_sparse(text, deck):
    solvers = re.findall(r"Using (\S+).* as Direct Linear Solver", text)
    if not solvers or any(solver.upper() != "SPARSE" for solver in solvers):
        raise BenchError(f"{deck} did not run on the Sparse solver ({', '.join(solvers) or 'none reported'})")


def rppd_geometries(cells):
    found = []
    for cell in cells.values():
        for line in cell.lines:
            if line[0].lower() != "x":
                continue
            _, nodes, model, parameters = phase.instance(line)
            if model.lower() == "rppd" and len(nodes) == 3:
                geometry = (parameters.get("w"), parameters.get("l"), parameters.get("b", "0"))
                if None not in geometry and geometry not in found:
                    found.append(geometry)
    return found


def check_rppd(simulator, cells):
    """One rppd alone, fed 1 uA, must show about the thermal noise of its own resistance."""
    settings = simulator.settings
    geometries = rppd_geometries(cells)
    if not geometries:
        progress("no rppd in the netlist, resistor noise check not needed")
        return
    width, length, bends = geometries[0]
    text = f"""* rppd noise check
.include {settings.header}
.option sparse
irppd 0 top dc 1u ac 1
xrppd top 0 0 rppd w={width} l={length} b={bends} m=1
.control
set num_threads=1
op
let rppd_volts = v(top)
print rppd_volts
noise v(top) irppd dec 1 1k 10k
setplot noise1
let rppd_density = onoise_spectrum[1]
print rppd_density
.endc
.end
"""
    output = simulator.run("rppd_noise", text)
    check_sparse(output, "rppd_noise.sp")
    values = phase.read_prints(output, ["rppd_volts", "rppd_density"])
    resistance = values["rppd_volts"] / 1e-6
    expected = math.sqrt(4 * BOLTZMANN * (settings.temp + 273.15) * resistance)
    ratio = values["rppd_density"] / expected
    progress(f"rppd w={width} l={length}: {resistance:.0f} ohm, noise {ratio:.3f} of 4kTR")
    if not 0.5 < ratio < 2:
        raise BenchError(f"rppd noise is {ratio:.3f} of its thermal noise, so .noise misses resistor noise")


def noise_deck(settings, variants, hold_values):
    body = ("\n.option sparse\n" + phase.supplies(settings) + phase.clocks_held() + phase.input_switches()
            + phase.stage() + phase.holds({node: hold_values[node] for node in phase.HOLD_NODES}))
    control = f"""
op
{phase.print_nodes()}
alter @vsupply[acmag]=1
noise v(outp,outn) vsupply {SWEEP} 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
"""
    return phase.deck(settings, "amplify phase output noise", variants, body, control)


def main():
    started = phase.cpu_seconds()
    try:
        settings = phase.settings_from_environment()
        progress(f"noise bench at {settings.corner}, {settings.vdd:g} V, {settings.temp:g} C, {settings.msps:g} MS/s")
        progress("estimate: kT/C of the sampling network plus .noise of the held amplify phase, "
                 "because ngspice has no periodic noise analysis and its devices are silent in transient")
        cells, variants, _ = phase.prepare(settings)
        with open(settings.header) as handle:
            factor = cap_factor(handle.read())

        # sampling network
        simulator = phase.Simulator(settings)
        sides = measured_sides(simulator, cells, variants, factor)
        sampling = math.sqrt(sampled_noise(sides, settings.temp))
        gain = sum(side["cs"] for side in sides.values()) / sum(side["cf"] for side in sides.values())

        # amplify phase
        check_rppd(simulator, cells)
        end = phase.transient_end(simulator, variants)
        text = simulator.run("noise", noise_deck(settings, variants, end))
        check_sparse(text, "noise.sp")
        progress(f"held operating point within {phase.operating_point_error(text, end) * 1e3:.3f} mV of the transient")
        names, data = read_raw(os.path.join(settings.folder, "noise_spectra.raw"))
        frequency, total, spectra = device_spectra(names, data)
        power, shares = ranked_shares(frequency, total, spectra)
        output = math.sqrt(power)
        amplifier = output / gain
    except BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    progress(f"output noise {output * 1e6:.1f} uV rms differential, {frequency[0]:.0f} Hz to {frequency[-1]:.3g} Hz, "
             f"closed-loop gain {gain:.4f} from Cs/Cf")
    progress("largest contributors to the output noise power:")
    for device, share in shares:
        progress(f"  {device:32s} {100 * share:5.1f} %  {math.sqrt(share * power) * 1e6:6.1f} uV")

    print(f"sampling_uv = {sampling * 1e6:.2f}")
    print(f"amplifier_uv = {amplifier * 1e6:.2f}")
    print(f"input_uv = {math.hypot(sampling, amplifier) * 1e6:.2f}")
    progress(f"ngspice wall time {simulator.seconds:.0f} s, CPU time {phase.cpu_seconds() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
