"""Model bench: linearity of the real-number model over temperature and supply"""

import concurrent.futures
import math
import sys

from redac import calibrate, linearity, modelsim, parameters, top

TEMPERATURES = (-40, 27, 105)
SUPPLIES = (3.0, 3.3, 3.6)
TRIM_POINT = (27, 3.3)
SEEDS = tuple(range(1, 9))
# 3 sigma of the comparator's offset before chopping: sigma 5.3 mV over 8 mismatch samples of the
# extracted core (comparator_offset bench at typical, clean-clone run at d38bfa5). The redrawn
# comparator's samples reach 14.0 mV at 3 sigma about their mean (sigma 3.96 mV, same bench at a055596).
OFFSET_3SIGMA = 16e-3
OFFSET_CASES = (("nominal", 0.0), ("plus", OFFSET_3SIGMA), ("minus", -OFFSET_3SIGMA))
NEAR = 2
# Three worker processes: the nine points take a third of the time when cores are free, as in
# the planted-fault runs, and the same CPU time when they are not.
WORKERS = 3


def point_name(point):
    """A point as it appears in figure names, for example m40c_3v0."""
    temperature, avdd = point
    tenths = round(avdd * 10)
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c_{tenths // 10}v{tenths % 10}"


def measure_points(environment, measure, write, workers=WORKERS):
    """Block parameters at the nine points, each written to a parameter file of the run folder.

    The points are independent decks, so they run in worker processes, each ngspice run on one
    thread; with workers=1 they run in turn in this process.
    """
    points = [(temperature, avdd) for temperature in TEMPERATURES for avdd in SUPPLIES]
    # The comparator and the noise matter only where the word is searched and the sine is converted.
    jobs = [(environment, temperature, avdd, "all" if (temperature, avdd) == TRIM_POINT else "rc")
            for temperature, avdd in points]
    if workers > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(measure, *zip(*jobs)))
    else:
        found = [measure(*job) for job in jobs]
    files = {}
    for point, parameters in zip(points, found):
        files[point] = environment.folder / f"model_{point_name(point)}.params"
        write(files[point], parameters)
        write(files[point].with_name(files[point].stem + "_silent.params"), modelsim.silent(parameters))
        print(f"{point_name(point)}_tau_high_ns = {parameters['tau_high'] * 1e9:.4f}")
        print(f"{point_name(point)}_tau_low_ns = {parameters['tau_low'] * 1e9:.4f}")
    return files


def write_levels(path, levels):
    """VOUT by code, for the datasheet's curves."""
    path.write_text("".join(f"{code} {volts:.9f}\n" for code, volts in enumerate(levels)))


def summary(inl, dnl):
    """The bench's figures from INL and DNL by point."""
    dnl_supply = {point: value for point, value in dnl.items() if point[0] == TRIM_POINT[0]}
    return {
        "inl_lsb": linearity.worst(inl)[1],
        "dnl_lsb": linearity.worst(dnl_supply)[1],
        "dnl_temp_lsb": linearity.worst(dnl)[1],
    }


def search_seeds(model, path, seeds=SEEDS, label=None):
    """The stored word, the floor words and each CHOP state's offset in LSB of the search for each noise seed."""
    found = {}
    for seed in seeds:
        found[seed] = model.searched(path, seed)
        word, floors, shift = found[seed]
        name = f"seed_{seed}" if label is None else f"{label}_seed_{seed}"
        print(f"note: {name} passes ended on {', '.join(str(each) for each in floors)}, live codes shifted by"
              f" {shift[0]:+.3f} and {shift[1]:+.3f} LSB in CHOP 0 and 1")
        print(f"{name}_word = {word}", flush=True)
    return found


def with_offset(path, offset, name, write=parameters.write):
    """A copy of a parameter file with the comparator's offset replaced."""
    values = parameters.read(path)
    values["comparator_offset"] = offset
    target = path.with_name(f"{path.stem}_{name}.params")
    write(target, values)
    return target


