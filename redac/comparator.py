"""Comparator decisions, kickback and noise"""

import argparse
import math
import os
import sys

import numpy as np

from redac.tau import MeasurementError, crossings, read_table

SETTLED_AFTER = 90e-9
RELEASED_AFTER = 140e-9
BEFORE = 2e-9
LEAST_OVERDRIVE = 0.1e-3

# nets of the drawn core that switch at every decision, and the nets they must not reach
DECISION_NETS = ("strobe", "xcmp_strb", "xcmp_ltail", "xcmp_l1", "xcmp_l2", "xcmp_op", "xcmp_on", "xcmp_opb",
                 "xcmp_onb", "xcmp_q", "xcmp_qb", "xcmp_s1x", "xcmp_s2x", "xcmp_ob", "out")
INPUT_NETS = ("xcmp_xa", "xcmp_xb", "hld", "fol")


def strobe_times(table):
    strobe = table["v(strobe)"]
    supply = float(np.max(strobe))
    if supply <= 0:
        raise MeasurementError("STROBE never rises")
    times = crossings(table["time"], strobe, supply / 2, rising=True)
    if len(times) == 0:
        raise MeasurementError("no strobe")
    if times[0] - BEFORE < table["time"][0] or times[-1] + RELEASED_AFTER > table["time"][-1]:
        raise MeasurementError("record does not cover every strobe")
    return times, supply


def decisions(table, chop):
    """Each strobe's decision, the decision it should be, its delay and the kick it left."""
    times, supply = strobe_times(table)
    time, out = table["time"], table["v(out)"]

    def at(name, moment):
        return float(np.interp(moment, time, table[name]))

    results = []
    for moment in times:
        difference = at("v(inp)", moment - BEFORE) - at("v(inn)", moment - BEFORE)
        if abs(difference) < LEAST_OVERDRIVE:
            raise MeasurementError(f"no overdrive at the strobe at {moment * 1e9:.1f} ns")
        expected = (difference > 0) != bool(chop)
        final = at("v(out)", moment + SETTLED_AFTER)
        decided = final > supply / 2

        # last time OUT was more than 10% of the supply from its final value
        window = (time > moment) & (time <= moment + SETTLED_AFTER)
        away = np.nonzero(np.abs(out[window] - final) > 0.1 * supply)[0]
        delay = time[window][away[-1]] - moment if len(away) else None

        kick = 0.0
        for name in ("v(inp)", "v(inn)"):
            before = at(name, moment - BEFORE)
            for later in (SETTLED_AFTER, RELEASED_AFTER):
                kick = max(kick, abs(at(name, moment + later) - before))
        results.append({"expected": expected, "decided": decided, "delay": delay, "kick": kick})
    return results


def input_noise(noise, gain):
    """Input-referred rms noise from the output noise density and the gain."""
    frequency = noise["frequency"]
    if not np.array_equal(frequency, gain["frequency"]):
        raise MeasurementError("noise and gain are on different frequencies")
    density = noise["onoise_spectrum"]
    if np.any(density < 0) or np.any(gain["gain"] <= 0):
        raise MeasurementError("negative noise or gain")
    output = math.sqrt(float(np.sum(np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2)))
    return output / float(gain["gain"][0])


def couplings(lines, cell="redac_core"):
    """Capacitance between each decision net and each input net of the extracted cell, in farad.

    Pieces of one net (NET__n under resistance extraction) count as the net.
    """
    found = {(source, victim): 0.0 for source in DECISION_NETS for victim in INPUT_NETS}
    inside, seen = False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, seen = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"capacitor line without two nets and a value: {line.strip()}")
            first, second = (word.lower().split("__")[0] for word in words[1:3])
            try:
                value = float(words[3])
            except ValueError:
                raise MeasurementError(f"capacitor {words[0]} has no value: {words[3]}") from None
            for source, victim in ((first, second), (second, first)):
                if (source, victim) in found:
                    found[source, victim] += value
    if not seen:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return found


def print_couplings(path):
    """The coupling of the decision nets onto each input, as figures in aF."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as netlist:
        lines = netlist.read().splitlines()
    if not any("extracted by" in line for line in lines[:5]):
        print(f"note: {os.path.basename(path)} holds the core's schematic, so no coupling is printed")
        return
    found = couplings(lines)
    for victim in INPUT_NETS:
        sources = sorted(((value, source) for (source, other), value in found.items() if other == victim), reverse=True)
        listed = ", ".join(f"{source} {value * 1e18:.1f}" for value, source in sources if value > 0) or "none"
        print(f"note: coupling onto {victim} in aF: {listed}")
        print(f"coupling_{victim.removeprefix('xcmp_')}_af = {sum(value for value, _ in sources) * 1e18:.2f}")


def run(directory, chops, levels):
    errors, delays, kick = 0, [], 0.0
    for chop in chops:
        for level in levels:
            path = os.path.join(directory, f"decide_{chop}_{level}.dat")
            table = read_table(path, ["v(strobe)", "v(out)", "v(inp)", "v(inn)"])
            results = decisions(table, int(chop))
            previous = None
            for result in results:
                errors += result["expected"] != result["decided"]
                if previous is not None and result["decided"] != previous:
                    if result["delay"] is None:
                        raise MeasurementError(f"{path}: OUT changed without a transition")
                    delays.append(result["delay"])
                previous = result["decided"]
                kick = max(kick, result["kick"])
            wrong = sum(result["expected"] != result["decided"] for result in results)
            print(f"CHOP {chop}, common mode {level} V: {len(results)} decisions, {wrong} wrong", flush=True)
    if not delays:
        raise MeasurementError("no decision changed OUT, so no delay was measured")
    noise = input_noise(read_table(os.path.join(directory, "noise.dat"), ["onoise_spectrum"], "frequency"),
                        read_table(os.path.join(directory, "gain.dat"), ["gain"], "frequency"))
    print("noise is the preamplifier's alone, an estimate from .noise")
    print(f"decision_ns = {max(delays) * 1e9:.3f}")
    print(f"kickback_mv = {kick * 1e3:.4f}")
    print(f"overdrive_errors = {errors}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    print_couplings(os.path.join(directory, "cells.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redac.comparator")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--chops", default="0,1")
    parser.add_argument("--levels", default="0.25,0.75,1.25")
    args = parser.parse_args(argv)
    try:
        run(args.dir, args.chops.split(","), args.levels.split(","))
    except MeasurementError as error:
        print(f"redac.comparator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
