# ---------------------------------------------------------------------------
# env.py             Clocks, register port and model loop of the bench
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import link
import plan
import results
from aldep.lanemodel import LaneModel

ROOT = Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------------------
# clocks, ps
# ---------------------------------------------------------------------------
TX_PERIOD  = 1250
RX_PERIOD  = 625
RX_HIGH    = 312            # the 1 ps grid splits 625 ps unevenly; only rising edges are used
RX_PHASE   = 200            # strobe-derived clock after the device's edges
CTL_PERIOD = 1254           # free-running, so the crossings see every phase
CTL_PHASE  = 437

# Words a lane decides per model call, which is also the lanes' latency in
# words. With the gaskets it must stay below the 16 cycles the controller
# lets a new code settle, or a count window sees words of the old code.
BATCH      = 12

# ---------------------------------------------------------------------------
# registers
# ---------------------------------------------------------------------------
CTRL, STATUS, SWING_CODE, DELAY_CODE = 0x00, 0x01, 0x02, 0x03
RETRACK_PERIOD, TIMEOUT              = 0x04, 0x05
SCAN_DELAY, SCAN_VREF, SCAN_COUNT    = 0x06, 0x07, 0x08
MODE, WINDOW, WORD_COUNT             = 0x09, 0x0A, 0x0B
VREF_CODE, ERR_COUNT                 = 0x10, 0x20

START, RETRACK, PRBS15, EMPHASIS, SCAN, KEEP_SWING = 1, 2, 4, 8, 16, 32
DONE, LOCKED, FLAG_LOW, FLAG_HIGH, TIMED_OUT       = 1, 2, 4, 8, 128
CHECK, CHECK15, FREEZE, SCAN_HOLD                  = 1, 2, 4, 8
CHECKING, FROZEN, POINT_READY, SCAN_HELD           = 0x100, 0x200, 0x400, 0x800


def status_step(status):
    return (status >> 4) & 7


def params_path():
    return Path(os.environ.get("LOGIC_PARAMS", ROOT / plan.PARAMS))


def ss_params_path():
    return Path(os.environ.get("LOGIC_PARAMS_SS", ROOT / plan.SS_PARAMS))


def noise_params_path():
    return Path(os.environ.get("LOGIC_PARAMS_NOISE", ROOT / plan.NOISE_PARAMS))


_models = {}


def load_model(path=None):
    """The lane model of a parameter file, one instance a run.

    The model keeps its per-delay tables once built, so every case shares
    one instance instead of building them again.
    """
    path = Path(path or params_path()).resolve()
    if path not in _models:
        _models[path] = LaneModel.load(path)
    return _models[path]


def record(line):
    """Append a verdict to the bench's results file, and print it."""
    path = os.environ.get("LOGIC_RESULTS")
    print(line, flush=True)
    if path:
        results.append(path, line)