def nearest_word(model, bare, words):
    """The word, among those around the stored ones, whose |V_A - V_B| at its calibration code is least."""
    low, high = max(0, min(words) - NEAR), min(511, max(words) + NEAR)
    gaps = {}
    while True:
        candidates = [word for word in range(low, high + 1) if word not in gaps]
        found = model.cycles(bare, [dict(word=word, code=calibrate.calibration_code(word)) for word in candidates])
        for word, cycle in zip(candidates, found):
            gaps[word] = abs(cycle["first"] - cycle["second"])
            if not math.isfinite(gaps[word]):
                raise ValueError(f"the model gave no V_A - V_B at word {word}: {cycle!r}")
            print(f"note: word {word} leaves |V_A - V_B| = {gaps[word] * 1e3:.4f} mV without noise or offset")
        nearest = min(gaps, key=gaps.get)

        # widen the words tried while the least gap lies at their end
        if nearest == low > 0:
            low = max(0, low - NEAR)
        elif nearest == high < 511:
            high = min(511, high + NEAR)
        else:
            return nearest


def offset_seen(model, bare, word, shift, offset):
    """The largest offset in volts that the passes see after the shift, over the CHOP and ORDER states.

    In held-minus-live terms the comparator adds its offset in CHOP 0 and takes it away in CHOP 1. Two cycles
    without noise at the stored word give the held level's step (HLD less FOL of the held form) and the live
    step of the shift (FOL of the shifted live code less FOL of the unshifted one, in the live form).
    """
    entries = []
    for chop in calibrate.CHOPS:
        code, live = calibrate.trial_codes(word, shift[chop])
        for order in (0, 1):
            entries += [dict(word=word, code=code, live=live, chop=chop, order=order),
                        dict(word=word, code=code, live=code, chop=chop, order=order)]
    found = model.cycles(bare, entries)
    seen = []
    for index in range(0, len(found), 2):
        shifted, plain = found[index], found[index + 1]
        sign = -1 if entries[index]["chop"] else 1
        seen.append(sign * offset + (shifted["held"] - shifted["first"]) - (shifted["second"] - plain["second"]))
        if not math.isfinite(seen[-1]):
            raise ValueError(f"the model gave no levels for the offset seen at word {word}: {shifted!r}, {plain!r}")
    return max(seen, key=abs)


def judge_search(model, path, write=parameters.write, seeds=SEEDS):
    """The search with the comparator's offset at its measured figure and 3 sigma either side, for each seed."""
    measured = parameters.read(path)["comparator_offset"]
    bare = with_offset(path.with_name(path.stem + "_silent.params"), 0.0, "bare", write)
    found = {}
    for name, delta in OFFSET_CASES:
        case = path if delta == 0.0 else with_offset(path, measured + delta, name, write)
        print(f"note: searching with the comparator's offset at {(measured + delta) * 1e3:+.3f} mV ({name})",
              flush=True)
        found[name] = search_seeds(model, case, seeds, None if delta == 0.0 else f"offset_{name}")

    stored = [word for results in found.values() for word, _, _ in results.values()]
    nearest = nearest_word(model, bare, stored)
    print(f"nearest_word = {nearest}")
    errors, shares, seen = [], [], []
    for name, delta in OFFSET_CASES:
        hits = 0
        for seed, (word, _, shift) in found[name].items():
            errors.append(abs(word - nearest))
            hits += word == nearest
            seen.append(abs(offset_seen(model, bare, word, shift, measured + delta)))
            print(f"offset_{name}_seed_{seed}_step_error = {word - nearest}")
            print(f"offset_{name}_seed_{seed}_seen_mv = {seen[-1] * 1e3:.4f}", flush=True)
        shares.append(hits / len(seeds))
        print(f"offset_{name}_nearest_share = {shares[-1]:.4f}")
    figures = {"search_step_error": max(errors), "search_nearest_share": min(shares),
               "offset_seen_mv": max(seen) * 1e3}
    return {seed: results[0] for seed, results in found["nominal"].items()}, figures


