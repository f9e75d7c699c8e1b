"""Model testbench in cocotb"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.simtime import get_sim_time

from redac import calibrate

PERIOD_NS = 100
CLOCKS = 20
READ_FOL = 19.4
READ_VOUT = 10.4
READ_DONE = 0.4
READY_FRAMES = 4


class ModelTester:
    """The model's pins, driven one frame at a time.

    Between frames the testbench waits at the falling edge in clock 19, so that the inputs it sets there
    are sampled by the rising edge that starts the next frame.
    """

    def __init__(self, dut):
        self.dut = dut

    async def start(self):
        dut = self.dut
        for name in ("code", "trim", "calibrate", "chop", "order"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

        # The logic leaves reset in clock 19, so frame 0 starts at the next rising edge.
        for _ in range(CLOCKS):
            await FallingEdge(dut.clk)

    async def frame(self, code=0, calibrate=0, chop=0, order=0, reads=()):
        """One frame with these inputs sampled at its start; reads are (clock position, signal) pairs."""
        dut = self.dut
        dut.code.value = code
        dut.calibrate.value = calibrate
        dut.chop.value = chop
        dut.order.value = order
        await RisingEdge(dut.clk)
        start = get_sim_time("ns")

        found = [None] * len(reads)
        for index in sorted(range(len(reads)), key=lambda index: reads[index][0]):
            position, name = reads[index]
            wait = start + position * PERIOD_NS - get_sim_time("ns")
            if wait > 0:
                await Timer(wait, "ns")
            found[index] = signal(dut, name)
        wait = start + (CLOCKS - 1) * PERIOD_NS - get_sim_time("ns")
        if wait > 0:
            await Timer(wait, "ns")
        await FallingEdge(dut.clk)
        return found

    async def hold_word(self, word):
        """Set TRIM and run idle frames until READY shows the new table built."""
        self.dut.trim.value = word
        for _ in range(READY_FRAMES):
            ready, = await self.frame(reads=[(READ_FOL, "ready")])
            if ready:
                return
        raise RuntimeError(f"READY stayed low for {READY_FRAMES} frames after TRIM changed to {word}")

    async def cycle(self, code, chop, order, live=None):
        """One calibration cycle; returns DECISION, FOL at the end of the frames that drove each form, and HLD.

        The logic loads CODE at every frame edge, so the frame that samples CALIBRATE converts the held
        form of the code present then, and the next frame converts the live form of the code present at
        its own start. The live code therefore goes on CODE from the second frame on.
        """
        live = code if live is None else live
        await self.frame(code, 1, chop, order)
        first, = await self.frame(live, 0, chop, order, reads=[(READ_FOL, "fol")])
        second, held = await self.frame(live, 0, chop, order, reads=[(READ_FOL, "fol"), (READ_FOL, "hld")])
        done, decision = await self.frame(live, 0, chop, order, reads=[(READ_DONE, "done"), (READ_DONE, "decision")])
        if not done:
            raise RuntimeError(f"DONE stayed low after a calibration cycle of code {code}")
        return decision, first, second, held

    async def transfer(self, codes, name):
        """The signal read at the same point of the frame for each code, one code a frame.

        A code sampled at the start of frame n is driven in frame n+1 and held on VOUT through frame n+2,
        so VOUT is read two frames and FOL one frame after the code is sampled.
        """
        delay, position = (2, READ_VOUT) if name == "vout" else (1, READ_FOL)
        levels = []
        padded = list(codes) + [codes[-1]] * delay
        for index, code in enumerate(padded):
            value, = await self.frame(code, reads=[(position, name)])
            if index >= delay:
                levels.append(value)
        return levels


def signal(dut, name):
    value = getattr(dut, name).value
    if isinstance(value, float):
        return value
    if not value.is_resolvable:
        raise RuntimeError(f"{name} is {value} in the model")
    return int(value)


class BlockingTester:
    """Blocking calls on the model, for the trim procedure running in a thread of its own."""

    def __init__(self, tester):
        self.tester = tester

    def set_trim(self, word):
        resume(self.tester.hold_word)(word)

    def calibration(self, code, chop, order, live=None):
        return resume(self.tester.cycle)(code, chop, order, live)[0]


@cocotb.test()
async def run_job(dut):
    """Run the job named by REDAC_JOB and write its result beside it."""
    path = os.environ.get("REDAC_JOB")
    if not path:
        raise RuntimeError("REDAC_JOB is not set")
    with open(path) as source:
        job = json.load(source)
    tester = ModelTester(dut)
    await tester.start()

    result = {}
    if job["kind"] == "search":
        word, words, shift = await bridge(calibrate.search)(BlockingTester(tester))
        result = {"word": word, "words": words, "shift": [shift[chop] for chop in calibrate.CHOPS]}
    elif job["kind"] == "cycle":
        result = {"cycles": []}
        word = None
        for entry in job["cycles"]:
            if entry["word"] != word:
                word = entry["word"]
                await tester.hold_word(word)
            decision, first, second, held = await tester.cycle(entry["code"], entry.get("chop", 0),
                                                               entry.get("order", 0), entry.get("live"))
            result["cycles"].append({"decision": decision, "first": first, "second": second, "held": held})
    elif job["kind"] == "transfer":
        await tester.hold_word(job["word"])
        result = {"levels": await tester.transfer(job["codes"], job.get("signal", "vout"))}
    else:
        raise RuntimeError(f"unknown job {job['kind']!r}")

    with open(job["result"], "w") as target:
        json.dump(result, target)
