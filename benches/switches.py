#!/usr/bin/env python3
"""Switch time constants."""

import math
import os
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplify_phase as phase  # noqa: E402
from amplify_phase import BenchError, progress  # noqa: E402

STEP = 10e-3
DAC_SWITCHING = 2e-9
OUTPUT_WIRING = 0.1e-12
SEGMENTS = phase.SEGMENTS
CMFB_OUTPUT_LEVELS = (0.45, 0.55, 0.65, 0.75)
CAPACITANCE_FREQUENCY = 1e6

AMPLIFIER_NETS = ("o1a", "o1b", "ap", "an", "bp", "bn", "cmc", "cmq")
OPERATING_NETS = ("vcmi", "o1a", "o1b", "cmc", "cmq")


@dataclass
class Switch:
    name: str
    cell: str
    state: str
    probe: str
    far: str
    levels: tuple
    nodes: tuple
    periods: float = 0.0
    seconds: float = 0.0
    extra_capacitance: float = 0.0
    series: bool = False

    def time(self, period):
        return self.periods * period if self.periods else self.seconds

    @property
    def stage_state(self):
        """The stage's phase in which the capacitance of the switch's nodes is measured.

        The input switches take theirs in phi2, when the bottom plates are held by the DAC and the boost
        capacitor needs no transient. Their own junctions are on the plates in either phase.
        """
        return {"phi1": "phi2_up", "phi2": "phi2_up"}.get(self.state, self.state)


def stage_switches():
    """Every switch of the stage, with its phase, terminal voltages and the nodes it charges."""
    switches = []

    # sample the input
    for segment in SEGMENTS:
        switches.append(Switch(f"input_b{segment}", "bootstrap_switch", "phi1", "vin", f"b{segment}", (0.4, 0.8),
                               (f"sp{segment}", f"sn{segment}"), periods=2.5))

    # reset plates and outputs in phi1e
    for side in ("p", "n"):
        switches.append(Switch(f"top_plate_{side}", "dac_switches", "phi1e", f"x{side}", "vcmi", ("vcmi",),
                               (f"x{side}",), periods=2))
        switches.append(Switch(f"cf_reset_{side}", "dac_switches", "phi1e", f"f{side}", "vcm", (0.6,), (f"f{side}",),
                               periods=2))
        # The next stage samples in phi2, so only its 0.1 pF of wiring is on the outputs here.
        switches.append(Switch(f"output_reset_{side}", "dac_switches", "phi1e", f"out{side}", "vcm", (0.6,),
                               (f"out{side}",), periods=2, extra_capacitance=OUTPUT_WIRING))

    # close Cf and the DAC in phi2
    for side in ("p", "n"):
        switches.append(Switch(f"cf_output_{side}", "dac_switches", "phi2_up", f"f{side}", f"out{side}", (0.4, 0.8),
                               (f"f{side}",), periods=4))
    references = {"vrefp": 0.8, "vrefn": 0.4}
    for state, positive, negative in (("phi2_up", "vrefp", "vrefn"), ("phi2_down", "vrefn", "vrefp")):
        for segment in SEGMENTS[:3]:
            for side, reference in (("p", positive), ("n", negative)):
                plate = f"s{side}{segment}"
                switches.append(Switch(f"dac_{plate}_{reference}", "dac_switches", state, plate, reference,
                                       (references[reference],), (plate,), seconds=DAC_SWITCHING))
    for plate, reference in (("sp3a", "vrefp"), ("sp3b", "vrefn"), ("sn3a", "vrefn"), ("sn3b", "vrefp")):
        switches.append(Switch(f"dac_{plate}_{reference}", "dac_switches", "phi2_up", plate, reference,
                               (references[reference],), (plate,), seconds=DAC_SWITCHING))

    # short and refresh the amplifier
    # A short between two equal nodes discharges their difference through both in series.
    switches.append(Switch("output_short", "amplifier", "phi1e", "outp", "outn", (0.6,), ("outp", "outn"),
                           periods=3.5, extra_capacitance=OUTPUT_WIRING, series=True))
    switches.append(Switch("first_stage_short", "amplifier", "phi1e", "o1a", "o1b", ("o1",), ("o1a", "o1b"),
                           periods=3.5, series=True))
    for side in ("p", "n"):
        switches.append(Switch(f"cmfb_a{side}_out{side}", "amplifier", "phi2", f"a{side}", f"out{side}",
                               CMFB_OUTPUT_LEVELS, (f"a{side}",), periods=4))
        switches.append(Switch(f"cmfb_a{side}_vcm", "amplifier", "phi1e", f"a{side}", "vcm", (0.6,), (f"a{side}",),
                               periods=2))
        switches.append(Switch(f"cmfb_b{side}_cmc", "amplifier", "phi2", f"b{side}", "cmc", ("cmc",), (f"b{side}",),
                               periods=4))
        switches.append(Switch(f"cmfb_b{side}_cmq", "amplifier", "phi1e", f"b{side}", "cmq", ("cmq",), (f"b{side}",),
                               periods=2))
    switches.append(Switch("cmfb_cmc_cmq", "amplifier", "phi1e", "cmc", "cmq", ("cmq",), ("cmc",), periods=2))
    return switches


