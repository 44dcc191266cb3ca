#!/usr/bin/env python3
"""Model agreement bench"""

import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import icarus, ngspice, rig, search  # noqa: E402
from nakedflash.parameters import ParameterError, Parameters, read_parameters  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "nakedflash.sv"
SLICES = [0, 7, 14]
MV = 1e-3
WIDENINGS = 4

# Code 0 starts from the usual transient shift over the DC threshold, as the offsets bench does
EXPECTED_SHIFT = 10e-3
HALF_WIDTH = 16e-3
RESOLUTION = 0.2e-3

# The end codes start from the shift found at code 0, which moves by up to 9 mV with the low trim bits
END_HALF_WIDTH = 6.4e-3
END_RESOLUTION = 0.8e-3

# Trimmed thresholds as the delay bench takes them
TRIMMED_HALF_WIDTH = 3.2e-3
TRIMMED_RESOLUTION = 0.2e-3

# Below 1 mV the reset memory and the settling input blur the overdrive, so those decisions are not fitted
FIT_OVERDRIVE_MIN = 1e-3
FIT_POINTS_MIN = 3
FIT_SPREAD_MIN = 2.0

# Capture edge to valid code pins is clk_reg's delay in this run plus the encoder's register-to-pin time at tt
# from make encoder-capture (doc/encoder.md), because the rig holds no encoder.
ENCODER_VALID = 0.469e-9

MODEL_HALF_WIDTH = 3.2e-3
MODEL_RESOLUTION = 0.01e-3


class FitError(ValueError):
    pass


# Delay fit

def fit_delay(overdrives, delays):
    """t0, tau and v1 of the delay t0 + tau ln(v1 / |overdrive|), least squares in ln |overdrive|.

    v1 is the largest overdrive fitted and t0 the fitted delay there, so the model holds the
    delay at t0 above v1 instead of extrapolating the logarithm.
    """
    try:
        points = [(float(od), float(delay)) for od, delay in zip(overdrives, delays, strict=True)]
    except (TypeError, ValueError) as error:
        raise FitError(f"overdrives and delays must be two lists of numbers of one length: {error}") from None
    for od, delay in points:
        if not (math.isfinite(od) and math.isfinite(delay)):
            raise FitError(f"overdrive {od!r} or delay {delay!r} is not a finite number")
        if od == 0:
            raise FitError("an overdrive of zero has no decision delay")
        if delay <= 0:
            raise FitError(f"delay {delay!r} s is not positive")
    if len(points) < FIT_POINTS_MIN:
        raise FitError(f"{len(points)} delays, at least {FIT_POINTS_MIN} are needed")
    sizes = [abs(od) for od, _ in points]
    if max(sizes) < FIT_SPREAD_MIN * min(sizes):
        raise FitError(f"overdrives span {min(sizes):.3g} to {max(sizes):.3g} V, less than a factor {FIT_SPREAD_MIN}")

    # Fit a straight line of delay on ln |overdrive|
    xs = [math.log(size) for size in sizes]
    ys = [delay for _, delay in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    tau = -slope
    if not tau > 0:
        raise FitError(f"the delay does not fall with the overdrive (tau {tau:.3g} s)")
    v1 = max(sizes)
    t0 = mean_y + slope * (math.log(v1) - mean_x)
    return t0, tau, v1


def model_delay(overdrive, t0, tau, v1):
    size = abs(overdrive)
    return t0 + tau * math.log(v1 / size) if size < v1 else t0


def end_step(low, high):
    """Mean step over the code range from the thresholds at codes -32 and +31."""
    return (float(high) - float(low)) / (search.CODE_MAX - search.CODE_MIN)


def parameters_from(extraction, notes):
    """Parameters of the slices simulated, and stated stand-ins for the others."""
    mean_step = sum(extraction.step.values()) / len(extraction.step)
    vth0 = dict(extraction.vth0)
    step = dict(extraction.step)
    absent = [n for n in range(search.SLICES) if n not in vth0]
    for n in absent:
        vth0[n] = rig.ideal(n) + mean_step / 2
        step[n] = mean_step
    notes = list(notes)
    if absent:
        notes.append("slices " + ", ".join(str(n) for n in absent) + " were not simulated: vth0 is the ideal "
                     "threshold plus half the mean step, and step the mean of the simulated slices")
    return Parameters(vth0, step, extraction.t0, extraction.tau, extraction.v1, extraction.code_delay, notes)


# Transistors

@dataclass
class Extraction:
    slices: list
    dc: dict = field(default_factory=dict)
    vth0: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)
    step: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    t0: float = math.nan
    tau: float = math.nan
    v1: float = math.nan
    code_delay: float = math.nan
    codes: dict = field(default_factory=dict)
    trimmed: dict = field(default_factory=dict)
    trimmed_dc: dict = field(default_factory=dict)
    unresolved: int = 0
    decisions: int = 0


