"""Bench rigs: the circuit under test with its sources, run one clock cycle at a time."""

import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure, ngspice, search

sys.path.insert(0, str(ngspice.ROOT / "scripts"))
import make_top  # noqa: E402

VCM = 0.75
VREFP = 0.925
VREFN = 0.575
PERIOD = 5e-9
FIRST_EDGE = 1e-9
EDGE = 80e-12
BITS = 6
# Reset level of the slice outputs at tt, for the pull-ups of absent slices
PARKED = 0.7
# KLU factors the fixture's 14,000 equations about four times faster than the default solver, with the same time points.
# Every operating point here needs gmin stepping, and KLU warns of a singular matrix on the direct attempt, so it is skipped.
SOLVER = ".option klu noopiter"
# Time step cap; the edges set the step, and the input settling needs no finer than this
STEP = "200p"
# Input change after a decision, once the detectors have fired; the input settles with 0.6 ns
CHANGE_AFTER = 1.5e-9
LATE_STEP = 0.25e-9
# Cycles of the bias run; vbp settles with a time constant of about 15 cycles at ss_hot, and the last three samples extrapolate the rest
BIAS_CYCLES = 40
BIAS_SAMPLES = (30, 35, 40)


@dataclass
class Context:
    """Where a bench runs and at which conditions, from signoff or from the bench's own defaults."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int | None
    own: bool

    @classmethod
    def from_environment(cls, bench, cells=ngspice.LEAF_CELLS):
        env = os.environ
        if env.get("SIGNOFF_HEADER"):
            seed = int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED") else None
            return cls(Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                       env.get("SIGNOFF_CORNER", "tt"), env.get("SIGNOFF_PROCESS", "tt"),
                       float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), seed, False)
        process = env.get("NAKEDFLASH_PROCESS", "tt")
        vdd = float(env.get("NAKEDFLASH_VDD", "1.2"))
        temp = float(env.get("NAKEDFLASH_TEMP", "27"))
        seed = int(env["NAKEDFLASH_SEED"]) if env.get("NAKEDFLASH_SEED") else None
        passives = env.get("NAKEDFLASH_PASSIVES") or None
        folder = ngspice.ROOT / "build" / "run" / bench / f"{process}_{vdd:g}V_{temp:g}C" / (f"s{seed}" if seed else "nominal")
        header = ngspice.own_header(folder, process, temp, vdd, seed, passives)
        netlist = ngspice.own_netlist(folder, cells)
        return cls(folder, header, netlist, process, process, vdd, temp, seed, True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def edge(cycle, period=PERIOD):
    return FIRST_EDGE + cycle * period


def clock_lines(period=PERIOD):
    width = period / 2 - EDGE
    return [f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {period:.4e})",
            "rclk clk_source clk 100"]


def supply_lines():
    return ["vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"vrp refp_source 0 {VREFP}", "rrp refp_source vrefp 100",
            f"vrn refn_source 0 {VREFN}", "rrn refn_source vrefn 100"]


def trim_lines(slices, codes):
    lines = []
    for n, code in zip(slices, codes):
        for bit, level in enumerate(search.two_complement_bits(code)):
            lines.append(f"vt_{n:02d}_{bit} ts_{n:02d}_{bit} 0 {{{'vdd' if level else 0}}}")
            lines.append(f"rt_{n:02d}_{bit} ts_{n:02d}_{bit} trim_{n:02d}_{bit} 1k")
    return lines


def trim_settings(slices, codes, vdd):
    return {f"vt_{n:02d}_{bit}": vdd * level
            for n, code in zip(slices, codes) for bit, level in enumerate(search.two_complement_bits(code))}


def swept_inputs(slices, levels, resistance=3000, names=("vpc", "vnc")):
    """Each slice's input pair at its level through the source resistance, plus a common sweep source at 0."""
    plus, minus = names
    lines = ["vsweep sweep 0 0"]
    for n, level in zip(slices, levels):
        lines += [f"{plus}_{n:02d} pc_{n:02d} 0 {VCM + level / 2:.9g}", f"ep_{n:02d} ip_{n:02d} pc_{n:02d} sweep 0 0.5",
                  f"rip_{n:02d} ip_{n:02d} vinp_{n:02d} {resistance}",
                  f"{minus}_{n:02d} nc_{n:02d} 0 {VCM - level / 2:.9g}", f"en_{n:02d} in_{n:02d} nc_{n:02d} sweep 0 -0.5",
                  f"rin_{n:02d} in_{n:02d} vinn_{n:02d} {resistance}"]
    return lines


