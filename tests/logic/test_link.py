# ---------------------------------------------------------------------------
# test_link.py       Training, user words and retrack over a lane stand-in
# ---------------------------------------------------------------------------

import random

import pytest

from logic_sim import HERE, LogicSimError, run

LANES = 8
SLICERS = 16
LATENCY_BITS = 21           # serial bits from tx_d to rx_q
INNER_HIGH, INNER_LOW = 58, 34   # vref codes of the eye's inner levels
SETTLED_HIGH, SETTLED_LOW = 84, 9
WINDOW = (40, 92)           # passing strobe delay codes of the byte


class Eye:
    """Decisions of sixteen slicers on a byte with an eye whose inner levels,
    settled levels and delay window are given in vref and delay codes. A
    level is settled after three equal bits."""

    def __init__(self, offsets, window=WINDOW, skew=None, seed=1, latency=LATENCY_BITS):
        self.latency = latency
        self.width = latency + 16
        self.offsets = list(offsets)
        self.window = window
        self.skew = skew or [0] * SLICERS
        self.random = random.Random(seed)
        self.streams = [0] * LANES
        self.shift = 0
        self.tables = [None] * SLICERS

    def set_codes(self, vrefs, delay):
        """Decision of each slicer for each window of three earlier bits and
        the sampled bit (bit 3), or None where the delay misses the window."""
        low, high = self.window
        delay -= self.shift
        for slicer in range(SLICERS):
            if not (low + self.skew[slicer] <= delay <= high + self.skew[slicer]):
                self.tables[slicer] = None
                continue
            threshold = vrefs[slicer] + self.offsets[slicer]
            table = []
            for window in range(16):
                bit, earlier = window >> 3, window & 7
                settled = earlier == (7 if bit else 0)
                level = (SETTLED_HIGH if settled else INNER_HIGH) if bit else (SETTLED_LOW if settled else INNER_LOW)
                table.append(int(level > threshold))
            self.tables[slicer] = table

    def byte(self, lane, sent):
        """Take the lane's next sent byte (bit 0 first) and return the byte
        that the slicers decide, q0 first."""
        stream = (self.streams[lane] >> 8) | (sent << (self.width - 8))
        self.streams[lane] = stream
        even, odd = self.tables[2 * lane], self.tables[2 * lane + 1]
        first = self.width - 8 - self.latency - 3
        out = 0
        for position in range(8):
            table = odd if position & 1 else even
            window = (stream >> (first + position)) & 15
            bit = table[window] if table is not None else self.random.getrandbits(1)
            out |= bit << position
        return out

    def expected_vref(self, slicer):
        """Centre of the passing vref interval, or the range rule's code."""
        low = INNER_LOW - self.offsets[slicer]
        high = INNER_HIGH - 1 - self.offsets[slicer]
        if high >= 63:
            return min(63, 46 - self.offsets[slicer])
        return (low + high) // 2


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
except ImportError:
    cocotb = None

