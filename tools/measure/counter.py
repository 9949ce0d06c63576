"""Missed counts of the control counter and of a single toggling flop"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

# bench/ctrl_counter.sp and bench/ctrl_flop.sp timing
FIRST_RISE = 50e-9
CLOCK_PERIOD = 100e-9
SAMPLE_DELAY = 45e-9
RAIL_CYCLES = 16
HOLD_CYCLES = 4
BITS = 5
# EN rises at 200 ns and the reset synchroniser releases the logic on the edge at 350 ns, so
# the count is 0 up to cycle 3 and the first count shows in cycle 4 (450 ns)
FIRST_COUNT = 4


def samples(time, value, supply):
    """Logic levels 45 ns after each rising edge, with None where a level lies between 0.2 and 0.8 of the supply."""
    edges = np.arange(FIRST_RISE, time[-1] - SAMPLE_DELAY, CLOCK_PERIOD)
    levels = np.interp(edges + SAMPLE_DELAY, time, value) / supply
    return [None if 0.2 < level < 0.8 else bool(level >= 0.8) for level in levels]


def expected_count(cycle, last, grounded, pumping):
    """The count in a cycle after one with this count and these levels, as ctrl counts in
    bench/ctrl_counter.sp.

    The rail switch on counts up to RAIL_CYCLES and holds. With it off the same register is
    the arm-change hold: 0 while the pump is stopped, otherwise up to HOLD_CYCLES and held
    (DEC asks for charge throughout, so READY stays low in the boosted range).
    """
    if cycle < FIRST_COUNT:
        return 0
    if grounded:
        return min(last + 1, RAIL_CYCLES)
    if not pumping:
        return 0
    return min(last + 1, HOLD_CYCLES)


def counter_misses(data):
    """Cycles where the count is not the one that the last cycle's count and levels give."""
    supply = data["clk"].max()
    if supply < 1.0:
        raise waveform.MeasureError("the clock never reaches a logic high")
    bits = [samples(data["time"], data[f"count_{bit}"], supply) for bit in range(BITS)]
    grounded = samples(data["time"], data["rail_gnd"], supply)
    pumping = samples(data["time"], data["pump_en"], supply)
    counts = []
    for cycle in range(len(grounded)):
        cycle_bits = [bits[bit][cycle] for bit in range(BITS)]
        counts.append(None if None in cycle_bits else sum(1 << bit for bit, level in enumerate(cycle_bits) if level))
    misses = 0
    for cycle in range(1, len(counts)):
        before = (counts[cycle - 1], grounded[cycle - 1], pumping[cycle - 1])
        if counts[cycle] is None or None in before:
            misses += 1
            continue
        misses += counts[cycle] != expected_count(cycle, *before)
    print("counts " + " ".join("?" if count is None else str(count) for count in counts), flush=True)
    return misses


def flop_misses(data):
    """Edges after the first where the flop's output does not toggle."""
    supply = data["clk"].max()
    if supply < 1.0:
        raise waveform.MeasureError("the clock never reaches a logic high")
    levels = samples(data["time"], data["q"], supply)[2:]
    print("flop " + "".join("?" if level is None else str(int(level)) for level in levels), flush=True)
    return sum(1 for before, after in zip(levels, levels[1:]) if before is None or after is None or before == after)


def measure(folder):
    counter = os.path.join(folder, "counter.txt")
    if os.path.isfile(counter):
        data = waveform.load(counter, ["clk", "rail_gnd", "pump_en"] + [f"count_{bit}" for bit in range(BITS)])
        waveform.report("miscounts", counter_misses(data))
    else:
        data = waveform.load(os.path.join(folder, "flop.txt"), ["clk", "q"])
        waveform.report("flop_misses", flop_misses(data))


if __name__ == "__main__":
    waveform.main(measure)