class Bench:
    """The joined tops with the byte's model closed around them."""

    def __init__(self, dut, seed, offsets=None, model=None, skews=None):
        self.dut    = dut
        self.model  = model or load_model()
        self.byte   = link.Byte(self.model, seed, offsets, batch=BATCH, skews=skews)
        self.rng    = np.random.default_rng([seed, 99])
        self.words  = 0                   # exchanges made
        self.sent   = []                  # user words taken by the device
        self.taken  = []                  # user words delivered by the controller
        self.user   = False
        self.pauses = 0                   # falls of tx_ready while user words flow
        self.hooks  = []                  # called after every exchange

    # -----------------------------------------------------------------------
    # start-up
    # -----------------------------------------------------------------------
    async def start(self, cal_offset=0.0, rcal_scale=1.0):
        dut = self.dut
        dut.rst_n.value    = 0
        dut.tx_word.value  = 0
        dut.rx_next.value  = (1 << 128) - 1
        dut.psel.value     = 0
        dut.penable.value  = 0
        dut.pwrite.value   = 0
        dut.paddr.value    = 0
        dut.pwdata.value   = 0
        dut.sb_hold.value  = 0
        self.set_comparator(cal_offset, rcal_scale)

        Clock(dut.tx_clk800, TX_PERIOD, unit="ps", impl="gpi").start()
        Clock(dut.tx_clk1g6, RX_PERIOD, period_high=RX_HIGH, unit="ps", impl="gpi").start()
        await Timer(RX_PHASE, unit="ps")
        Clock(dut.rx_clk1g6, RX_PERIOD, period_high=RX_HIGH, unit="ps", impl="gpi").start()
        await Timer(CTL_PHASE - RX_PHASE, unit="ps")
        Clock(dut.ctl_clk800, CTL_PERIOD, unit="ps", impl="gpi").start()

        await Timer(8 * TX_PERIOD, unit="ps")
        dut.rst_n.value = 1
        await Timer(8 * TX_PERIOD, unit="ps")
        cocotb.start_soon(self._exchange())

    def set_comparator(self, offset=0.0, rcal_scale=1.0):
        """Comparator table: q of {swap, replica code, half} from the model."""
        table = 0
        for swap in (0, 1):
            for half_code in range(256):
                if self.model.cal_q(half_code, swap, offset=offset, rcal_scale=rcal_scale):
                    table |= 1 << (256 * swap + half_code)
        self.dut.cal_table.value = table

    # -----------------------------------------------------------------------
    # model loop, one word of every lane per tx_clk800 cycle
    # -----------------------------------------------------------------------
    async def _exchange(self):
        dut = self.dut
        ready_before = 0
        word = 0
        while True:
            await FallingEdge(dut.tx_clk800)
            sent  = int(dut.tx_words.value)
            codes = int(dut.vref_code.value)
            delay = int(dut.delay_applied.value)
            received = self.byte.exchange(sent, codes, delay)
            dut.rx_next.value = received
            self.words += 1

            # user words: the one driven is taken at the next edge if ready
            if self.user:
                if ready_before:
                    self.sent.append(word)
                    word = int.from_bytes(self.rng.bytes(16), "little")
                    dut.tx_word.value = word
                ready = int(dut.tx_ready.value)
                self.pauses += ready_before and not ready
                ready_before = ready
                count = int(dut.user_count.value)
                if count != len(self.taken):
                    if count != len(self.taken) + 1:
                        raise RuntimeError(f"{count - len(self.taken)} user words in one word time")
                    self.taken.append(int(dut.user_word.value))
            for hook in list(self.hooks):
                hook(self)

    # -----------------------------------------------------------------------
    # register port
    # -----------------------------------------------------------------------
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ctl_clk800)
        dut.psel.value    = 1
        dut.pwrite.value  = 1
        dut.paddr.value   = address
        dut.pwdata.value  = data
        dut.penable.value = 0
        await RisingEdge(dut.ctl_clk800)
        dut.penable.value = 1
        await RisingEdge(dut.ctl_clk800)
        dut.psel.value    = 0
        dut.penable.value = 0
        dut.pwrite.value  = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ctl_clk800)
        dut.psel.value    = 1
        dut.pwrite.value  = 0
        dut.paddr.value   = address
        dut.penable.value = 0
        await RisingEdge(dut.ctl_clk800)
        dut.penable.value = 1
        await FallingEdge(dut.ctl_clk800)
        value = int(dut.prdata.value)
        await RisingEdge(dut.ctl_clk800)
        dut.psel.value    = 0
        dut.penable.value = 0
        return value

    async def reset(self):
        """Hold both tops in reset for a few cycles; the lanes keep their state."""
        self.dut.rst_n.value = 0
        await self.cycles(8)
        self.dut.rst_n.value = 1
        await self.cycles(8)

    async def cycles(self, count):
        await Timer(count * CTL_PERIOD, unit="ps")

    # -----------------------------------------------------------------------
    # training
    # -----------------------------------------------------------------------
    async def train(self, timeout=0xFFFF, retrack_period=0, mode=0, limit=60000, poll=256):
        """Start the sequence and wait until it is done or stopped; returns STATUS."""
        await self.write(TIMEOUT, timeout)
        await self.write(RETRACK_PERIOD, retrack_period)
        await self.write(CTRL, START | mode)
        return await self.wait_status(lambda s: s & DONE or status_step(s), limit, poll)

    async def wait_status(self, finished, limit, poll=256):
        """Poll STATUS until finished(status); None after limit ctl cycles."""
        waited = 0
        while waited < limit:
            await self.cycles(poll)
            waited += poll
            status = await self.read(STATUS)
            if finished(status):
                return status
        return None

    async def codes(self):
        """Trained codes read through the register port."""
        return {"swing": await self.read(SWING_CODE),
                "delay": await self.read(DELAY_CODE),
                "vref": [await self.read(VREF_CODE + s) for s in range(2 * len(self.byte.lanes))]}

    async def error_counts(self):
        return [await self.read(ERR_COUNT + s) for s in range(2 * len(self.byte.lanes))]

    async def word_count(self):
        """WORD_COUNT's three registers as one number."""
        parts = [await self.read(WORD_COUNT + k) for k in range(3)]
        return sum(part << (16 * k) for k, part in enumerate(parts))
