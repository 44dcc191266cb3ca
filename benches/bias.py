#!/usr/bin/env python3
"""Reset current bias start-up"""

# The bias cell has no feedback amplifier: the reference midpoint drives a level-shift nMOS
# on the replica bank, and a pMOS diode turns its current into vbp. With no loop there is no
# stability to show. What must be shown instead is that vbp has one operating point and
# reaches it from any start, so the bench forces vbp over the whole supply and counts the
# zeros of the current it takes, and starts the bias with the loads of all fifteen slices
# from a supply ramp and from vbp held at either rail.

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, ngspice, rig  # noqa: E402

RAMP = 100e-9
RUN = 1e-6
BAND = 0.01
# The last quarter of a run must move less than a tenth of the band, or its end is no final value
FLAT = 0.1 * BAND
FORCE_STEP = 0.005
DATA = "waveforms.txt"


def macro_deck(context, name, supply, initial=None):
    """The bias cell and clock driver with every slice's pull-ups and phase load, clk held low.

    The slices sit in reset with their pull-ups on, so only their pull-ups and phase gates load
    the bias and the driver. Those stand in for them, draining into a node that follows the
    supply at the outputs' reset level.
    """
    lines = [f"* bias {name} at {context.corner}", f".include {context.header}", f".include {context.netlist}"]
    for line in rig.slices_block([], None, context.netlist):
        lines.append(f"eparked parked 0 vdd 0 {rig.PARKED / 1.2:.4f}" if line.startswith("vparked ") else line)
    lines += [f"vsupply vdd 0 {supply}", "vground vss 0 0",
              f"vrp refp_source 0 {rig.VREFP}", "rrp refp_source vrefp 100",
              f"vrn refn_source 0 {rig.VREFN}", "rrn refn_source vrefn 100",
              "vclk clk_source 0 0", "rclk clk_source clk 100"]
    if initial is not None:
        lines.append(f".ic v(vbp)={initial}")
    lines += [".control", "save v(vbp) v(xbias.replica) v(vdd)", f"tran 2n {RUN:.4e}",
              f"wrdata {DATA} v(vbp) v(xbias.replica) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def forced_deck(context):
    """The bias cell alone with vbp forced, since the pull-up gates on vbp draw no DC current."""
    lines = [f"* bias with vbp forced at {context.corner}", f".include {context.header}", f".include {context.netlist}",
             "xbias vrefp vrefn vbp vdd vss bias", "vforce vbp 0 0"] + rig.supply_lines()
    lines += [".control", "save i(vforce)", f"dc vforce 0 {context.vdd} {FORCE_STEP}",
              f"wrdata {DATA} i(vforce)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(context, name, supply, initial=None):
    """Times, vbp, replica and supply of one run of the macro, checked to end settled."""
    folder = context.folder / name
    ngspice.run_batch(macro_deck(context, name, supply, initial), folder, name)
    times, (vbp, replica, vdd) = ngspice.read_wrdata(folder / DATA, 3)
    if times[-1] < RUN * (1 - 1e-6):
        raise SystemExit(f"bias: {name} ended at {times[-1]} s, before {RUN} s")
    last = [value for time, value in zip(times, vbp) if time >= 0.75 * RUN]
    drift = max(last) - min(last)
    if drift > FLAT * abs(vbp[-1]):
        raise SystemExit(f"bias: {name}: vbp still moves by {drift * 1e3:.3f} mV in the last quarter of the run")
    if initial is not None and abs(vbp[0] - initial) > 0.01:
        raise SystemExit(f"bias: {name}: vbp started at {vbp[0]:.4f} V, not held at {initial} V")
    return times, vbp, replica, vdd


def main():
    context = rig.Context.from_environment("bias")
    start = time.process_time()

    # Count the operating points of vbp over the whole supply
    rig.progress(f"bias: {context.corner}, vbp forced from 0 to {context.vdd} V")
    folder = context.folder / "forced"
    ngspice.run_batch(forced_deck(context), folder, "forced")
    levels, (current,) = ngspice.read_wrdata(folder / DATA, 1)
    zeros = measure.zero_crossings(levels, current)
    rig.progress("bias: vbp current is zero at " + (", ".join(f"{level:.4f} V" for level in zeros) or "no level"))

    # Start from a supply ramp, then from vbp held at each rail
    rig.progress(f"bias: supply ramp over {RAMP * 1e9:.0f} ns")
    times, vbp, replica, vdd = transient(context, "ramp", f"pwl(0 0 {RAMP:.4e} {{vdd}})")
    startup = measure.settling_time(times, vbp, BAND)
    rig.progress(f"bias: vbp within {BAND:.0%} after {startup * 1e9:.1f} ns, ends at {vbp[-1]:.5f} V")
    ends = {}
    held = {}
    for name, level in (("held_high", context.vdd), ("held_low", 0.0)):
        rig.progress(f"bias: vbp held at {level} V, then released")
        other_times, other_vbp, _, _ = transient(context, name, "{vdd}", level)
        held[name] = measure.settling_time(other_times, other_vbp, BAND)
        ends[name] = other_vbp[-1]
        rig.progress(f"bias: {name} within {BAND:.0%} after {held[name] * 1e9:.1f} ns, ends at {other_vbp[-1]:.5f} V")

    rig.print_figure("startup_ns", startup * 1e9)
    rig.print_figure("vbp_v", vbp[-1])
    rig.print_figure("replica_mv", replica[-1] * 1e3)
    rig.print_figure("supply_v", vdd[-1])
    rig.print_figure("operating_points", len(zeros))
    if len(zeros) == 1:
        rig.print_figure("forced_zero_mv_from_vbp", (zeros[0] - vbp[-1]) * 1e3)
    for name, settle in held.items():
        rig.print_figure(f"{name}_settle_ns", settle * 1e9)
    rig.print_figure("end_spread_pct", max(abs(end - vbp[-1]) for end in ends.values()) / abs(vbp[-1]) * 100)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
