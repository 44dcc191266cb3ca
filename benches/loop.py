#!/usr/bin/env python3
"""Second-order loop bench"""

import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nakedflash import icarus, parameters, search, trim  # noqa: E402

MODEL = ROOT / "model" / "nakedflash.sv"
PARAMS = ROOT / "model" / "params_tt.txt"

RATE = 200e6
PERIOD = 1 / RATE
OSR = 20
BAND = RATE / (2 * OSR)
LSB = 0.05
FULL_SCALE = 0.8
LEVEL_DBFS = -3.0
COMMON_MODE = 0.75
VREFP = 0.925
VREFN = 0.575

# Record of 4096 cycles after 256 to settle, with the tone on prime bin 23 (1.12 MHz)
SETTLE = 256
RECORD = 4096
TONE_BIN = 23

# Substeps of the integrators within each interval between events
SUBSTEPS = 64

# Taps of the impulse responses that the coefficients are fitted over
TAPS = 40


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def cpu_seconds(start):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - start + children.ru_utime + children.ru_stime


# Loop filter synthesis

def integrals(matrix, span, terms=30):
    """exp(A t) and its integral from 0 to t, by their series (A is small, t at most one period)."""
    size = matrix.shape[0]
    power = numpy.eye(size)
    exponential = numpy.eye(size)
    integral = numpy.eye(size) * span
    for order in range(1, terms):
        power = power @ matrix * span / order
        exponential = exponential + power
        integral = integral + power * span / (order + 1)
    return exponential, integral


def path_responses(delay, resonator, taps=TAPS):
    """Samples of x2 at n = 1..taps for one DAC pulse on [delay, delay + 1), time in periods.

    The states follow x1' = d - g x2 and x2' = x1 (first column, pulse into x1) or x2' = d
    (second column, pulse into x2).
    """
    matrix = numpy.array([[0.0, -resonator], [1.0, 0.0]])
    columns = []
    for entry in (numpy.array([1.0, 0.0]), numpy.array([0.0, 1.0])):
        def advance(state, span, on):
            exponential, integral = integrals(matrix, span)
            return exponential @ state + (integral @ entry if on else 0.0)

        state = advance(numpy.zeros(2), 1 - delay, True)
        samples = [state[1]]
        state = advance(advance(state, delay, True), 1 - delay, False)
        samples.append(state[1])
        while len(samples) < taps:
            state = advance(state, 1.0, False)
            samples.append(state[1])
        columns.append(samples)
    return numpy.array(columns).T


def target_response(theta, taps=TAPS):
    """Impulse response at n = 1..taps of 1 / NTF - 1 for NTF(z) = 1 - 2 cos(theta) / z + 1 / z^2."""
    c = math.cos(theta)
    response = [0.0] * (taps + 1)
    for n in range(1, taps + 1):
        drive = 2 * c if n == 1 else (-1.0 if n == 2 else 0.0)
        response[n] = drive + 2 * c * response[n - 1] - (response[n - 2] if n >= 2 else 0.0)
    return numpy.array(response[1:])


def synthesize(delay, theta):
    """Feedback gains k1, k2, the direct path k0 and the resonator g of the loop for an NRZ DAC delayed by delay periods."""
    if not 0 <= delay < 1:
        raise ValueError(f"the DAC delay must lie within one period, got {delay:.3f}")
    resonator = theta ** 2
    paths = path_responses(delay, resonator)
    direct = numpy.zeros(TAPS)
    direct[0] = 1.0
    matrix = numpy.column_stack([paths, direct])
    target = target_response(theta)
    (k1, k2, k0), *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    residual = float(numpy.max(numpy.abs(matrix @ [k1, k2, k0] - target)))
    return {"k1": float(k1), "k2": float(k2), "k0": float(k0), "g": resonator, "residual": residual}


# Trim of the model's slices

def model_tester(params):
    """A tester whose slices decide as the model does at its thresholds vth0 + step c."""
    def tester(pins, level, settle, count):
        word = 0
        for index, pin_word in enumerate(pins):
            code = search.code_from_bits(search.word_bits(pin_word))
            if level > params.vth0[index] + params.step[index] * code:
                word |= 1 << index
        return [word] * count
    return tester


# Testbench

TESTBENCH = """\
`timescale 1ns / 1fs

module loop_tb;
  real vinp = {common_mode}, vinn = {common_mode};
  real vrefp = {vrefp}, vrefn = {vrefn};
  reg clk = 1'b0;
  wire [89:0] trim = 90'h{trim:023x};
  wire [14:0] therm;
  wire [3:0] code;

  nakedflash dut (.vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .clk(clk), .trim(trim),
                  .therm(therm), .code(code));

  localparam real PERIOD = {period_ns};
  localparam real K1 = {k1:.12g};
  localparam real K2 = {k2:.12g};
  localparam real K0 = {k0:.12g};
  localparam real G = {g:.12g};
  localparam real AMPLITUDE = {amplitude:.12g};
  localparam real FREQUENCY = {frequency_ghz:.12g};
  localparam real PI = 3.14159265358979323846;
  localparam integer SUBSTEPS = {substeps};
  localparam integer CYCLES = {cycles};

  real x1 = 0.0, x2 = 0.0, dac = -0.375, last = 0.0;
  integer fd, cycle;

  // integrate from the last event to now with the DAC level held
  task automatic advance(input real now);
    real span, h, u, drive, change;
    integer k;
    span = now - last;
    if (span > 0.0) begin
      h = span / SUBSTEPS / PERIOD;
      for (k = 0; k < SUBSTEPS; k = k + 1) begin
        u = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * (last + (k + 0.5) * span / SUBSTEPS));
        drive = K1 * (u - dac) - G * x2;
        change = h * drive;
        x2 = x2 + h * (x1 + 0.5 * change) - h * K2 * dac;
        x1 = x1 + change;
      end
      last = now;
    end
    vinp = {common_mode} + 0.5 * (x2 - K0 * dac);
    vinn = {common_mode} - 0.5 * (x2 - K0 * dac);
  endtask

  // apply a new code to the DAC
  always @(code) begin
    advance($realtime);
    dac = -0.375 + {lsb} * code;
    advance($realtime);
  end

  // The filter is brought up to each rising edge before clk rises, so the model samples the input at the edge itself.
  initial begin
    fd = $fopen("codes.txt", "w");
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      #(PERIOD / 2);
      advance($realtime);
      clk = 1'b1;
      $fwrite(fd, "%0d\\n", code);
      #(PERIOD / 2);
      clk = 1'b0;
    end
    $fclose(fd);
    $finish;
  end
endmodule
"""


