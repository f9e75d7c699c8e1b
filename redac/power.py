"""Power bench: the whole macro converting a code sequence, comparator idle."""

import sys

import numpy as np

from redac import top
from redac.top import Frame, frame_start

CODES = [0, 1023, 341, 682]
WORD = 260

# logic estimate until the flow gives its figure: the plan's budget for the logic at 10 MHz with the table gated
LOGIC_ESTIMATE_UW = 60.0


def average_power(time, current, volts, start, stop):
    """Mean power in uW of a supply current (A, positive out of the supply) over a window."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    if inside.sum() < 10:
        raise ValueError("too few points in the window")
    times = np.concatenate([[start], time[inside], [stop]])
    currents = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(currents, times) / (stop - start) * volts * 1e6)


def main():
    environment = top.Environment.from_signoff()
    frames = [Frame(0)] + [Frame(code) for code in CODES]
    stop = frame_start(len(frames))
    saves = ["i(VAVDD)", "i(VDVDD)"]
    log, data = top.run(environment, top.deck(environment, frames, WORD, stop, saves))
    time, waves = top.columns(data, ["iavdd", "idvdd"])
    start, end = frame_start(2), frame_start(len(frames))
    # a source's branch current flows into its positive node, so the supply delivers its negative
    analog = average_power(time, -waves["iavdd"], environment.avdd, start, end)
    digital = average_power(time, -waves["idvdd"], environment.dvdd, start, end)
    print(f"avdd_uw = {analog:.2f}")
    print(f"dvdd_buffers_uw = {digital:.2f}")
    print(f"logic_estimate_uw = {LOGIC_ESTIMATE_UW:.1f}")
    print("note: the logic's own power is an estimate (the plan's budget) until the flow's power analysis exists; "
          "the DVDD figure is the simulated current of the kit buffers and level shifters on DVDD")
    print(f"total_uw = {analog + digital + LOGIC_ESTIMATE_UW:.2f}")
    print(f"cpu_s = {top.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