def static(environment, model, files, word, keep):
    """INL and DNL by point with the word held and the noise off, as after averaging, and the levels at the trim point."""
    inl, dnl, trim_levels = {}, {}, None
    for point, path in files.items():
        silent = path.with_name(path.stem + "_silent.params")
        levels = model.transfer(silent, word)
        if point == TRIM_POINT:
            trim_levels = levels
        if keep:
            write_levels(environment.folder / f"levels_{point_name(point)}.txt", levels)
        inl[point], inl_code = linearity.inl(levels)
        dnl[point], dnl_code = linearity.dnl(levels)
        name = f"word_{word}_{point_name(point)}"
        print(f"{name}_inl_lsb = {inl[point]:.4f}")
        print(f"{name}_dnl_lsb = {dnl[point]:.4f}")
        print(f"note: {name} worst INL at code {inl_code}, worst DNL at the step to code {dnl_code}", flush=True)
    return summary(inl, dnl), trim_levels


def worst_by_word(figures, words):
    """Each figure's worst over the searched words, with the word that gave it."""
    worst = {}
    for name in ("inl_lsb", "dnl_lsb", "dnl_temp_lsb"):
        word, value = linearity.worst({word: figures[word][name] for word in words})
        worst[name] = value
        print(f"note: {name} is worst at word {word}")
    return worst


def run(environment, measure, write, model, workers=WORKERS, seeds=SEEDS):
    files = measure_points(environment, measure, write, workers)

    # trim at 27 C and 3.3 V as a tester would, once for each noise seed and comparator offset
    words, search_figures = judge_search(model, files[TRIM_POINT], write, seeds)
    distinct = sorted(set(words.values()))
    first = words[seeds[0]]
    print(f"note: {len(seeds)} seeds found the words {', '.join(str(word) for word in distinct)}")

    # Judge each word that a seed found. The levels and the sine written for the curves are those of
    # the first seed's word.
    figures, trim_levels = {}, {}
    for word in distinct:
        figures[word], trim_levels[word] = static(environment, model, files, word, word == first)
    worst = worst_by_word(figures, distinct)

    # Convert the sine at the trim point with the noise of the first seed that found the word. The model
    # without noise keeps no state from one frame to the next, so its record is read from the levels.
    sndr, silent_sndr = {}, {}
    for word in distinct:
        seed = min(seed for seed in seeds if words[seed] == word)
        samples = model.sine(files[TRIM_POINT], word, seed=seed)
        if word == first:
            (environment.folder / "sine.txt").write_text("".join(f"{volts:.9f}\n" for volts in samples))
        sndr[word] = linearity.sndr(samples, linearity.SINE_CYCLES)
        silent_sndr[word] = linearity.sndr([trim_levels[word][code] for code in modelsim.sine_codes()],
                                           linearity.SINE_CYCLES)
        print(f"word_{word}_sndr_db = {sndr[word]:.3f}")
        print(f"word_{word}_sndr_silent_db = {silent_sndr[word]:.3f}", flush=True)
    poorest, worst["sndr_db"] = linearity.worst(sndr, key=lambda value: -value)
    worst["sndr_silent_db"] = silent_sndr[poorest]
    finders = ", ".join(str(seed) for seed in seeds if words[seed] == poorest)
    print(f"note: sndr_db is worst at word {poorest}, found by seed {finders}")
    worst.update(search_figures)
    return words, worst


def main():
    start = modelsim.cpu_seconds()
    environment = top.Environment.from_signoff()
    model = modelsim.Model(environment.folder)
    try:
        words, figures = run(environment, parameters.measure, parameters.write, model)
    except (modelsim.ModelError, linearity.MeasurementError, ValueError, OSError) as error:
        raise SystemExit(f"error: {error}") from None
    print(f"word = {words[SEEDS[0]]}")
    for name, value in figures.items():
        print(f"{name} = {value:.{0 if name == 'search_step_error' else 3 if name.endswith('_db') else 4}f}")
    print(f"cpu_s = {modelsim.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