# Cells in each phase

def dac_inputs(state):
    inputs = {"phi1e": state == "phi1e", "phi2": state != "phi1e"}
    for bit in range(3):
        inputs[f"dacp{bit}"] = state == "phi2_up"
        inputs[f"dacn{bit}"] = state == "phi2_down"
    return inputs


def amplifier_inputs(state):
    return {"phi1e": state == "phi1e", "phi2": state == "phi2"}


def dac_defaults():
    levels = {"vrefp": 0.8, "vrefn": 0.4, "vcm": 0.6, "vcmi": "vcmi", "xp": "vcmi", "xn": "vcmi",
              "fp": 0.6, "fn": 0.6, "outp": 0.6, "outn": 0.6}
    for side in ("p", "n"):
        for segment in SEGMENTS:
            levels[f"s{side}{segment}"] = 0.6
    return levels


def amplifier_defaults():
    return {"outp": 0.6, "outn": 0.6, "vcm": 0.6, "o1a": "o1", "o1b": "o1", "ap": 0.6, "an": 0.6,
            "bp": "cmq", "bn": "cmq", "cmc": "cmc", "cmq": "cmq"}


# Netlist rewriting

def probe_net(probe, far):
    return f"probe_{probe}_{far}"


def probe_variant(cell, name, pairs, exposed=()):
    """The cell with its inner nets brought out and each switch's devices on a net of their own at one terminal.

    Switch devices are found by the nets on their source and drain, never by instance name, so that an
    extracted netlist with renumbered devices gives the same variant.
    """
    ports = list(cell.ports)
    for net in exposed:
        if net in ports:
            continue
        if not phase.uses_net(cell, net):
            raise BenchError(f"{cell.name} has no net {net}")
        ports.append(net)

    lines = list(cell.lines)
    for probe, far in pairs:
        node = probe_net(probe, far)
        moved = 0
        for index, line in enumerate(lines):
            if line[0].lower() not in "xm":
                continue
            _, nodes, model, _ = phase.instance(line)
            if not phase.is_mos(model) or len(nodes) != 4 or {nodes[0], nodes[2]} != {probe, far}:
                continue
            words = line.split()
            words[1 if nodes[0] == probe else 3] = node
            lines[index] = " ".join(words)
            moved += 1
        if not moved:
            raise BenchError(f"{cell.name} has no switch between {probe} and {far}")
        ports.append(node)
    return phase.subckt_text(name, ports, lines), ports


# Figures