class Toggles:
    """decide(levels) for a rig that notes every cycle in which a slice's latch changed state."""

    def __init__(self, fixture):
        self.fixture = fixture
        self.last = [None] * len(fixture.slices)
        self.found = []
        self.group = None

    def decide_levels(self, levels):
        cycle = self.fixture.cycle
        decisions = self.fixture.decide_levels(levels)
        self._note(cycle, levels, decisions)
        return decisions

    def decide_codes(self, codes):
        cycle = self.fixture.cycle
        decisions = self.fixture.decide_codes(codes)
        self._note(cycle, None, decisions)
        return decisions

    def _note(self, cycle, levels, decisions):
        for index, above in enumerate(decisions):
            if self.last[index] is not None and above != self.last[index] and levels is not None:
                self.found.append((self.group, cycle, index, levels[index], above))
            self.last[index] = above


def measure_delays(context, fixture, toggles, thresholds):
    """(slice, overdrive, delay) of each toggle, with its overdrive from the threshold of its group."""
    points = []
    for group, cycle, index, level, above in toggles.found:
        n = fixture.slices[index]
        edge = fixture.edge(cycle)
        reference = fixture.session.when("v(clk)", context.vdd / 2, True, edge - 0.2e-9)
        crossing = fixture.session.when(f"v(therm_{n:02d})", context.vdd / 2, above, reference)
        if crossing - reference > fixture.period / 2:
            raise ngspice.SimulationError(f"slice {n}: therm changed {crossing - reference:.3g} s after the edge "
                                          f"of cycle {cycle}, later than the reset")
        points.append((n, level - thresholds[group][n], crossing - reference))
    return points


