"""Real-number model runs in Icarus through cocotb"""

import json
import math
import os
import resource
from pathlib import Path

from redac.linearity import SINE_CYCLES, SINE_SAMPLES

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "redac_logic.sv", ROOT / "model" / "redac_model.sv"]
TOPLEVEL = "redac_model"
NOISE = ("noise_rcn", "noise_follower", "noise_buffer", "noise_comparator")


class ModelError(RuntimeError):
    pass


def sine_codes(samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    """A full-scale sine of whole cycles, one code a sample."""
    return [round(511.5 + 511.5 * math.sin(2 * math.pi * cycles * index / samples)) for index in range(samples)]


def silent(parameters):
    """The same parameters with every noise source off, for comparison with noiseless transients."""
    return {name: 0.0 if name in NOISE else value for name, value in parameters.items()}


class Model:
    """The model and the logic, compiled once into a folder and run there once per job."""

    def __init__(self, folder, sources=None):
        self.folder = Path(folder).resolve()
        self.sources = [Path(source).resolve() for source in (sources or SOURCES)]
        self.build = self.folder / "model_build"
        self.runs = 0
        self.runner = None

    def compile(self):
        # cocotb is imported here, so that the transistor benches that import this module run without it
        from cocotb_tools.runner import get_runner

        missing = [str(source) for source in self.sources if not source.is_file()]
        if missing:
            raise ModelError(f"model sources missing: {', '.join(missing)}")
        self.folder.mkdir(parents=True, exist_ok=True)
        runner = get_runner("icarus")
        log = self.folder / "model_build.log"
        try:
            runner.build(sources=self.sources, hdl_toplevel=TOPLEVEL, build_dir=self.build, always=True, log_file=log)
        except (SystemExit, RuntimeError) as error:
            raise ModelError(f"the model does not compile ({error}); see {log}") from None
        self.runner = runner

    def run(self, job, parameters, seed=1):
        """Run one job of redac.modelbench with a parameter file and a noise seed; returns its result."""
        from cocotb_tools.check_results import get_results

        if self.runner is None:
            self.compile()
        parameters = Path(parameters).resolve()
        if not parameters.is_file():
            raise ModelError(f"parameter file {parameters} is missing")
        self.runs += 1
        folder = self.folder / f"model_{self.runs:02d}_{job['kind']}"
        folder.mkdir(parents=True, exist_ok=True)
        result = folder / "result.json"
        result.unlink(missing_ok=True)
        job = dict(job, result=str(result))
        (folder / "job.json").write_text(json.dumps(job))

        path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        environment = {"REDAC_JOB": str(folder / "job.json"), "PYTHONPATH": path, "COCOTB_RANDOM_SEED": str(int(seed)),
                       "COCOTB_LOG_LEVEL": os.environ.get("COCOTB_LOG_LEVEL", "WARNING"),
                       "GPI_LOG_LEVEL": os.environ.get("GPI_LOG_LEVEL", "WARNING")}
        print(f"running the model: {job['kind']} with {parameters.name}, seed {seed}, in {folder.name}", flush=True)
        before = cpu_seconds()
        try:
            xml = self.runner.test(test_module="redac.modelbench", hdl_toplevel=TOPLEVEL, build_dir=self.build,
                                   test_dir=folder, results_xml=str(folder / "results.xml"),
                                   plusargs=[f"+parameters={parameters}", f"+seed={int(seed)}"],
                                   extra_env=environment)
        except (SystemExit, RuntimeError) as error:
            raise ModelError(f"the model run in {folder} stopped: {error}") from None
        print(f"model_{job['kind']}_cpu_s = {cpu_seconds() - before:.1f}", flush=True)

        try:
            tests, failed = get_results(Path(xml))
        except RuntimeError as error:
            raise ModelError(str(error)) from None
        if tests != 1 or failed or not result.is_file():
            raise ModelError(f"the model run in {folder} failed; see the simulator's output above")
        return json.loads(result.read_text())

    def search(self, parameters, seed=1):
        """The trim procedure on the model: the word to store and the floor words of the sixteen passes."""
        word, words, _ = self.searched(parameters, seed)
        return word, words

    def searched(self, parameters, seed=1):
        """The word to store, the floor words and the offset in LSB that each CHOP state's live code carried."""
        found = self.run({"kind": "search"}, parameters, seed)
        if len(found.get("shift", ())) != 2:
            raise ModelError(f"the search returned no offset for each CHOP state: {found!r}")
        return found["word"], found["words"], dict(enumerate(found["shift"]))

    def cycle(self, parameters, word, code, chop=0, order=0, seed=1, live=None):
        """One calibration cycle at a held word: DECISION and FOL of the first and second forms."""
        found, = self.cycles(parameters, [dict(word=word, code=code, chop=chop, order=order, live=live)], seed)
        return found["decision"], found["first"], found["second"]

    def cycles(self, parameters, entries, seed=1):
        """Calibration cycles in one run, each given by word, code, chop, order and live code.

        Each returns DECISION, FOL at the end of the frames that drove the held and the live form, and HLD.
        """
        entries = [dict(entry, live=entry["code"] if entry.get("live") is None else entry["live"]) for entry in entries]
        found = self.run({"kind": "cycle", "cycles": entries}, parameters, seed)["cycles"]
        if len(found) != len(entries):
            raise ModelError(f"the model returned {len(found)} cycles for {len(entries)}")
        return found

    def transfer(self, parameters, word, codes=None, signal="vout", seed=1):
        """VOUT (or FOL) for each code at a held word, one code a frame."""
        codes = list(range(1024)) if codes is None else list(codes)
        levels = self.run({"kind": "transfer", "word": word, "codes": codes, "signal": signal}, parameters, seed)["levels"]
        if len(levels) != len(codes):
            raise ModelError(f"the model returned {len(levels)} levels for {len(codes)} codes")
        return levels

    def sine(self, parameters, word, seed=1):
        """VOUT for 4096 samples of a full-scale sine of 41 cycles."""
        return self.transfer(parameters, word, sine_codes(), "vout", seed)


def cpu_seconds():
    """CPU time of this process and of every child waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