def slices_block(slices, inputs, netlist=None):
    """Slices, latches, clock driver and bias for a subset of slice indices, each with its own input pair.

    The bias cell sees the pull-ups of all fifteen slices, so the absent slices leave their
    pull-ups behind, switched like the others into a node held at the reset level. The clock
    driver sees every slice's load on its phases, so the absent slices also leave the devices
    gated by rst, rstb, hdr and hdrb, and the wiring of those nets in the slice netlist. The
    absent slices share every node of these loads, so each load is one instance with its devices
    and capacitors scaled by the number of copies it stands for.
    """
    lines = [make_top.CLOCK, make_top.BIAS]
    for n in slices:
        vinp, vinn = inputs(n)
        lines.append(make_top.slice_line(n, vinp, vinn))
        lines.append(make_top.latch_line(n))
        lines.append(f"xload{n:02d} load_{n:02d} therm_{n:02d} vdd vss sg13g2_inv_1")
        lines.append(f"cwtherm{n:02d} therm_{n:02d} vss 8f")
    absent = [n for n in range(make_top.SLICES) if n not in slices]
    if absent:
        lines += parked_pullup(2 * len(absent)) + parked_phases(netlist, len(absent))
        lines += [f"vparked parked 0 {PARKED}", "xparked parked pub vbp vdd parked_pullup",
                  "xphases rst rstb hdr hdrb parked vdd vss parked_phases"]
    lines += ["cwrefp vrefp vss 90f", "cwrefn vrefn vss 90f", "cwclkreg clk_reg vss 15f"] + make_top.PHASE_WIRES
    return lines


SCALED = ("w", "ad", "as", "pd", "ps")


def scaled_device(line, copies):
    """A kit MOS instance line standing for copies of itself in parallel, as more gate fingers.

    Width, finger count and junction areas and perimeters grow by copies, so each finger keeps
    its width and the device its per-finger behaviour. A kit device line given no ng has one finger.
    """
    fields = line.partition("$")[0].split()
    out = []
    fingers = False
    for field in fields:
        name, equals, value = field.partition("=")
        if equals and name.lower() in SCALED:
            field = f"{name}={{{copies}*{_si(value)}}}"
        elif equals and name.lower() == "ng":
            field = f"ng={copies * int(value)}"
            fingers = True
        out.append(field)
    if not fingers:
        out.append(f"ng={copies}")
    return " ".join(out)