def extract(context, slices, body="slices", trim=True, name="model"):
    """Model parameters from the transistors, and with trim the production search and trimmed thresholds."""
    slices = list(slices)
    count = len(slices)
    found = Extraction(slices)
    ideals = [rig.ideal(n) for n in slices]
    end_codes = (search.CODE_MIN, search.CODE_MAX)
    most = (search.bracket_decisions(HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
            + 2 * search.bracket_decisions(END_HALF_WIDTH, END_RESOLUTION, widenings=WIDENINGS))
    if trim:
        most += search.TRIM_BITS + search.bracket_decisions(TRIMMED_HALF_WIDTH, TRIMMED_RESOLUTION, widenings=WIDENINGS)
    sample = f"sample {context.seed}" if context.seed else "without mismatch"
    rig.progress(f"{name}: {context.corner} {sample}, slices {slices}, at most {most} decisions")

    with rig.Rig(context, name, slices, [0] * count, ideals, body=body, cycles=most + 1,
                 saves=["v(clk)", f"v({'xf.' if body == 'fixture' else ''}clk_reg)"],
                 change_after=rig.CHANGE_AFTER) as fixture:
        toggles = Toggles(fixture)

        # Sweep the DC thresholds at code 0 and at both ends before the transient starts
        rows = fixture.dc_thresholds([[0] * count] + [[code] * count for code in end_codes])
        for (threshold, side), n in zip(rows[0], slices):
            if side:
                raise ngspice.SimulationError(f"slice {n}: DC threshold at code 0 outside the sweep")
            found.dc[n] = {0: threshold}
        for code, row in zip(end_codes, rows[1:]):
            for (threshold, side), n in zip(row, slices):
                if side:
                    raise ngspice.SimulationError(f"slice {n}: DC threshold at code {code:+d} outside the sweep")
                found.dc[n][code] = threshold

        # Bisect code 0 in transient
        toggles.group = 0
        centres = [found.dc[n][0] + EXPECTED_SHIFT for n in slices]
        levels = search.bracket_thresholds(toggles.decide_levels, centres, HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
        thresholds = {0: dict(zip(slices, levels))}
        found.vth0 = dict(thresholds[0])
        shifts = {n: found.vth0[n] - found.dc[n][0] for n in slices}
        for n in slices:
            rig.progress(f"{name}: slice {n} code 0, DC {found.dc[n][0] / MV:.2f} mV, transient {found.vth0[n] / MV:.2f} mV")

        # Bisect both end codes from the shift at code 0
        for code in end_codes:
            toggles.group = code
            fixture.set_codes([code] * count)
            centres = [found.dc[n][code] + shifts[n] for n in slices]
            levels = search.bracket_thresholds(toggles.decide_levels, centres, END_HALF_WIDTH, END_RESOLUTION,
                                               widenings=WIDENINGS)
            thresholds[code] = dict(zip(slices, levels))
            for n in slices:
                rig.progress(f"{name}: slice {n} code {code:+d}, DC {found.dc[n][code] / MV:.2f} mV, "
                             f"transient {thresholds[code][n] / MV:.2f} mV")
        found.ends = {n: (thresholds[end_codes[0]][n], thresholds[end_codes[1]][n]) for n in slices}
        found.step = {n: end_step(*found.ends[n]) for n in slices}

        # Run the production search with each input at its ideal threshold
        if trim:
            toggles.group = None
            fixture.set_levels(ideals)
            results = search.trim_search(toggles.decide_codes, slices)
            found.codes = {result.slice: result.code for result in results}
            for result in results:
                flag = ", beyond the trim range" if result.out_of_range else ""
                rig.progress(f"{name}: slice {result.slice} trimmed to code {result.code:+d}{flag}")

            # Bisect the trimmed thresholds about their DC thresholds, as the delay bench does
            codes = [found.codes[n] for n in slices]
            rows = rig.dc_thresholds(context, f"{name}_dc", slices, [codes], body=body)[0]
            found.trimmed_dc = {n: threshold for n, (threshold, _) in zip(slices, rows)}
            toggles.group = "trimmed"
            centres = [found.trimmed_dc[n] + shifts[n] for n in slices]
            levels = search.bracket_thresholds(toggles.decide_levels, centres, TRIMMED_HALF_WIDTH, TRIMMED_RESOLUTION,
                                               widenings=WIDENINGS)
            found.trimmed = dict(zip(slices, levels))
            thresholds["trimmed"] = found.trimmed
            for n in slices:
                rig.progress(f"{name}: slice {n} code {found.codes[n]:+d}, DC {found.trimmed_dc[n] / MV:.2f} mV, "
                             f"transient {found.trimmed[n] / MV:.2f} mV")
        fixture.finish_cycle()

        # Time every latch flip, then take code_delay from this run's clk_reg
        points = measure_delays(context, fixture, toggles, thresholds)
        clock = fixture.edge(1)
        falling = fixture.session.when("v(clk)", context.vdd / 2, False, clock)
        register = fixture.session.when(f"v({fixture.prefix}clk_reg)", context.vdd / 2, True, falling - 0.2e-9)
        found.code_delay = register - falling + ENCODER_VALID
        found.unresolved = fixture.unresolved
        found.decisions = fixture.cycle

    found.points = points
    fitted = [(od, delay) for _, od, delay in points if abs(od) >= FIT_OVERDRIVE_MIN]
    rig.progress(f"{name}: {len(points)} latch flips timed, {len(fitted)} at {FIT_OVERDRIVE_MIN / MV:g} mV or more")
    for n, od, delay in points:
        rig.progress(f"{name}: slice {n} overdrive {od / MV:+.2f} mV, therm after {delay * 1e9:.3f} ns")
    found.t0, found.tau, found.v1 = fit_delay([od for od, _ in fitted], [delay for _, delay in fitted])
    return found


# Model in Icarus

DRIVER = """\
`timescale 1ns / 1fs

module model_drive;
  localparam integer PARTS = {parts};
  real vinp [0:PARTS-1];
  real vinn [0:PARTS-1];
  reg [89:0] trim [0:PARTS-1];
  reg clk = 1'b0;
  wire [14:0] therm [0:PARTS-1];
  wire [3:0] code [0:PARTS-1];

  genvar k;
  generate
    for (k = 0; k < PARTS; k = k + 1) begin : part
      nakedflash dut (.vinp(vinp[k]), .vinn(vinn[k]), .vrefp({vrefp}), .vrefn({vrefn}),
                      .clk(clk), .trim(trim[k]), .therm(therm[k]), .code(code[k]));
    end
  endgenerate

  initial begin : run
    string path;
    integer fd, k, n, c, count, cycle;
    real level;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_drive: no +stimulus=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_drive: cannot open %s", path);
    cycle = 0;
    while (!$feof(fd)) begin
      for (k = 0; k < PARTS; k = k + 1) begin
        count = $fscanf(fd, " %d %d %g", n, c, level);
        if (count != 3) begin
          if (k == 0 && $feof(fd)) begin
            $fclose(fd);
            $display("cycles %0d", cycle);
            $finish;
          end
          $fatal(1, "model_drive: %s cycle %0d part %0d unreadable", path, cycle, k);
        end
        vinp[k] = {vcm} + level / 2;
        vinn[k] = {vcm} - level / 2;
        trim[k] = 90'b0;
        trim[k][6*n +: 6] = c;
      end
      #1.0 clk = 1'b1;
      #2.5 clk = 1'b0;
      #0.1;
      $write("cycle %0d", cycle);
      for (k = 0; k < PARTS; k = k + 1) $write(" %b", therm[k]);
      $write("\\n");
      #1.4;
      cycle = cycle + 1;
    end
    $fclose(fd);
    $display("cycles %0d", cycle);
    $finish;
  end
endmodule
"""


class ModelRig:
    """The model in Icarus, one instance a slice with its own input, replayed from the first cycle at each decision."""

    def __init__(self, folder, parameters, slices):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = Path(parameters).resolve()
        self.slices = list(slices)
        self.codes = [0] * len(self.slices)
        self.levels = [rig.ideal(n) for n in self.slices]
        self.history = []
        driver = self.folder / "model_drive.sv"
        driver.write_text(DRIVER.format(parts=len(self.slices), vrefp=rig.VREFP, vrefn=rig.VREFN, vcm=rig.VCM))
        self.program = self.folder / "model_drive.vvp"
        self.vvp = icarus.build("model_drive", [MODEL, driver], self.program)

    def run_cycle(self):
        """Replay every cycle so far with the present inputs added, and return this cycle's decisions."""
        self.history.append((list(self.levels), list(self.codes)))
        stimulus = self.folder / "stimulus.txt"
        stimulus.write_text("".join(" ".join(f"{n} {code} {level:.12g}" for n, code, level in zip(self.slices, codes, levels))
                                    + "\n" for levels, codes in self.history))
        try:
            done = icarus.run(self.vvp, self.program, [f"+nakedflash_params={self.parameters}",
                                                       f"+stimulus={stimulus}"], self.folder, tail=400,
                              log=self.folder / "model_drive.log")
        except icarus.IcarusError as error:
            raise ngspice.SimulationError(f"the model stopped: {error}") from None
        lines = [line.split() for line in done.stdout.splitlines() if line.startswith("cycle ")]
        if len(lines) != len(self.history) or f"cycles {len(self.history)}" not in done.stdout:
            raise ngspice.SimulationError(f"the model ran {len(lines)} of {len(self.history)} cycles")
        decisions = []
        for n, word in zip(self.slices, lines[-1][2:]):
            bit = word[len(word) - 1 - n]
            if bit not in "01":
                raise ngspice.SimulationError(f"the model's therm_{n:02d} is {bit!r}")
            decisions.append(bit == "1")
        if len(decisions) != len(self.slices):
            raise ngspice.SimulationError(f"the model printed {len(decisions)} lines, expected {len(self.slices)}")
        return decisions

    def decide_codes(self, codes):
        self.codes = list(codes)
        return self.run_cycle()

    def decide_levels(self, levels):
        self.levels = list(levels)
        return self.run_cycle()


def model_trim(folder, parameters, slices):
    """The production search and the trimmed thresholds on the model."""
    model = ModelRig(folder, parameters, slices)
    results = search.trim_search(model.decide_codes, slices)
    codes = {result.slice: result.code for result in results}
    model.codes = [codes[n] for n in slices]
    centres = [rig.ideal(n) for n in slices]
    levels = search.bracket_thresholds(model.decide_levels, centres, MODEL_HALF_WIDTH, MODEL_RESOLUTION,
                                       widenings=WIDENINGS)
    return codes, dict(zip(slices, levels))


def print_delay_figures(found):
    """The delay fit of an extraction and the decisions it took."""
    rig.print_figure("t0_ns", found.t0 * 1e9)
    rig.print_figure("tau_ns", found.tau * 1e9)
    rig.print_figure("v1_mv", found.v1 / MV)
    rig.print_figure("code_delay_ns", found.code_delay * 1e9)
    rig.print_figure("delay_points", len(found.points))
    rig.print_figure("decisions", found.decisions)
    rig.print_figure("unresolved", found.unresolved)


def main():
    context = rig.Context.from_environment("model")
    start = time.process_time()
    rig.progress(f"model: slices {', '.join(str(n) for n in SLICES)} on transistors (absent slices lumped) "
                 "against the model")

    # Extract the parameters on transistors
    found = extract(context, SLICES)
    notes = ["nakedflash model parameters",
             f"generated by python3 benches/model.py at {context.corner}, {context.vdd:g} V, {context.temp:g} C, "
             f"sample {context.seed if context.seed else 'without mismatch'}"]
    parameters = parameters_from(found, notes)
    path = parameters.write(context.folder / "params.txt")
    rig.progress(f"model: parameters in {path}")

    # Search and bisect on the model
    codes, trimmed = model_trim(context.folder / "model_icarus", path, SLICES)
    differences = {n: trimmed[n] - found.trimmed[n] for n in SLICES}
    for n in SLICES:
        rig.progress(f"model: slice {n} transistors code {found.codes[n]:+d} at {found.trimmed[n] / MV:.2f} mV, "
                     f"model code {codes[n]:+d} at {trimmed[n] / MV:.2f} mV")

    # Print the figures
    rig.print_figure("worst_difference_mv", max(abs(value) for value in differences.values()) / MV)
    rig.print_figure("slices_compared", len(SLICES))
    for n in SLICES:
        rig.print_figure(f"difference_{n:02d}_mv", differences[n] / MV)
        rig.print_figure(f"trimmed_{n:02d}_mv", (found.trimmed[n] - rig.ideal(n)) / MV)
        rig.print_figure(f"model_trimmed_{n:02d}_mv", (trimmed[n] - rig.ideal(n)) / MV)
        line = found.vth0[n] + found.step[n] * found.codes[n]
        rig.print_figure(f"line_error_{n:02d}_mv", (found.trimmed[n] - line) / MV)
        rig.print_figure(f"code_{n:02d}", found.codes[n])
        rig.print_figure(f"model_code_{n:02d}", codes[n])
        rig.print_figure(f"vth0_{n:02d}_mv", found.vth0[n] / MV)
        rig.print_figure(f"step_{n:02d}_mv", found.step[n] / MV)
    print_delay_figures(found)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