def on_resistance(far_volts, probe_volts, currents):
    """Ron from two points: the change of voltage across the switch over the change of its current.

    The current is the one flowing from the far terminal through the switch into the probe net.
    """
    values = [*far_volts, *probe_volts, *currents]
    if len(far_volts) != 2 or len(probe_volts) != 2 or len(currents) != 2:
        raise BenchError("on-resistance needs exactly two points")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("on-resistance from non-finite values")
    across = (far_volts[1] - probe_volts[1]) - (far_volts[0] - probe_volts[0])
    current = currents[1] - currents[0]
    if across == 0 or current == 0:
        raise BenchError("on-resistance from a zero step")
    resistance = across / current
    if resistance <= 0:
        raise BenchError(f"current runs against the voltage ({resistance:.4g} ohm)")
    return resistance


def node_capacitance(imaginary_current, frequency=CAPACITANCE_FREQUENCY):
    """Capacitance of a node from the imaginary part of the current in the 1 V source that drives it.

    ngspice counts a source's current from its positive terminal through the source, so a capacitor
    to ground gives a negative imaginary part.
    """
    if not math.isfinite(imaginary_current):
        raise BenchError(f"non-finite node current {imaginary_current}")
    capacitance = -imaginary_current / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise BenchError(f"node current {imaginary_current:.4g} A gives no capacitance")
    return capacitance


def worst(rows):
    """The row with the largest ratio."""
    if not rows:
        raise BenchError("no switch measured")
    best = None
    for row in rows:
        if not math.isfinite(row["ratio"]):
            raise BenchError(f"{row['name']}: ratio is {row['ratio']}")
        if best is None or row["ratio"] > best["ratio"]:
            best = row
    return best


def check_step(name, across):
    if abs(across - STEP) > 0.01 * STEP:
        raise BenchError(f"{name}: the bench moved the switch by {across * 1e3:.3f} mV, not {STEP * 1e3:g} mV")


def read_sweep(path, columns):
    """The two points of a step sweep written by wrdata."""
    table = phase.read_table(path, columns, "v-sweep")
    sweep = table["v-sweep"]
    if len(sweep) != 2 or not sweep[0] < sweep[1]:
        raise BenchError(f"{path}: expected one rising step, found {len(sweep)} points")
    return table


def resistance_from_table(table, switch, index, first, last):
    far = table[f"v({switch.far})"]
    probe = table[f"v({probe_net(switch.probe, switch.far)})"]
    current = table[f"i(vprobe_{index})"]
    check_step(switch.name, (far[last] - probe[last]) - (far[first] - probe[first]))
    return on_resistance((far[first], far[last]), (probe[first], probe[last]), (current[first], current[last]))


# Decks

def resolve(level, operating):
    if isinstance(level, str):
        if level not in operating:
            raise BenchError(f"no operating point for {level}")
        return operating[level]
    return float(level)


def point_holds(switches, defaults, operating, point):
    """Voltage of every held net at one point of the level lists."""
    holds = {net: resolve(level, operating) for net, level in defaults.items()}
    set_by = {}
    for switch in switches:
        level = resolve(switch.levels[min(point, len(switch.levels) - 1)], operating)
        for net in (switch.probe, switch.far):
            if net in set_by and abs(set_by[net][1] - level) > 1e-9:
                raise BenchError(f"{switch.name} and {set_by[net][0]} hold {net} at different voltages")
            set_by[net] = (switch.name, level)
            holds[net] = level
    return holds


def rail_sources(inputs):
    return "\n".join(f"v{name} {name} 0 {'{vdd}' if high else '0'}" for name, high in inputs.items())


def hold_sources(holds, stepped, probes):
    lines = ["vdelta delta 0 dc 0"]
    for net, level in holds.items():
        lines.append(f"vhold_{net} {net} {'delta' if net in stepped else '0'} dc {level:.9g}")
    for index, (net, level) in enumerate(probes):
        lines.append(f"vprobe_{index} {net} 0 dc {level:.9g}")
    return "\n".join(lines) + "\n"


