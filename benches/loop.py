#!/usr/bin/env python3
"""Amplify-phase loop margins."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplify_phase as phase  # noqa: E402
from amplify_phase import BenchError, progress  # noqa: E402

SWEEP = "dec 40 1k 10g"


def tian(voltage_ratio, load_current):
    """Return ratio from a voltage and a current injection at one break point.

    voltage_ratio is -v(driver)/v(load) under the series source, load_current the current from the
    driver side into the load under a unit current injected on the driver side. The combination is
    Middlebrook's, as used by Tian et al. in "Striving for Small-Signal Stability".
    """
    current_ratio = -(load_current - 1) / load_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def lag_degrees(gain):
    """Phase as a lag between 0 and 360 deg.

    The low-frequency phase is no usable reference, because below a few kHz the floating nodes see
    only the bench's 1 Gohm holds. The first-stage loop reads near -180 deg at 1 kHz although it is
    large and in phase at DC. A loop that lags by more than 180 deg at its crossover shows as a
    negative margin, and so does a loop with a swapped sign.
    """
    return -np.mod(-np.degrees(np.angle(gain)), 360)


def _at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequency, gain):
    """Phase margin at the worst 0 dB crossing, its frequency, gain at the lowest frequency, and the
    gain margin (None where the phase never passes -180 deg)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(gain) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise BenchError("loop gain needs an increasing frequency sweep")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise BenchError("loop gain has zero or non-finite points")
    magnitude = 20 * np.log10(np.abs(gain))
    decade = np.log10(frequency)

    if magnitude[0] < 0:
        raise BenchError(f"loop gain is {magnitude[0]:.1f} dB at {frequency[0]:.3g} Hz, so it has no crossover")
    if magnitude[-1] >= 0:
        raise BenchError(f"loop gain is still {magnitude[-1]:.1f} dB at {frequency[-1]:.3g} Hz")

    # interpolate the complex gain so that the phase needs no unwrapping between points
    crossings = np.nonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0))[0]
    best = None
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossover = 10 ** _at(decade, index, fraction)
        point = _at(gain, index, fraction)
        margin = 180 + lag_degrees(point)
        if best is None or margin < best[0]:
            best = (float(margin), float(crossover))

    crossover_top = frequency[crossings[-1]]

    # gain margin where the unwrapped phase passes an odd multiple of 180 deg above the crossover
    unwrapped = np.degrees(np.unwrap(np.angle(gain)))
    turns = np.floor((unwrapped + 180) / 360)
    gain_margin = None
    for index in np.nonzero((np.diff(turns) != 0) & (frequency[:-1] >= crossover_top))[0]:
        edge = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (unwrapped[index] - edge) / (unwrapped[index] - unwrapped[index + 1])
        value = -float(_at(magnitude, index, fraction))
        gain_margin = value if gain_margin is None else min(gain_margin, value)

    return {"phase_margin_deg": best[0], "crossover_hz": best[1], "dc_gain_db": float(magnitude[0]),
            "gain_margin_db": gain_margin, "crossings": len(crossings)}


def worst_common_mode(cmfb, first_stage):
    """The smaller margin and the name of its loop."""
    if first_stage < cmfb:
        return first_stage, "first_stage_cm"
    return cmfb, "cmfb"


# Loop decks

def loop_deck(settings, variants, hold_values, kind):
    if kind == "dm":
        stage = phase.stage(voltage_ac=1)
        probe = ""
        step = "alter @vprobep[acmag]=0\nalter @vproben[acmag]=0\nalter @iprobep[acmag]=1\nalter @iproben[acmag]=1"
        voltages = "v(aop) v(aon) v(outp) v(outn)"
        currents = "i(vprobep) i(vproben)"
    else:
        net = "cmc" if kind == "cmfb" else "ncm"
        extra = ("cmc", "cmc_gate") if kind == "cmfb" else ("cmc", "ncm", "ncm_gate")
        stage = phase.stage(amplifier=f"amplifier_{kind}_break", extra_ports=extra)
        probe = (f"\n* loop opened at the gates on {net}\n"
                 f"vprobe_cm {net}_gate {net} dc 0 ac 1\n"
                 f"iprobe_cm 0 {net} dc 0 ac 0\n")
        step = "alter @vprobe_cm[acmag]=0\nalter @iprobe_cm[acmag]=1"
        voltages = f"v({net}) v({net}_gate)"
        currents = "i(vprobe_cm)"

    body = phase.supplies(settings) + phase.clocks_held() + phase.input_switches() + stage + probe
    body += phase.holds({node: hold_values[node] for node in phase.HOLD_NODES})
    control = f"""
op
{phase.print_nodes()}
set wr_singlescale
set wr_vecnames
ac {SWEEP}
wrdata {kind}_voltage.dat {voltages}
{step}
ac {SWEEP}
wrdata {kind}_current.dat {currents}
"""
    return phase.deck(settings, f"amplify phase loop gain, {kind}", variants, body, control)


