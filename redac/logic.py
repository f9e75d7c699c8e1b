"""Logic bench: reset test and self-checking bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from redac import arith

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model" / "ideal.params"
RTL = ROOT / "rtl" / "redac_logic.sv"
MODEL = ROOT / "model" / "redac_model.sv"
RESET_BENCH = ROOT / "benches" / "redac_reset_tb.sv"
LOGIC_BENCH = ROOT / "benches" / "redac_logic_tb.sv"

# words whose every code the bench may convert: both ends of the range, the typical word and the one it switches to
WORDS = (0, 261, 300, 511)

# words for calibration cycles, either side of the ideal model's q so that both decisions occur
CALIBRATION_WORDS = (200, 230, 261, 290, 330)

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


def work_folder():
    """$SIGNOFF_DIR under signoff, build/logic otherwise."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reference_lines(words):
    """Word, code and both forms' digits (d15 first, hex) for every code at each word."""
    for word in words:
        for code in range(1024):
            normal = digits_word(arith.convert(code, word)[0])
            withheld = digits_word(arith.convert(code, word, withhold=True)[0])
            yield f"{word} {code} {normal:04x} {withheld:04x}"


def digits_word(digits):
    """d0 to d15 as one integer, d0 in bit 0."""
    return sum(bit << index for index, bit in enumerate(digits))


def calibration_lines(words):
    """Word and the code that the trim procedure would calibrate on at that word."""
    for word in words:
        yield f"{word} {arith.calibration_code(word)}"


def figures(text, names):
    """The integers printed once each as 'name = N'; a missing, repeated or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        for name in names:
            if line.startswith(f"{name} ") or line.startswith(f"{name}="):
                match = FIGURE.match(line.strip())
                if not match or match.group(1) != name:
                    raise ValueError(f"garbled figure line: {line!r}")
                if name in found:
                    raise ValueError(f"{name} is printed twice")
                found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return found


def compile_bench(folder, name, sources):
    """iverilog -g2012 into folder/name.vvp."""
    for source in sources:
        if not source.is_file():
            raise SystemExit(f"error: {source} is missing")
    output = folder / f"{name}.vvp"
    print(f"compiling {name}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, sources)],
                          capture_output=True, text=True, check=False)
    if done.returncode:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit(f"error: iverilog failed on {name}")
    return output


def run_bench(folder, name, compiled, arguments):
    """vvp on a compiled bench; its log goes to folder/name.log and its text is returned."""
    print(f"running {name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=folder,
                          capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    for line in text.splitlines():
        if " = " not in line:
            print(f"  {line}", flush=True)
    if done.returncode or "FATAL" in text or "$finish called" not in text:
        raise SystemExit(f"error: {name} did not run to its end (exit {done.returncode}); see {folder / name}.log")
    return text


def main():
    folder = work_folder()

    # write the reference digits from the project's arithmetic
    print("writing reference digits from redac.arith", flush=True)
    reference = folder / "reference.txt"
    reference.write_text("\n".join(reference_lines(sorted(set(WORDS) | set(CALIBRATION_WORDS)))) + "\n")
    calibration = folder / "calibration.txt"
    calibration.write_text("\n".join(calibration_lines(CALIBRATION_WORDS)) + "\n")

    # reset test on the logic alone
    compiled = compile_bench(folder, "redac_reset_tb", [RESET_BENCH, RTL])
    text = run_bench(folder, "redac_reset_tb", compiled, [])
    try:
        reset = figures(text, ["unknown_outputs", "reset_value_errors"])
        unknown = reset["unknown_outputs"]
    except ValueError as error:
        raise SystemExit(f"error: reset test: {error}") from None

    # self-checking bench around the model
    if not PARAMETERS.is_file():
        raise SystemExit(f"error: {PARAMETERS} is missing")
    compiled = compile_bench(folder, "redac_logic_tb", [LOGIC_BENCH, MODEL, RTL])
    text = run_bench(folder, "redac_logic_tb", compiled,
                     [f"+parameters={PARAMETERS}", f"+reference={reference}", f"+calibration={calibration}"])
    names = ["frames", "converted_frames", "blank_frames", "compares", "judged_compares", "decisions_high",
             "ties", "live_code_compares", "failures"]
    try:
        found = figures(text, names)
    except ValueError as error:
        raise SystemExit(f"error: logic bench: {error}") from None

    # A bench that judged no compare of either sign has checked nothing of DECISION.
    failures = found["failures"]
    if reset["reset_value_errors"]:
        print(f"FAIL: {reset['reset_value_errors']} outputs left their reset values while RST_N was low")
        failures += reset["reset_value_errors"]
    if found["judged_compares"] == 0 or found["decisions_high"] in (0, found["judged_compares"]):
        print("FAIL: the calibration cycles gave no decision of one sign")
        failures += 1
    if found["live_code_compares"] == 0:
        print("FAIL: no calibration cycle carried a live code other than the held one")
        failures += 1

    for name in names[:-1]:
        print(f"{name} = {found[name]}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