def hold_alters(holds, probes):
    lines = [f"alter vhold_{net} dc={level:.9g}" for net, level in holds.items()]
    lines += [f"alter vprobe_{index} dc={level:.9g}" for index, (_, level) in enumerate(probes)]
    return "\n".join(lines)


def instance_line(name, ports, cell_name, renamed):
    return f"x{name} {' '.join(renamed.get(port, port) for port in ports)} {cell_name}\n"


def check_driven(ports, renamed, driven):
    loose = [port for port in ports if renamed.get(port, port) not in driven]
    if loose:
        raise BenchError(f"ports left undriven by the bench: {' '.join(loose)}")


def columns_of(switches):
    columns = []
    for index, switch in enumerate(switches):
        for column in (f"v({switch.far})", f"v({probe_net(switch.probe, switch.far)})", f"i(vprobe_{index})"):
            if column not in columns:
                columns.append(column)
    return columns


def measure_dc(simulator, cells, cell_name, state, switches, inputs, defaults, operating, body, renamed, free):
    """Ron of every switch of one cell in one phase, from a step of the far terminals at each level."""
    settings = simulator.settings
    variant_name = f"{cell_name}_{state}_probed"
    exposed = AMPLIFIER_NETS if cell_name == "amplifier" else ()
    text, ports = probe_variant(cells[cell_name], variant_name, [(s.probe, s.far) for s in switches], exposed)
    variants = os.path.join(settings.folder, f"{variant_name}.spice")
    with open(variants, "w") as handle:
        handle.write(text)

    points = max(len(switch.levels) for switch in switches)
    hold_points = [point_holds(switches, defaults, operating, point) for point in range(points)]
    probe_points = [[(probe_net(s.probe, s.far), holds[s.probe]) for s in switches] for holds in hold_points]
    stepped = {switch.far for switch in switches}

    driven = set(hold_points[0]) | {net for net, _ in probe_points[0]} | set(inputs) | free
    check_driven(ports, renamed, driven)

    deck_body = (f"\n* supply and phases\nvsupply vdd 0 dc {{vdd}}\n{rail_sources(inputs)}\n{body}"
                 f"\n* held terminals\n{hold_sources(hold_points[0], stepped, probe_points[0])}"
                 + instance_line("cell", ports, variant_name, renamed))
    columns = columns_of(switches)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for point in range(points):
        if point:
            control.append(hold_alters(hold_points[point], probe_points[point]))
        control.append(f"dc vdelta {-STEP / 2:.6g} {STEP / 2:.6g} {STEP:.6g}")
        control.append(f"wrdata {variant_name}_{point}.dat {' '.join(columns)}")
    name = f"{cell_name}_{state}"
    simulator.run(name, phase.deck(settings, f"{cell_name} switches in {state}", variants, deck_body,
                                   "\n".join(control)))

    results = []
    for point in range(points):
        table = read_sweep(os.path.join(settings.folder, f"{variant_name}_{point}.dat"), columns)
        for index, switch in enumerate(switches):
            if point < len(switch.levels):
                level = hold_points[point][switch.probe]
                results.append((switch, level, resistance_from_table(table, switch, index, 0, 1)))
    return results


def open_amplifier(settings, cells):
    """The amplifier with its inner nets as ports, written beside the decks."""
    amplifier = cells.get("amplifier")
    if amplifier is None:
        raise BenchError("the netlist has no amplifier")
    if amplifier.ports != phase.AMPLIFIER_PORTS:
        raise BenchError(f"amplifier ports changed: {' '.join(amplifier.ports)}")
    text, ports = probe_variant(amplifier, "amplifier_open", [], AMPLIFIER_NETS)
    variants = os.path.join(settings.folder, "amplifier_open.spice")
    with open(variants, "w") as handle:
        handle.write(text)
    return variants, ports


