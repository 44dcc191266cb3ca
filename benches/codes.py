#!/usr/bin/env python3
"""Code-centre bench on the whole quantizer"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, rig, search  # noqa: E402

LSB = 0.05
SETTLING = [7, 8]
ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8, 15, 0, 8, 7, 12, 3]
SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0


def centre(code):
    return -0.375 + LSB * code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate", type=float, default=200e6)
    rate = parser.parse_args().rate
    context = rig.Context.from_environment("codes" if rate == 200e6 else f"codes_{rate / 1e6:.0f}")
    start = time.process_time()
    period = 1 / rate
    slices = list(range(search.SLICES))
    ideals = [rig.ideal(n) for n in slices]

    # trim on the fixture at 27 C and 1.2 V, as the tester does
    rig.progress(f"codes: {context.corner} at {rate / 1e6:.0f} MS/s, search")
    with rig.Rig(context, "search", slices, [0] * len(slices), ideals, cycles=search.TRIM_BITS + 1,
                 extra_lines=[f".temp {SEARCH_TEMP}", f".param vdd={SEARCH_VDD}"]) as fixture:
        results = search.trim_search(fixture.decide_codes, slices)
        rig.check_temperature(fixture, SEARCH_TEMP)
    codes = [result.code for result in results]
    rig.progress("codes: trim codes " + " ".join(f"{code:+d}" for code in codes))

    # convert the centre sequence on the whole macro at the corner's own supply and temperature
    sequence = SETTLING + ORDER
    # read the pins 1.5 ns after the capture, well inside the held window
    capture = rig.EDGE / 2 + period / 2
    read_after = capture + 1.5e-9
    # move the input once the slices have decided, so it settles over the rest of the cycle
    change_after = 0.3 * period
    found = []
    with rig.Macro(context, "macro", codes, len(sequence) + 1, period) as macro:
        macro.set_level(centre(sequence[0]))
        for index, code in enumerate(sequence):
            following = centre(sequence[index + 1]) if index + 1 < len(sequence) else None
            found.append(macro.run_cycle(read_after, change_after, following))
            rig.progress(f"codes: centre {code:2d} gave {found[-1]:2d}")
        first, last = macro.edge(len(SETTLING)), macro.edge(len(sequence))
        current = macro.session.measure("avg", "i(vsupply)", first, last)
        macro.session.send("let reference = v(vrefp) - v(vrefn)")
        references = [macro.session.measure(kind, "reference", macro.edge(k), macro.edge(k) + period / 2)
                      for k in range(len(SETTLING), len(sequence)) for kind in ("max", "min")]
        valid = 0.0
        for k in range(len(SETTLING), len(sequence)):
            for bit in range(4):
                crossing = macro.session.last_crossing(f"v(code_{bit})", context.vdd / 2,
                                                       macro.edge(k) + capture - 0.2e-9, macro.edge(k) + read_after)
                if crossing is not None:
                    valid = max(valid, crossing - macro.edge(k) - rig.EDGE / 2)
        rig.check_temperature(macro, context.temp)

    judged = list(zip(sequence, found))[len(SETTLING):]
    wrong = {code for code, result in judged if result != code}
    correct = len({code for code, _ in judged} - wrong)
    rig.print_figure("correct_centres", correct)
    rig.print_figure("wrong_cycles", sum(result != code for code, result in judged))
    rig.print_figure("power_mw", -current * context.vdd * 1e3)
    rig.print_figure("code_valid_ns", valid * 1e9)
    rig.print_figure("ref_disturbance_mv", measure.worst_abs([level - (rig.VREFP - rig.VREFN) for level in references]) * 1e3)
    rig.print_figure("flagged", sum(result.out_of_range for result in results))
    for n, code in zip(slices, codes):
        rig.print_figure(f"trim_code_{n:02d}", code)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
