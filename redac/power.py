"""Power bench: the whole macro converting a code sequence, comparator idle."""

import sys

import numpy as np

from redac import flow, top
from redac.top import Frame, frame_start

CODES = [0, 1023, 341, 682]
WORD = 260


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
    first, last = 2, len(frames)

    # logic: synthesised netlist at typical, with the activity of the same frames
    folder = environment.folder / "logic"
    folder.mkdir(exist_ok=True)
    netlist, cells = flow.synthesize(folder)
    logic = flow.logic_power(folder, netlist, [frame.code for frame in frames], WORD, first, last)

    # analog path and the logic's output buffers on transistors
    stop = frame_start(len(frames))
    saves = ["i(VAVDD)", "i(VDVDD)"]
    log, data = top.run(environment, top.deck(environment, frames, WORD, stop, saves))
    time, waves = top.columns(data, ["iavdd", "idvdd"])
    start, end = frame_start(first), frame_start(last)
    # a source's branch current flows into its positive node, so the supply delivers its negative
    analog = average_power(time, -waves["iavdd"], environment.avdd, start, end)
    digital = average_power(time, -waves["idvdd"], environment.dvdd, start, end)
    print(f"avdd_uw = {analog:.2f}")
    print(f"dvdd_buffers_uw = {digital:.2f}")
    print(f"logic_cells = {cells}")
    print(f"logic_uw = {logic:.2f}")
    print("note: the logic's power is OpenSTA's on the Yosys netlist with the kit's typical Liberty at 1.2 V "
          "and the activity of the same frames in Icarus, without wires or clock tree; "
          "the DVDD figure is the simulated current of the kit buffers and level shifters on DVDD")
    print(f"total_uw = {analog + digital + logic:.2f}")
    print(f"cpu_s = {top.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