def amplifier_operating_point(simulator, cells):
    """Node voltages of the amplifier in phi1e, inputs at VCMI and outputs at VCM as the stage holds them."""
    settings = simulator.settings
    variants, ports = open_amplifier(settings, cells)
    renamed = {"vss": "0", "inp": "vcmi", "inn": "vcmi", "outp": "vcm", "outn": "vcm"}
    body = (phase.supplies(settings) + "\n* phases\n" + rail_sources(amplifier_inputs("phi1e")) + "\n"
            + instance_line("amp", ports, "amplifier_open", renamed))
    control = "op\nprint " + " ".join(f"v({net})" for net in OPERATING_NETS)
    output = simulator.run("amplifier_point", phase.deck(settings, "amplifier in phi1e", variants, body, control))
    values = phase.read_prints(output, [f"v({net})" for net in OPERATING_NETS])
    operating = {net: values[f"v({net})"] for net in OPERATING_NETS}
    operating["o1"] = (operating["o1a"] + operating["o1b"]) / 2
    progress("amplifier in phi1e: " + ", ".join(f"{net} {value:.4f} V" for net, value in operating.items()))
    for net, value in operating.items():
        if not 0 < value < settings.vdd:
            raise BenchError(f"amplifier operating point has {net} at {value:.4f} V")
    return operating


def measure_bootstrap(simulator, cells, switches):
    """Ron of the input switches late in a second phi1, after a full cycle of the boost capacitor."""
    settings = simulator.settings
    period = settings.period
    text, ports = probe_variant(cells["bootstrap_switch"], "bootstrap_switch_probed",
                                [(s.probe, s.far) for s in switches])
    variants = os.path.join(settings.folder, "bootstrap_switch_probed.spice")
    with open(variants, "w") as handle:
        handle.write(text)

    edge = 0.1e-9
    start = 1e-9
    stop = start + 10.5 * period
    step_at = stop - 1.4e-9
    before, after = step_at - 0.1e-9, stop - 0.2e-9
    levels = switches[0].levels
    if any(switch.levels != levels or switch.probe != "vin" for switch in switches):
        raise BenchError("input switches need one common vin and one list of levels")

    probes = [(probe_net(s.probe, s.far), levels[0]) for s in switches]
    holds = {"vin": levels[0]}
    holds.update({switch.far: levels[0] for switch in switches})
    stepped = {switch.far for switch in switches}
    driven = set(holds) | {net for net, _ in probes} | {"vdd", "0", "phi1"}
    check_driven(ports, {"vss": "0"}, driven)

    sources = hold_sources(holds, stepped, probes).replace(
        "vdelta delta 0 dc 0",
        f"vdelta delta 0 pwl(0 {-STEP / 2:.6g} {step_at:.6g} {-STEP / 2:.6g} {step_at + 50e-12:.6g} {STEP / 2:.6g})")
    body = (f"\n* supply and phi1 with 0.1 ns edges\nvsupply vdd 0 dc {{vdd}}\n"
            f"vphi1 phi1 0 pulse(0 {{vdd}} {start:.6g} {edge:g} {edge:g} {2.5 * period - edge:.6g} {8 * period:.6g})\n"
            f"\n* held terminals\n{sources}" + instance_line("boot", ports, "bootstrap_switch_probed", {"vss": "0"}))
    columns = columns_of(switches)
    control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(columns)}"]
    for point, level in enumerate(levels):
        if point:
            control.append(hold_alters({net: level for net in holds}, [(net, level) for net, _ in probes]))
        control.append(f"tran {period / 200:.4g} {stop:.6g} 0 {period / 50:.4g}")
        control.append(f"wrdata bootstrap_{point}.dat {' '.join(columns)}")
    simulator.run("bootstrap_switch_phi1", phase.deck(settings, "bootstrap switch late in phi1", variants, body,
                                                      "\n".join(control)))

    results = []
    for point, level in enumerate(levels):
        table = phase.read_table(os.path.join(settings.folder, f"bootstrap_{point}.dat"), columns, "time")
        samples = [phase.values_at(table, "time", instant) for instant in (before, after)]
        rows = {name: [sample[name[2:-1] if name.startswith("v(") else name] for sample in samples]
                for name in columns}
        for index, switch in enumerate(switches):
            results.append((switch, level, resistance_from_table(rows, switch, index, 0, 1)))
    return results