if cocotb is not None:

    class Apb:
        def __init__(self, dut):
            self.dut = dut
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            dut.paddr.value = 0
            dut.pwdata.value = 0

        async def access(self, address, data=None):
            dut = self.dut
            await FallingEdge(dut.ctl_clk800)
            dut.psel.value = 1
            dut.pwrite.value = int(data is not None)
            dut.paddr.value = address
            dut.pwdata.value = data or 0
            await FallingEdge(dut.ctl_clk800)
            dut.penable.value = 1
            await FallingEdge(dut.ctl_clk800)
            value = int(dut.prdata.value)
            error = int(dut.pslverr.value)
            dut.psel.value = 0
            dut.penable.value = 0
            assert not error, f"register {address:#x} answered with an error"
            return value

        async def write(self, address, data):
            await self.access(address, data)

        async def read(self, address):
            return await self.access(address)

    async def lane(dut, eye):
        # codes are read every eighth cycle, well inside their settling time
        cycle = 0
        while True:
            await RisingEdge(dut.tx_clk1g6)
            if cycle % 8 == 0:
                vref = int(dut.vref_code.value)
                eye.set_codes([(vref >> (6 * s)) & 63 for s in range(SLICERS)], int(dut.dly_code.value))
            cycle += 1
            sent = int(dut.tx_d.value)
            rx = 0
            for number in range(LANES):
                rx |= eye.byte(number, (sent >> (8 * number)) & 255) << (8 * number)
            dut.rx_q.value = rx

    async def comparator(dut, target):
        """cal_cmp: zq above the tap while the replica's half-step code is
        below target, inverted when the inputs are swapped."""
        device = dut.device
        while True:
            await FallingEdge(dut.tx_clk800)
            half_code = 2 * int(device.rep_code.value) + int(device.rep_half.value)
            dut.cmp_q.value = int(half_code < target) ^ int(device.cmp_swap.value)

    class User:
        """User words in, user words out, each lane a count."""

        def __init__(self, dut):
            self.dut = dut
            self.sent = 0
            self.received = []
            self.pauses = 0
            self.pause_words = []

        def word(self, count):
            return sum(((count * 8 + number) & 0xFFFF) << (16 * number) for number in range(LANES))

        async def send(self):
            dut = self.dut
            dut.tx_word.value = self.word(0)
            ready = 0
            while True:
                await RisingEdge(dut.tx_clk800)
                if ready and not int(dut.tx_ready.value):
                    self.pauses += 1
                    self.pause_words.append(0)
                ready = int(dut.tx_ready.value)
                if not ready and self.pause_words:
                    self.pause_words[-1] += 1
                if ready:
                    self.sent += 1
                    dut.tx_word.value = self.word(self.sent)

        async def receive(self):
            dut = self.dut
            while True:
                await RisingEdge(dut.rx_clk1g6)
                if int(dut.rx_valid.value):
                    self.received.append(int(dut.rx_word.value))

    async def start(dut, eye, target=113):
        cocotb.start_soon(Clock(dut.tx_clk800, 1250, period_high=625, unit="ps").start())
        cocotb.start_soon(Clock(dut.tx_clk1g6, 625, period_high=312, unit="ps").start())
        cocotb.start_soon(Clock(dut.ctl_clk800, 1262, period_high=631, unit="ps").start())
        dut.rst_n.value = 0
        dut.rx_q.value = 0
        dut.cmp_q.value = 0
        dut.tx_word.value = 0
        apb = Apb(dut)
        await Timer(300, unit="ps")
        cocotb.start_soon(Clock(dut.rx_clk1g6, 625, period_high=312, unit="ps").start())
        cocotb.start_soon(lane(dut, eye))
        cocotb.start_soon(comparator(dut, target))
        await Timer(20_000, unit="ps")
        dut.rst_n.value = 1
        await ClockCycles(dut.ctl_clk800, 8)
        return apb

    async def train(dut, apb, control=0x08, limit=400_000):
        await apb.write(0x00, control | 0x01)
        for _ in range(limit // 200):
            await ClockCycles(dut.ctl_clk800, 200)
            status = await apb.read(0x01)
            if status & 0x01 or status & 0x70:
                return status
        raise AssertionError("training did not finish")

    async def codes(apb):
        delay = await apb.read(0x03)
        vrefs = [await apb.read(0x10 + s) for s in range(SLICERS)]
        return delay, vrefs

    OFFSETS = [0, 3, -2, 5, -4, 1, 2, -3, 4, -1, -14, 0, 6, -5, 2, -2]

    @cocotb.test()
    async def trains_and_carries_user_words(dut):
        eye = Eye(OFFSETS, skew=[0, 1, -1, 2, 0, 0, 1, 0, -2, 0, 0, 1, 0, 0, -1, 0])
        apb = await start(dut, eye)
        user = User(dut)
        cocotb.start_soon(user.send())
        cocotb.start_soon(user.receive())
        status = await train(dut, apb)
        delay, vrefs = await codes(apb)
        dut._log.info("status %#x delay %d vrefs %s", status, delay, vrefs)
        assert status & 0x03 == 0x03, f"status {status:#x}"
        assert await apb.read(0x02) in (112, 113)

        # delay at the centre of the window common to all slicers
        low = WINDOW[0] + max(eye.skew)
        high = WINDOW[1] + min(eye.skew)
        assert abs(delay - (low + high) / 2) <= 1
        for slicer in range(SLICERS):
            assert abs(vrefs[slicer] - eye.expected_vref(slicer)) <= 1, f"slicer {slicer}"

        # user words arrive once each, in order, from the first
        await ClockCycles(dut.ctl_clk800, 600)
        assert len(user.received) > 300
        for index, word in enumerate(user.received):
            assert word == user.word(index), f"word {index}"

        # a retrack during user traffic, after the eye has moved
        eye.shift = 6
        eye.offsets = [offset + 1 for offset in eye.offsets]
        await apb.write(0x04, 300)
        await apb.write(0x00, 0x0A)
        await ClockCycles(dut.ctl_clk800, 3000)
        await apb.write(0x00, 0x08)
        while int(dut.controller.sequencer.active.value):
            await ClockCycles(dut.ctl_clk800, 50)
        await ClockCycles(dut.ctl_clk800, 200)
        status = await apb.read(0x01)
        dut._log.info("user pauses %d, words each %s", user.pauses, user.pause_words)
        assert user.pauses >= 2
        pauses = user.pauses
        delay, vrefs = await codes(apb)
        dut._log.info("after retrack: status %#x delay %d vrefs %s", status, delay, vrefs)
        assert status & 0x03 == 0x03
        assert abs(delay - ((low + high) / 2 + eye.shift)) <= 1
        for slicer in range(SLICERS):
            assert abs(vrefs[slicer] - eye.expected_vref(slicer)) <= 1, f"slicer {slicer}"
        for index, word in enumerate(user.received):
            assert word == user.word(index), f"word {index} after retrack"
        assert len(user.received) > 1500
        assert user.sent - len(user.received) < 64

        # one scan point outside the window, taken in a burst during user traffic
        await apb.write(0x06, 10)
        await apb.write(0x07, 30)
        await apb.write(0x00, 0x18)
        await ClockCycles(dut.ctl_clk800, 20)
        while int(dut.controller.sequencer.active.value):
            await ClockCycles(dut.ctl_clk800, 50)
        await ClockCycles(dut.ctl_clk800, 400)
        counts = [await apb.read(0x20 + s) for s in range(SLICERS)]
        dut._log.info("scan point counts %s", counts)
        assert min(counts) > 0
        assert await apb.read(0x08) == min(0xFFFF, sum(counts))
        assert await codes(apb) == (delay, vrefs)
        assert await apb.read(0x01) & 0x03 == 0x03
        for index, word in enumerate(user.received):
            assert word == user.word(index), f"word {index} after the scan"
        assert user.pauses == pauses + 1


    async def count_burst(dut):
        """Count windows and ctl cycles of the next retrack burst."""
        windows, cycles, running = 0, 0, 0
        while not int(dut.controller.sequencer.active.value):
            await RisingEdge(dut.ctl_clk800)
        while int(dut.controller.sequencer.active.value):
            opened = int(dut.controller.training.meas_run.value)
            windows += opened and not running
            running = opened
            cycles += 1
            await RisingEdge(dut.ctl_clk800)
        return windows, cycles

    async def burst(dut, apb):
        """One retrack burst: (count windows, ctl cycles)."""
        counting = cocotb.start_soon(count_burst(dut))
        await apb.write(0x04, 100)
        await apb.write(0x00, 0x0A)
        while not int(dut.controller.sequencer.active.value):
            await RisingEdge(dut.ctl_clk800)
        await apb.write(0x00, 0x08)
        return await counting

    @cocotb.test()
    async def retrack_windows_of_unmoved_and_moved_edges(dut):
        # Unmoved edges cost two counts each: both delay edges, then both vref
        # edges of every slicer side by side. Edges moved by 8 codes take the
        # last edge, its outward neighbour, strides of 4 and two halvings.
        eye = Eye(OFFSETS)
        apb = await start(dut, eye)
        status = await train(dut, apb)
        assert status & 0x03 == 0x03, f"status {status:#x}"
        delay, vrefs = await codes(apb)
        windows, cycles = await burst(dut, apb)
        dut._log.info("unmoved eye: %d windows, %d cycles", windows, cycles)
        assert windows == 2 + 2 + 4
        assert await codes(apb) == (delay, vrefs)

        eye.shift = 8
        windows, cycles = await burst(dut, apb)
        dut._log.info("eye moved by 8 codes: %d windows, %d cycles", windows, cycles)
        assert windows == 6 + 6 + 4
        assert await apb.read(0x01) & 0x03 == 0x03
        assert await codes(apb) == (delay + 8, vrefs)

    @cocotb.test()
    async def trains_with_window_at_code_zero(dut):
        # part of the window lies below code 0, and another word slip
        eye = Eye([-o for o in OFFSETS], window=(-20, 30), latency=26, seed=3)
        apb = await start(dut, eye)
        status = await train(dut, apb)
        delay, vrefs = await codes(apb)
        dut._log.info("status %#x delay %d vrefs %s slips %s", status, delay, vrefs,
                      hex(int(dut.controller.training.slip.value)))
        assert status & 0x03 == 0x03, f"status {status:#x}"
        assert abs(delay - 15) <= 1
        for slicer in range(SLICERS):
            assert abs(vrefs[slicer] - eye.expected_vref(slicer)) <= 1, f"slicer {slicer}"

    @cocotb.test()
    async def calibration_out_of_range_stops(dut):
        # the reference beyond either end of the replica's range
        for target, flag in ((4000, 0x08), (0, 0x04)):
            apb = await start(dut, Eye(OFFSETS), target=target)
            status = await train(dut, apb, limit=20_000)
            dut._log.info("target %d status %#x", target, status)
            assert status == 0x10 | flag

    @cocotb.test()
    async def step_time_out_stops(dut):
        apb = await start(dut, Eye(OFFSETS))
        await apb.write(0x05, 1500)
        status = await train(dut, apb, limit=20_000)
        dut._log.info("status %#x", status)
        assert status == 0x80 | (2 << 4)
        assert await apb.read(0x05) == 1500


def test_eye_expected_vref():
    eye = Eye([0] * 15 + [-14])
    assert eye.expected_vref(0) == 45
    assert eye.expected_vref(15) == 60


def test_link_training():
    try:
        tests, failures = run(
            "link_tb", "test_link", name="link",
            extra_sources=[HERE / "link_tb.sv"],
        )
    except LogicSimError as error:
        pytest.fail(str(error))
    assert failures == 0
