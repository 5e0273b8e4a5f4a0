#!/usr/bin/env python3
"""Amplifier loop margin alone."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplify_phase as phase  # noqa: E402
import loop  # noqa: E402
from amplify_phase import BenchError, progress  # noqa: E402

UNIT = "cap_cmim w=12.86e-6 l=12.86e-6"
SAMPLING_UNITS = 8
FEEDBACK_UNITS = 4
START_TOLERANCE = {"differential": 5e-3, "common": 20e-3}


def closing():
    """Kit capacitors in place of the array, its switches and the next stage, in the amplify phase.

    The sampling capacitors return to ground, where the references hold their bottom plates.
    """
    lines = ["", "* amplifier outputs aop and aon, load side outp and outn",
             "xamp vdd 0 ibias fast phi1e phi2 xn xp aop aon vcm vcmi cmc amplifier_hold",
             "vprobep outp aop dc 0 ac 0 0", "vproben outn aon dc 0 ac 0 180",
             "iprobep 0 aop dc 0 ac 0 0", "iproben 0 aon dc 0 ac 0 180", "",
             "* sampling and feedback capacitors, next stage with its wiring"]
    for side in ("p", "n"):
        lines += [f"xcs{side} x{side} 0 {UNIT} m={SAMPLING_UNITS}",
                  f"xcf{side} x{side} out{side} {UNIT} m={FEEDBACK_UNITS}",
                  f"xload{side} out{side} 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1",
                  f"xwire{side} out{side} 0 cparasitic C=100f"]
    return "\n".join(lines) + "\n"


def start_point(text):
    """Node voltages at the start-up servo's operating point."""
    values = phase.read_prints(text, [f"v({node})" for node in phase.CHECKED_NODES])
    differential = values["v(outp)"] - values["v(outn)"]
    common = (values["v(outp)"] + values["v(outn)"]) / 2
    if abs(differential) > START_TOLERANCE["differential"] or abs(common - phase.VCM) > START_TOLERANCE["common"]:
        raise BenchError(f"start-up servo left the outputs at {differential * 1e3:.1f} mV differential, "
                         f"{common * 1e3:.1f} mV common mode")
    return {node: values[f"v({node})"] for node in phase.CHECKED_NODES}


def loop_deck(settings, variants, holds):
    body = phase.supplies(settings) + phase.clocks_held() + closing() + phase.holds(holds)
    control = f"""
op
{phase.print_nodes()}
set wr_singlescale
set wr_vecnames
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
ac {loop.SWEEP}
wrdata dm_voltage.dat v(aop) v(aon) v(outp) v(outn)
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac {loop.SWEEP}
wrdata dm_current.dat i(vprobep) i(vproben)
"""
    return phase.deck(settings, "amplifier alone, differential loop gain", variants, body, control)


def measure(folder):
    """Differential loop margins from the two sweeps in folder."""
    frequency, gain = loop.read_loop(folder, "dm")
    return loop.margins(frequency, gain)


def figures(result):
    lines = [f"phase_margin_deg = {result['phase_margin_deg']:.2f}",
             f"crossover_mhz = {result['crossover_hz'] / 1e6:.3f}",
             f"dc_loop_gain_db = {result['dc_gain_db']:.2f}"]
    if result["gain_margin_db"] is not None:
        lines.append(f"gain_margin_db = {result['gain_margin_db']:.2f}")
    return lines


def main():
    started = phase.cpu_seconds()
    try:
        settings = phase.settings_from_environment()
        progress(f"amplifier loop at {settings.corner}, {settings.vdd:g} V, {settings.temp:g} C, "
                 f"{settings.msps:g} MS/s")
        os.makedirs(settings.folder, exist_ok=True)
        with open(settings.netlist) as handle:
            cells = phase.read_subckts(handle.read())
        text, _ = phase.amplifier_variants(cells)
        variants = os.path.join(settings.folder, "amplifier_variants.spice")
        with open(variants, "w") as handle:
            handle.write(text)

        # find the operating point with the outputs servoed to vcm
        simulator = phase.Simulator(settings)
        body = phase.supplies(settings) + phase.clocks_held() + closing() + phase.start_servo()
        deck = phase.deck(settings, "amplifier alone, start-up point", variants, body, "op\n" + phase.print_nodes())
        start = start_point(simulator.run("start", deck))
        holds = {node: start[node] for node in phase.HOLD_NODES}
        progress("held at " + ", ".join(f"{node} {value:.4f} V" for node, value in holds.items()))

        # break the loop at the outputs
        text = simulator.run("loop_dm", loop_deck(settings, variants, holds))
        error = phase.operating_point_error(text, start)
        progress(f"held operating point within {error * 1e3:.1f} mV of the start point")
        result = measure(settings.folder)
    except BenchError as error:
        print(f"amplifier_loop: {error}", file=sys.stderr)
        return 1

    progress(f"crossover {result['crossover_hz'] / 1e6:.2f} MHz, {result['crossings']} crossing(s)")
    for line in figures(result):
        print(line)
    progress(f"ngspice wall time {simulator.seconds:.0f} s, CPU time {phase.cpu_seconds() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