def measure_capacitances(simulator, cells, switches, operating, amplifier_body):
    """Capacitance of every node that a switch charges, with the cells wired as in the stage.

    Each node is driven in turn by its hold source with 1 V at 1 MHz while every other net is held, so
    capacitors, gates and junctions of all cells count, and so do extracted parasitics. The held o1a and
    o1b put the Miller capacitors whole on the outputs, as the first-stage short does in phi1e.
    """
    settings = simulator.settings
    variants, amplifier_ports = open_amplifier(settings, cells)
    instances = []
    for side in ("p", "n"):
        renamed = {"vss": "0", "vin": f"vin{side}"}
        renamed.update({f"b{segment}": f"s{side}{segment}" for segment in SEGMENTS})
        instances.append((f"track{side}", cells["bootstrap_switch"].ports, "bootstrap_switch", renamed))
    instances.append(("caps", cells["cap_array"].ports, "cap_array", {"vss": "0"}))
    instances.append(("dac", cells["dac_switches"].ports, "dac_switches", {"vss": "0"}))
    instances.append(("amp", amplifier_ports, "amplifier_open", {"vss": "0", "inp": "xn", "inn": "xp"}))

    defaults = {"vinp": 0.6, "vinn": 0.6}
    defaults.update(dac_defaults())
    defaults.update(amplifier_defaults())
    capacitances = {}
    for state in ("phi1e", "phi2_up", "phi2_down"):
        nodes = []
        for switch in switches:
            if switch.stage_state == state:
                nodes += [node for node in switch.nodes if node not in nodes]
        if not nodes:
            continue
        chosen = [s for s in switches if s.cell == "dac_switches" and s.state == state]
        holds = point_holds(chosen, defaults, operating, 0)
        missing = [node for node in nodes if node not in holds]
        if missing:
            raise BenchError(f"nodes not held in {state}: {' '.join(missing)}")
        inputs = {"phi1": False}
        inputs.update(dac_inputs(state))
        driven = set(holds) | set(inputs) | {"vdd", "0", "ibias", "fast", "strobe"}
        for _, ports, _, renamed in instances:
            check_driven(ports, renamed, driven)

        body = (f"\n* supply and phases\nvsupply vdd 0 dc {{vdd}}\n{rail_sources(inputs)}\n{amplifier_body}"
                "\n* held nets\n"
                + "".join(f"vhold_{net} {net} 0 dc {level:.9g} ac 0\n" for net, level in holds.items())
                + "\n* stage cells\n"
                + "".join(instance_line(*instance) for instance in instances))
        control = []
        for node in nodes:
            control += [f"alter @vhold_{node}[acmag]=1",
                        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                        f"let current_{node} = imag(i(vhold_{node}))",
                        f"print current_{node}",
                        f"alter @vhold_{node}[acmag]=0"]
        output = simulator.run(f"capacitance_{state}", phase.deck(settings, f"stage node capacitances in {state}",
                                                                  variants, body, "\n".join(control)))
        values = phase.read_prints(output, [f"current_{node}" for node in nodes])
        for node in nodes:
            capacitances[(state, node)] = node_capacitance(values[f"current_{node}"])
        progress(f"capacitances in {state}: "
                 + ", ".join(f"{node} {capacitances[(state, node)] * 1e12:.3f} pF" for node in nodes))
    return capacitances


def switch_capacitance(switch, capacitances):
    """The largest capacitance among the switch's nodes, or both in series for a short, plus outside wiring."""
    values = []
    for node in switch.nodes:
        key = (switch.stage_state, node)
        if key not in capacitances:
            raise BenchError(f"{switch.name}: no capacitance measured on {node} in {switch.stage_state}")
        values.append(capacitances[key] + switch.extra_capacitance)
    if not values:
        raise BenchError(f"{switch.name} names no node")
    if switch.series:
        if len(values) != 2:
            raise BenchError(f"{switch.name}: a short needs two nodes, not {len(values)}")
        return values[0] * values[1] / (values[0] + values[1])
    return max(values)


