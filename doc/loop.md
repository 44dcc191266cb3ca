# Loop bench

benches/loop.py wraps the real-number model (model/nakedflash.sv) in the second-order continuous-time delta-sigma loop that the quantizer is built for, and prints the SNDR in the 5 MHz band as `sndr_db`, the figure of the stretch row loop_sndr. The loop runs at 200 MS/s with an oversampling ratio of 20, and the DAC has the 16 levels -375 + 50k mV of the code centres.

## Loop

```
            +-----+   x1   +-----+   x2          vinp - vinn
 u --> k1 ->| 1/sT|------->| 1/sT|----->(+)--------------------> nakedflash --> code
        ^   +-----+        +-----+       ^  -                     (model)        |
        |  -  ^  - g x2      ^ -         |                                       |
        |     |              |          k0                                       |
        |    k1             k2           |                                       |
        +-----+--------------+-----------+---- DAC: -375 + 50 code mV, NRZ <-----+
```

Both integrators have the time constant T of one clock period. The feedback DAC is an NRZ level that changes when the code pins change. The model registers the Gray code on the falling edge of clk and the code pins follow code_delay later, so the DAC pulse of the decision taken at a rising edge starts td = T/2 + code_delay after it. The path k0 adds the DAC level straight to the quantizer input. Because td is shorter than a period, that path reaches the next sampling edge as exactly one period of delay, and it restores the loop gain that the late pulse takes from the integrators. The resonator g places the two zeros of the noise transfer function inside the band.

The testbench (written by the bench as loop_tb.sv in its run folder) steps both integrators between events in 64 substeps, with the input sine taken at each substep's midpoint. The events are the rising edge of clk and every change of the code pins. The filter is brought up to each rising edge before clk rises, so the model samples the filter output at the edge itself, and the DAC level changes exactly at the code change.

## Coefficients

The loop is designed for the noise transfer function

    NTF(z) = 1 - 2 cos(theta) z^-1 + z^-2,   theta = pi / (OSR sqrt(3))

whose zeros at exp(+-j theta) are the in-band optimum for a second-order loop. The loop filter must then have the sampled impulse response of 1 / NTF(z) - 1 from the code to the quantizer input. The bench computes the sampled response of each integrator path to one delayed NRZ pulse exactly, from the matrix exponential of the filter's states, and fits k1, k2 and k0 to the target over 40 samples by least squares. Three coefficients match the three numerator terms of the delayed pulse response, so the fit is exact (a residual near 1e-14). A residual above 1e-9 stops the bench. The input enters with the gain k1, which makes the signal transfer unity at DC. The delay is read from the parameter file (code_delay), so the coefficients follow the model.

With code_delay = 0.66 ns (td = 0.632 T) the bench found:

| Coefficient | Value |
|---|---|
| k1 | 0.9830 |
| k2 | 2.1224 |
| k0 | 1.1443 |
| g | 0.008225 |

As checks of the same synthesis, td = 0 gives k1 = 1, k2 = 1.5, k0 = 0 and td = T/2 gives k1 = 1, k2 = 2, k0 = 0.875, the known values for a second-order loop with no zeros spread (g = 0).

The synthesis is written by hand in the bench rather than taken from a delta-sigma package such as pydsm. The second-order loop needs only a closed-form NTF and a three-term fit, which numpy already provides, while a package would add its own dependencies to the install of `make deps` and .ci/run for that one step. pydsm was therefore not installed.

## Stimulus and measurement

The bench first trims the model's slices with nakedflash/trim.py, deciding each slice as the model does at vth0(n) + step(n) c, and sets the trim pins from the result. A slice beyond the trim range stops the bench. The input is a sine of 283.2 mV peak, -3 dBFS of the 0.8 Vpp differential full scale, on the prime bin 23 of a 4096-point record (1.123 MHz). The first 256 cycles are dropped. The SNDR is the power of the tone's bin and the two beside it over all other power in bins 2 to 102 (DC to 5 MHz), with a Hann window. The model runs without noise.

## Result

| Parameter file | SNDR | CPU | Command |
|---|---|---|---|
| model/params_tt.txt from `make model-params` (extracted slice at tt, commit fec4e38) | 80.3 dB | 5.1 s | `python3 benches/loop.py` |
| Stand-in file of the README figures at tt (thresholds ideal plus the half step, step 1.99 mV, t0 0.632 ns, tau 0.1 ns, v1 0.4 V, code_delay 0.66 ns) | 78.3 dB | 4.7 s | `NAKEDFLASH_LOOP_PARAMS=PATH signoff sim signoff/nakedflash.toml loop --corner tt -j 2 --out RUN` |

The same testbench and stand-in file with the zeros at DC (theta = 0, so g = 0, k1 = 1, k2 = 2.132, k0 = 1.1477), run once from a script outside the repository that calls the bench's own synthesize and run_loop, gave 76.5 dB. The spread zeros therefore add 1.8 dB on this record.

The bench reads model/params_tt.txt unless `--params PATH` or the variable NAKEDFLASH_LOOP_PARAMS names another file. A missing file or entry stops it, as does a failed Icarus build or run.