def run_loop(folder, params_path, trim_word, coefficients, amplitude, frequency, cycles):
    if not MODEL.is_file():
        raise SystemExit(f"loop: {MODEL} does not exist")
    bench = folder / "loop_tb.sv"
    bench.write_text(TESTBENCH.format(common_mode=COMMON_MODE, vrefp=VREFP, vrefn=VREFN, trim=trim_word,
                                      period_ns=PERIOD * 1e9, amplitude=amplitude, frequency_ghz=frequency * 1e-9,
                                      substeps=SUBSTEPS, cycles=cycles, lsb=LSB, **coefficients))
    program = folder / "loop.vvp"
    try:
        vvp = icarus.build("loop_tb", [MODEL, bench], program)
        icarus.run(vvp, program, [f"+nakedflash_params={params_path}"], folder)
    except icarus.IcarusError as error:
        raise SystemExit(f"loop: {error}") from None
    lines = (folder / "codes.txt").read_text().split()
    if len(lines) != cycles:
        raise SystemExit(f"loop: {len(lines)} codes for {cycles} cycles")
    try:
        return [int(line) for line in lines]
    except ValueError:
        raise SystemExit("loop: a code was unknown or not a number") from None


# Spectrum

def sndr(levels, tone_bin, band_bins):
    """SNDR in dB of a coherent tone in the band, Hann window, tone over its bin and the two beside it."""
    samples = numpy.asarray(levels, dtype=float)
    samples = samples - samples.mean()
    window = numpy.hanning(len(samples) + 1)[:-1]
    power = numpy.abs(numpy.fft.rfft(samples * window)) ** 2
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    # The window spreads DC over bins 0 to 1, so the band starts at bin 2
    rest = power[2:band_bins + 1].sum() - signal
    return 10 * math.log10(signal / rest)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, default=Path(os.environ.get("NAKEDFLASH_LOOP_PARAMS", PARAMS)))
    arguments = parser.parse_args()
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "loop")
    folder.mkdir(parents=True, exist_ok=True)

    # Read the model's parameters
    try:
        params = parameters.read_parameters(arguments.params)
    except (OSError, parameters.ParameterError) as error:
        raise SystemExit(f"loop: {error}")
    progress(f"model parameters {arguments.params}")

    # Trim the model's slices as the tester would
    outcome = trim.trim(model_tester(params))
    trim_word = 0
    for index, word in enumerate(outcome.pins):
        trim_word |= word << (6 * index)
    progress("trim codes " + " ".join(f"{result.code:+d}" for result in outcome.results))
    if outcome.flagged:
        raise SystemExit(f"loop: slices {outcome.flagged} of the parameter file are beyond the trim range")

    # The code reaches the DAC half a period plus code_delay after the sampling edge
    delay = 0.5 + params.code_delay / PERIOD
    theta = math.pi / OSR / math.sqrt(3)
    coefficients = synthesize(delay, theta)
    residual = coefficients.pop("residual")
    progress(f"DAC delay {delay:.3f} periods, k1 {coefficients['k1']:.4f} k2 {coefficients['k2']:.4f} "
             f"k0 {coefficients['k0']:.4f} g {coefficients['g']:.6f}, fit residual {residual:.1e}")
    if residual > 1e-9:
        raise SystemExit(f"loop: the filter does not reach the NTF, residual {residual:.3g}")

    # Place the sine on a coherent bin
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    frequency = TONE_BIN * RATE / RECORD
    band_bins = int(BAND / RATE * RECORD)
    progress(f"{amplitude * 1e3:.1f} mV peak at {frequency / 1e6:.4f} MHz, {SETTLE} + {RECORD} cycles")
    codes = run_loop(folder, arguments.params, trim_word, coefficients, amplitude, frequency, SETTLE + RECORD)
    record = codes[SETTLE:]
    progress(f"codes {min(record)} to {max(record)}")

    levels = [-0.375 + LSB * code for code in record]
    numpy.savetxt(folder / "record.txt", numpy.array(record, dtype=int), fmt="%d")
    print(f"sndr_db = {sndr(levels, TONE_BIN, band_bins):.6g}", flush=True)
    print(f"k1 = {coefficients['k1']:.6g}")
    print(f"k2 = {coefficients['k2']:.6g}")
    print(f"k0 = {coefficients['k0']:.6g}")
    print(f"g = {coefficients['g']:.6g}")
    print(f"cpu_s = {cpu_seconds(start):.6g}", flush=True)


if __name__ == "__main__":
    main()