def measure_all(simulator, cells):
    switches = stage_switches()
    operating = amplifier_operating_point(simulator, cells)
    results = []

    # measure the amplifier
    fast = "{vdd}" if simulator.settings.fast else "0"
    amplifier_body = f"ibias_src 0 ibias 20u\nrbias ibias 0 1meg\nvfast fast 0 {fast}\n"
    renamed = {"vss": "0", "inp": "vcmi", "inn": "vcmi"}
    for state in ("phi1e", "phi2"):
        chosen = [s for s in switches if s.cell == "amplifier" and s.state == state]
        results += measure_dc(simulator, cells, "amplifier", state, chosen, amplifier_inputs(state),
                              amplifier_defaults(), operating, amplifier_body, renamed,
                              {"vdd", "0", "ibias", "fast", "vcmi"})

    # measure the DAC cell
    for state in ("phi1e", "phi2_up", "phi2_down"):
        chosen = [s for s in switches if s.cell == "dac_switches" and s.state == state]
        results += measure_dc(simulator, cells, "dac_switches", state, chosen, dac_inputs(state), dac_defaults(),
                              operating, "", {"vss": "0"}, {"vdd", "0", "strobe"})

    # measure the input switches
    results += measure_bootstrap(simulator, cells, [s for s in switches if s.cell == "bootstrap_switch"])
    measured = {switch.name for switch, _, _ in results}
    missing = [switch.name for switch in switches if switch.name not in measured]
    if missing:
        raise BenchError(f"not measured: {' '.join(missing)}")

    # measure the charged nodes
    capacitances = measure_capacitances(simulator, cells, switches, operating, amplifier_body)
    return [(switch, level, resistance, switch_capacitance(switch, capacitances))
            for switch, level, resistance in results]


def main():
    started = phase.cpu_seconds()
    try:
        settings = phase.settings_from_environment()
        progress(f"switch bench at {settings.corner}, {settings.vdd:g} V, {settings.temp:g} C, {settings.msps:g} MS/s")
        os.makedirs(settings.folder, exist_ok=True)
        with open(settings.netlist) as handle:
            cells = phase.read_subckts(handle.read())
        for name in ("bootstrap_switch", "cap_array", "dac_switches", "amplifier"):
            if name not in cells:
                raise BenchError(f"the netlist has no {name}")

        simulator = phase.Simulator(settings)
        rows = []
        for switch, level, resistance, capacitance in measure_all(simulator, cells):
            time = switch.time(settings.period)
            rows.append({"name": switch.name, "cell": switch.cell, "state": switch.state, "level": level,
                         "ron": resistance, "c": capacitance, "time": time,
                         "ratio": resistance * capacitance / time})
        highest = worst(rows)
    except BenchError as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1

    progress(f"{'switch':22s} {'cell':17s} {'phase':10s} {'at V':>6s} {'Ron ohm':>10s} {'C pF':>7s} "
             f"{'time ns':>8s} {'RonC/time':>9s}")
    for row in rows:
        progress(f"{row['name']:22s} {row['cell']:17s} {row['state']:10s} {row['level']:6.3f} {row['ron']:10.1f} "
                 f"{row['c'] * 1e12:7.3f} {row['time'] * 1e9:8.3f} {row['ratio']:9.4f}")
    progress(f"worst switch: {highest['name']} in {highest['cell']} at {highest['level']:.3f} V")
    print(f"worst_ratio = {highest['ratio']:.5f}")
    print(f"worst_ron_ohm = {highest['ron']:.2f}")
    print(f"worst_capacitance_pf = {highest['c'] * 1e12:.4f}")
    progress(f"ngspice wall time {simulator.seconds:.0f} s, CPU time {phase.cpu_seconds() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