def _si(value):
    """A SPICE number with a unit suffix as plain floating point text."""
    found = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumk]?)", value.strip().lower())
    if not found:
        raise ngspice.SimulationError(f"cannot read the device value {value!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}[found.group(2)]
    return f"{float(found.group(1)) * scale:.9g}"


def subcircuit(text, name, where):
    """The lines of one subcircuit of a netlist, from .subckt to .ends."""
    found = re.search(rf"^\.subckt {name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise ngspice.SimulationError(f"{where}: no {name} subcircuit")
    return found[0]


def parked_pullup(copies=1):
    """The slice's pull-up under a name of its own, standing for copies of it in parallel.

    An extracted slice is flat and holds no slice_pullup, so the schematic's is taken.
    """
    schematic = ngspice.ROOT / "cells" / "slice.spice"
    block = subcircuit(schematic.read_text(), "slice_pullup", schematic).replace("slice_pullup", "parked_pullup")
    lines = []
    for line in block.replace("\n+", " ").splitlines():
        if line[:1].lower() == "x":
            line = scaled_device(line, copies)
        lines.append(line)
    return lines


PHASES = ("rst", "rstb", "hdr", "hdrb")


def parked_phases(netlist=None, copies=1):
    """The slice's load on the reset and header phases as a subcircuit of its own, for absent slices.

    Devices gated by a phase keep their size, with drain and source on the rail that one of them
    reaches, or else on the parked node. The capacitors of an extracted slice that touch a phase
    net are kept with their other end on vss, and the schematic has none. The whole load stands
    for copies of one slice's.
    """
    schematic = ngspice.ROOT / "cells" / "slice.spice"
    block = subcircuit(schematic.read_text(), "slice", schematic)
    lines = [".subckt parked_phases " + " ".join(PHASES) + " parked vdd vss"]
    for line in block.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[2] not in PHASES:
            continue
        # A device with one end on a rail gets both ends there, so that no parked device conducts
        rail = "vdd" if "pmos" in fields[5] else "vss"
        ends = [net for net in (fields[1], fields[3]) if net in ("vdd", "vss")]
        end = ends[0] if ends else "parked"
        lines.append(scaled_device(" ".join([fields[0], end, fields[2], end, rail] + fields[5:]), copies))
    for line in _slice_capacitors(netlist):
        name, first, second, value = line.split()
        lines.append(f"{name} {first} {second} {{{copies}*{_si(value)}}}")
    lines.append(".ends parked_phases")
    return lines


def _slice_capacitors(netlist):
    """Capacitors of the slice subcircuit in a netlist that touch a phase net, other end on vss."""
    if netlist is None:
        return []
    lines = []
    for line in subcircuit(Path(netlist).read_text(), "slice", netlist).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "cC" or not set(fields[1:3]) & set(PHASES):
            continue
        ends = [net if net in PHASES else "vss" for net in fields[1:3]]
        if ends[0] != ends[1]:
            lines.append(f"{fields[0]} {ends[0]} {ends[1]} {fields[3]}")
    return lines


def body_lines(slices, body, netlist=None):
    """Netlist lines of the slices under test, and the prefix of their instance names."""
    if body == "fixture":
        if list(slices) != list(range(make_top.SLICES)):
            raise ValueError("the fixture holds all fifteen slices")
        nodes = " ".join(f"vinp_{n:02d} vinn_{n:02d}" for n in slices)
        trims = " ".join(f"trim_{n:02d}_{bit}" for n in slices for bit in range(BITS))
        therms = " ".join(f"therm_{n:02d}" for n in slices)
        return [f".include {ngspice.ROOT / 'benches' / 'fixture.spice'}",
                f"xf {nodes} vrefp vrefn clk {trims} {therms} vdd vss fixture"], "xf."
    if body == "slices":
        return slices_block(list(slices), lambda n: (f"vinp_{n:02d}", f"vinn_{n:02d}"), netlist), ""
    raise ValueError(f"unknown rig body {body!r}")


def clocked_bias(context, name="bias_start", extra_lines=(), period=PERIOD):
    """The level of vbp at the end of the reset phase once the clock has run, for a bench's start.

    vbp starts every transient at its DC level, where all thirty pull-ups conduct, and the
    clocked level lies up to 36 mV away with a time constant near 60 ns (doc/failures/
    clocked-bias-drift.md). The bias cell, the clock driver and the thirty pull-ups run alone,
    and the level is extrapolated geometrically from three samples near the end.
    """
    lines = [f"* {name} at {context.corner}, clocked level of vbp", f".include {context.header}",
             f".include {context.netlist}", SOLVER]
    lines += [line for line in extra_lines if not line.lower().startswith(".save")]
    lines += slices_block([], None, context.netlist) + supply_lines() + clock_lines(period)
    stop = edge(BIAS_CYCLES, period)
    lines += [".control", f"tran {STEP} {stop:.6e}"]
    lines += [f"meas tran start_{cycle} find v(vbp) at={edge(cycle, period) - 50e-12:.9e}" for cycle in BIAS_SAMPLES]
    lines += [".endc", ".end"]
    log = ngspice.run_batch("\n".join(lines) + "\n", context.folder / name, name)
    samples = []
    for cycle in BIAS_SAMPLES:
        found = re.search(rf"^start_{cycle}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise ngspice.SimulationError(f"{context.folder / name}: no value of vbp at cycle {cycle}")
        samples.append(float(found.group(1)))
    return measure.geometric_limit(samples)


def bias_start_line(level, prefix=""):
    """Initial condition that starts a bench's operating point at the clocked level of vbp."""
    return f".ic v({prefix}vbp)={level:.6f}"


class _Closing:
    """Closes the session when a with block ends."""

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class Rig(_Closing):
    """One paused transient of slices with their own inputs through a source resistance each.

    By default a cycle pauses in the reset phase and reads the latched decisions, so the
    input for the next decision settles for only 2 ns. With change_after set, it pauses that
    long after the rising edge, or later until every slice's detector has fired, and the next
    input is applied there.
    """

    def __init__(self, context, name, slices, codes, levels, resistance=3000, body="fixture",
                 cycles=40, extra_lines=(), saves=(), period=PERIOD, change_after=None, vdd=None, temp=None,
                 bias_level=None):
        self.context = context
        self.name = name
        self.period = period
        self.slices = list(slices)
        self.cycles = cycles
        self.cycle = 0
        self.vdd = context.vdd if vdd is None else vdd
        self.temp = context.temp if temp is None else temp
        self.codes = list(codes)
        self.levels = list(levels)
        self.change_after = change_after
        self.unresolved = 0
        lines = [f"* {name} at {context.corner}", f".include {context.header}", f".include {context.netlist}", SOLVER]
        lines += extra_lines
        body_part, self.prefix = body_lines(self.slices, body, context.netlist)
        lines += body_part
        if bias_level is None:
            bias_level = clocked_bias(context, f"{name}_bias", extra_lines, period)
        lines.append(bias_start_line(bias_level, self.prefix))

        # Inputs through the source resistance, with a common sweep source that stays at 0 in transient
        lines += swept_inputs(self.slices, self.levels, resistance, ("vip", "vin"))
        lines += supply_lines() + clock_lines(period) + trim_lines(self.slices, codes)
        saves = [f"v(therm_{n:02d})" for n in self.slices] + list(saves)
        saves += self._outputs()
        if change_after is not None:
            saves += self._detectors()
        lines.append(".save " + " ".join(dict.fromkeys(saves)))
        lines.append(".end")
        self.session = ngspice.Session("\n".join(lines) + "\n", context.folder / name, name)
        self.stop = self.edge(cycles) + period

    def edge(self, cycle):
        return edge(cycle, self.period)

    def _outputs(self):
        return [f"v({self.prefix}xs{n:02d}.{side})" for n in self.slices for side in ("outa", "outb")]

    def dc_thresholds(self, code_sets, centres=None, window=0.2, step=0.02):
        """Each slice's threshold in reset for each set of trim codes, swept before the transient starts.

        The clock source sits at its low initial level in a DC sweep, so the slices are in reset with
        the equalizer and the pull-ups on. Each input pair is swept over its centre +- window, and the
        threshold is where v(outb) - v(outa) rises through zero. Returns one list of (threshold, side)
        a code set, side being 0 inside the sweep and -1 or +1 for a threshold under or over it, given
        as the sweep's end. The rig's own levels and codes are restored afterwards.
        """
        if self.session.started:
            raise ngspice.SimulationError(f"{self.session.folder}: DC thresholds after the transient has started")
        centres = [ideal(n) for n in self.slices] if centres is None else [float(value) for value in centres]
        levels, codes = self.levels, self.codes
        self.set_levels(centres)
        self.session.send("unset wr_vecnames", "unset wr_singlescale")
        found = []
        for index, code_set in enumerate(code_sets):
            self.set_codes(code_set)
            text = self.session.send(f"dc vsweep {-window:.9g} {window:.9g} {step:.9g}",
                                     *(f"let d{n:02d} = v({self.prefix}xs{n:02d}.outb) - v({self.prefix}xs{n:02d}.outa)"
                                       for n in self.slices),
                                     f"wrdata {self.name}_dc_{index}.txt " + " ".join(f"d{n:02d}" for n in self.slices))
            temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
            if len(temperatures) != 1 or abs(temperatures[0] - self.temp) > 0.01:
                raise ngspice.SimulationError(f"{self.session.folder}: DC sweep ran at {temperatures} C, not {self.temp} C")
            sweep, differences = ngspice.read_wrdata(self.session.folder / f"{self.name}_dc_{index}.txt", len(self.slices))
            found.append(sweep_rows(self.session.folder, self.slices, centres, sweep, differences, index))
        self.set_levels(levels)
        self.set_codes(codes)
        return found

    def _detectors(self):
        return [f"v({self.prefix}{side}_{n:02d})" for n in self.slices for side in ("above", "below")]

    def _fired(self):
        """Every slice's decision from its detectors, or None while any slice is still undecided."""
        levels = self.session.values(self._detectors())
        decisions = []
        for n, above, below in zip(self.slices, levels[0::2], levels[1::2]):
            if above > self.vdd / 2 and below > self.vdd / 2:
                raise ngspice.SimulationError(f"{self.session.folder}: both detectors of slice {n} fired")
            if above <= self.vdd / 2 and below <= self.vdd / 2:
                return None
            decisions.append(above > self.vdd / 2)
        return decisions

    def run_cycle(self):
        """Run to the next decision and return every slice's decision."""
        edge = self.edge(self.cycle)
        self.cycle += 1
        if self.cycle > self.cycles:
            raise ngspice.SimulationError(f"{self.session.folder}: more cycles than the planned {self.cycles}")

        # Stop early once every detector has fired
        if self.change_after is not None:
            pause = edge + self.change_after
            while pause < edge + self.period / 2:
                self.session.run_to(pause, self.stop, STEP)
                decisions = self._fired()
                if decisions is not None:
                    return decisions
                pause += LATE_STEP

            # A latch still undecided at the falling edge leaves the last decision latched
            self.unresolved += 1

        self.session.run_to(edge + 0.6 * self.period, self.stop, STEP)
        therms = self.session.values([f"v(therm_{n:02d})" for n in self.slices])
        return [level > self.vdd / 2 for level in therms]

    def finish_cycle(self):
        """Run on to the reset phase of the last decision, where the latched outputs are final."""
        time = self.edge(self.cycle - 1) + 0.6 * self.period
        if time > self.session.time:
            self.session.run_to(time, self.stop, STEP)

    def set_levels(self, levels):
        self.levels = list(levels)
        settings = {}
        for n, level in zip(self.slices, self.levels):
            settings[f"vip_{n:02d}"] = VCM + level / 2
            settings[f"vin_{n:02d}"] = VCM - level / 2
        self.session.alter(settings)

    def set_codes(self, codes):
        self.codes = list(codes)
        self.session.alter(trim_settings(self.slices, codes, self.vdd))

    def decide_levels(self, levels):
        self.set_levels(levels)
        return self.run_cycle()

    def decide_codes(self, codes):
        self.set_codes(codes)
        return self.run_cycle()

    def peak(self, vector, cycle):
        """Largest value of a saved vector while the slices evaluate in the given cycle."""
        return self.session.measure("max", vector, self.edge(cycle), self.edge(cycle) + self.period / 2)


def check_temperature(fixture, temp):
    if fixture.session.temperature is None or abs(fixture.session.temperature - temp) > 0.01:
        raise ngspice.SimulationError(f"{fixture.session.folder}: ran at {fixture.session.temperature} C, not {temp} C")


def ideal(n):
    return search.ideal_threshold(n)


def dc_thresholds(context, name, slices, code_sets, centres=None, body="fixture", window=0.2, step=0.02,
                  extra_lines=(), vdd=None, temp=None):
    """Each slice's threshold in reset for each set of trim codes, from one batch run.

    clk is held low, so the slices sit in reset with the equalizer and the pull-ups on, and each
    input pair is swept over its centre +- window. The threshold is where v(outb) - v(outa) rises
    through zero. Returns one list of (threshold, side) a code set, where side is 0 inside the
    sweep and -1 or +1 for a threshold under or over it, given as the sweep's end.
    """
    slices = list(slices)
    centres = [ideal(n) for n in slices] if centres is None else [float(value) for value in centres]
    vdd = context.vdd if vdd is None else vdd
    temp = context.temp if temp is None else temp
    lines = [f"* {name} at {context.corner}, thresholds in reset", f".include {context.header}",
             f".include {context.netlist}", SOLVER, *extra_lines]
    body_part, prefix = body_lines(slices, body, context.netlist)
    lines += body_part

    # Sweep every input pair about its own centre from one source
    lines += swept_inputs(slices, centres)
    lines += supply_lines() + ["vclk clk_source 0 0", "rclk clk_source clk 100"] + trim_lines(slices, code_sets[0])
    lines.append(".save " + " ".join(f"v({prefix}xs{n:02d}.{side})" for n in slices for side in ("outa", "outb")))

    # One sweep a code set, written as plain columns
    lines += [".control", "unset wr_vecnames", "unset wr_singlescale"]
    for index, codes in enumerate(code_sets):
        if index:
            lines += [f"alter {source} dc = {level:.9g}" for source, level in trim_settings(slices, codes, vdd).items()]
        lines.append(f"dc vsweep {-window:.9g} {window:.9g} {step:.9g}")
        lines += [f"let d{n:02d} = v({prefix}xs{n:02d}.outb) - v({prefix}xs{n:02d}.outa)" for n in slices]
        lines.append(f"wrdata {name}_{index}.txt " + " ".join(f"d{n:02d}" for n in slices))
    lines += [".endc", ".end"]

    folder = context.folder / name
    log = ngspice.run_batch("\n".join(lines) + "\n", folder, name)
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(temperatures) != len(code_sets) or any(abs(value - temp) > 0.01 for value in temperatures):
        raise ngspice.SimulationError(f"{folder}: ran at {temperatures} C, expected {len(code_sets)} sweeps at {temp} C")

    found = []
    for index in range(len(code_sets)):
        levels, differences = ngspice.read_wrdata(folder / f"{name}_{index}.txt", len(slices))
        found.append(sweep_rows(folder, slices, centres, levels, differences, index))
    return found


def sweep_rows(folder, slices, centres, levels, differences, index):
    """Each slice's (threshold, side) from one DC sweep about its centre."""
    row = []
    for n, centre, difference in zip(slices, centres, differences):
        try:
            level, side = search.sweep_threshold(levels, difference)
        except (search.SearchError, measure.MeasureError) as error:
            raise ngspice.SimulationError(f"{folder}: slice {n}, code set {index}: {error}") from None
        row.append((centre + level, side))
    return row


def child_seconds():
    """CPU time of the finished ngspice runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Macro(_Closing):
    """The whole quantizer in one paused transient, with its input held for each cycle."""

    def __init__(self, context, name, codes, cycles, period=PERIOD, extra_lines=(), bias_level=None):
        self.context = context
        self.period = period
        self.cycles = cycles
        self.cycle = 0
        self.vdd = context.vdd
        slices = range(make_top.SLICES)
        trims = " ".join(f"trim_{n:02d}_{bit}" for n in slices for bit in range(BITS))
        therms = " ".join(f"therm_{n:02d}" for n in slices)
        lines = [f"* {name} at {context.corner}", f".include {context.header}", f".include {context.netlist}", SOLVER]
        lines += list(extra_lines)
        lines.append(f".include {ngspice.ROOT / 'cells' / 'nakedflash.spice'}")
        lines.append(f"xq vinp vinn vrefp vrefn clk {trims} {therms} code_0 code_1 code_2 code_3 vdd vss nakedflash")
        if bias_level is None:
            bias_level = clocked_bias(context, f"{name}_bias", extra_lines, period)
        lines.append(bias_start_line(bias_level, "xq."))
        lines += [f"vip ip 0 {VCM}", "rip ip vinp 200", f"vin in 0 {VCM}", "rin in vinn 200"]
        lines += supply_lines() + clock_lines(period) + trim_lines(slices, codes)
        lines += [f"cload{n:02d} therm_{n:02d} 0 10f" for n in slices]
        lines += [f"xbuf{bit} pin_{bit} code_{bit} vdd vss sg13g2_buf_1" for bit in range(4)]
        lines.append(".save " + " ".join(f"v(code_{bit})" for bit in range(4))
                     + " v(vrefp) v(vrefn) v(vinp) v(vinn) i(vsupply) " + " ".join(f"v(therm_{n:02d})" for n in slices))
        lines.append(".end")
        self.session = ngspice.Session("\n".join(lines) + "\n", context.folder / name, name)
        self.stop = self.edge(cycles) + period

    def edge(self, cycle):
        return edge(cycle, self.period)

    def set_level(self, level):
        self.session.alter({"vip": VCM + level / 2, "vin": VCM - level / 2})

    def run_cycle(self, read_after, change_after=None, next_level=None):
        """Run to read_after past the next rising clock edge and return the code at the pins.

        The input moves to next_level at change_after, once this cycle's decision is made.
        """
        if next_level is not None:
            self.session.run_to(self.edge(self.cycle) + change_after, self.stop, STEP)
            self.set_level(next_level)
        self.session.run_to(self.edge(self.cycle) + read_after, self.stop, STEP)
        bits = self.session.values([f"v(code_{bit})" for bit in range(4)])
        self.cycle += 1
        return sum(1 << bit for bit, level in enumerate(bits) if level > self.vdd / 2)