def read_loop(folder, kind):
    """Frequency and return ratio from the two sweeps of one loop deck."""
    def sweep(name, columns):
        return phase.read_table(os.path.join(folder, name), columns, "frequency")

    if kind == "dm":
        voltage = sweep("dm_voltage.dat", ("v(aop)", "v(aon)", "v(outp)", "v(outn)"))
        current = sweep("dm_current.dat", ("i(vprobep)", "i(vproben)"))
        ratio = -(voltage["v(aop)"] - voltage["v(aon)"]) / (voltage["v(outp)"] - voltage["v(outn)"])
        load = -(current["i(vprobep)"] - current["i(vproben)"]) / 2
    else:
        net = "cmc" if kind == "cmfb" else "ncm"
        voltage = sweep(f"{kind}_voltage.dat", (f"v({net})", f"v({net}_gate)"))
        current = sweep(f"{kind}_current.dat", ("i(vprobe_cm)",))
        ratio = -voltage[f"v({net})"] / voltage[f"v({net}_gate)"]
        load = -current["i(vprobe_cm)"]

    frequency = voltage["frequency"]
    if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"]):
        raise BenchError(f"{kind}: the two sweeps differ in frequency")
    return frequency, tian(ratio, load)


def loop_gain(simulator, variants, hold_values, kind):
    text = simulator.run(f"loop_{kind}", loop_deck(simulator.settings, variants, hold_values, kind))
    error = phase.operating_point_error(text, hold_values)
    frequency, gain = read_loop(simulator.settings.folder, kind)
    return frequency, gain, error


def main():
    started = phase.cpu_seconds()
    try:
        settings = phase.settings_from_environment()
        progress(f"loop bench at {settings.corner}, {settings.vdd:g} V, {settings.temp:g} C, {settings.msps:g} MS/s")
        _, variants, report = phase.prepare(settings)
        for loop, (moved, kept) in report.items():
            note = f", diode {' '.join(kept)} kept" if kept else ""
            progress(f"{loop} loop opened at gates of {' '.join(moved)}{note}")

        simulator = phase.Simulator(settings)
        end = phase.transient_end(simulator, variants)

        results = {}
        worst_error = 0.0
        for kind in ("dm", "cmfb", "first_stage"):
            frequency, gain, error = loop_gain(simulator, variants, end, kind)
            worst_error = max(worst_error, error)
            result = margins(frequency, gain)
            results[kind] = result
            gain_margin = result["gain_margin_db"]
            gain_text = f"{gain_margin:.1f} dB" if gain_margin is not None else "none, phase stays above -180 deg"
            progress(f"{kind} loop: {result['dc_gain_db']:.1f} dB at 1 kHz, crossover "
                     f"{result['crossover_hz'] / 1e6:.2f} MHz, margin {result['phase_margin_deg']:.1f} deg, "
                     f"gain margin {gain_text}, {result['crossings']} crossing(s)")
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    differential = results["dm"]
    cmfb = results["cmfb"]
    first = results["first_stage"]
    worst, name = worst_common_mode(cmfb["phase_margin_deg"], first["phase_margin_deg"])
    progress(f"worst common-mode loop is {name}")

    print(f"phase_margin_deg = {differential['phase_margin_deg']:.2f}")
    print(f"crossover_mhz = {differential['crossover_hz'] / 1e6:.3f}")
    print(f"dc_loop_gain_db = {differential['dc_gain_db']:.2f}")
    if differential["gain_margin_db"] is not None:
        print(f"gain_margin_db = {differential['gain_margin_db']:.2f}")
    print(f"cm_phase_margin_deg = {worst:.2f}")
    for prefix, result in (("cmfb", cmfb), ("first_stage_cm", first)):
        print(f"{prefix}_phase_margin_deg = {result['phase_margin_deg']:.2f}")
        print(f"{prefix}_crossover_mhz = {result['crossover_hz'] / 1e6:.3f}")
        print(f"{prefix}_dc_loop_gain_db = {result['dc_gain_db']:.2f}")
        if result["gain_margin_db"] is not None:
            print(f"{prefix}_gain_margin_db = {result['gain_margin_db']:.2f}")
    print(f"op_error_mv = {worst_error * 1e3:.3f}")
    progress(f"ngspice wall time {simulator.seconds:.0f} s, CPU time {phase.cpu_seconds() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
