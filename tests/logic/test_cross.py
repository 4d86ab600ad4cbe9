# ---------------------------------------------------------------------------
# test_cross.py      Error counts through the freeze-and-read crossing
# ---------------------------------------------------------------------------

import random

import pytest

from logic_sim import LogicSimError, run

LANES = 8
SLICERS = 16


class SerialCheck:
    """The checker's rule on one lane's serial stream: b(n) against
    b(n-12) ^ b(n-14), or a run of more than 7 on the slicer's own bits."""

    def __init__(self):
        self.bits = [0] * 30

    def byte(self, value):
        """Push a byte (bit 0 first) and return (even, odd) error counts."""
        errors = [0, 0]
        for position in range(8):
            bit = (value >> position) & 1
            past = self.bits
            wrong = bit != (past[-12] ^ past[-14])
            own = [bit] + [past[-2 * j] for j in range(1, 8)]
            if len(set(own)) == 1:
                wrong = True
            errors[position & 1] += int(wrong)
            past.append(bit)
            del past[0]
        return errors


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
except ImportError:
    cocotb = None

if cocotb is not None:
    from aldep.prbs import prbs7
    from test_link import Apb

    class Stream:
        """PRBS7 on every lane with bursts of flipped bits, each burst one
        slicer's eight bits of a word."""

        def __init__(self, seed):
            self.random = random.Random(seed)
            self.sequence = [prbs7(127 * 8, 0x45 + lane) for lane in range(LANES)]
            self.position = 0
            self.bursts = 0
            self.pending = [0] * LANES

        def next_q(self):
            value = 0
            for lane in range(LANES):
                bits = self.sequence[lane]
                byte = 0
                for k in range(8):
                    byte |= int(bits[(self.position + k) % len(bits)]) << k
                if self.pending[lane]:
                    byte ^= self.pending[lane]
                    self.pending[lane] = 0
                elif self.random.random() < 0.08:
                    mask = 0x55 if self.random.getrandbits(1) else 0xAA
                    byte ^= mask
                    self.pending[lane] = mask
                    self.bursts += 1
                value |= byte << (8 * lane)
            self.position += 8
            return value

    async def drive(dut, stream):
        while True:
            await FallingEdge(dut.rx_clk1g6)
            dut.rx_q.value = stream.next_q()

    async def reference(dut, counts):
        """Count what the controller should, from the bytes and window it saw."""
        lanes = dut.lanes
        checks = [SerialCheck() for _ in range(LANES)]
        framing = dut.framing
        while True:
            await RisingEdge(dut.rx_clk1g6)
            clear = int(framing.check_clear.value)
            counting = int(framing.check_count.value)
            for lane in range(LANES):
                even, odd = checks[lane].byte(int(lanes[lane].byte_q.value))
                if clear:
                    counts[2 * lane] = counts[2 * lane + 1] = 0
                elif counting:
                    counts[2 * lane] = min(0xFFFF, counts[2 * lane] + even)
                    counts[2 * lane + 1] = min(0xFFFF, counts[2 * lane + 1] + odd)

    async def sideband(dut, delay_cycles=3):
        while True:
            await RisingEdge(dut.ctl_clk800)
            if int(dut.sb_req.value) != int(dut.sb_ack.value):
                await ClockCycles(dut.ctl_clk800, delay_cycles)
                dut.sb_rdata.value = 0
                await ClockCycles(dut.ctl_clk800, 1)
                dut.sb_ack.value = int(dut.sb_req.value)

    @cocotb.test()
    async def bursts_counted_exactly(dut):
        dut.rst_n.value = 0
        dut.rx_q.value = 0
        dut.sb_ack.value = 0
        dut.sb_rdata.value = 0
        apb = Apb(dut)
        cocotb.start_soon(Clock(dut.ctl_clk800, 1262, period_high=631, unit="ps").start())
        await Timer(200, unit="ps")
        cocotb.start_soon(Clock(dut.rx_clk1g6, 625, period_high=312, unit="ps").start())
        stream = Stream(seed=7)
        counts = [0] * SLICERS
        cocotb.start_soon(drive(dut, stream))
        cocotb.start_soon(sideband(dut))
        await Timer(20_000, unit="ps")
        dut.rst_n.value = 1
        cocotb.start_soon(reference(dut, counts))
        await ClockCycles(dut.ctl_clk800, 10)

        for point in range(3):
            await apb.write(0x00, 0x18)
            for _ in range(100):
                await ClockCycles(dut.ctl_clk800, 50)
                if not int(dut.sequencer.active.value):
                    break
            else:
                raise AssertionError("the scan point did not finish")
            read = [await apb.read(0x20 + s) for s in range(SLICERS)]
            dut._log.info("point %d counts %s", point, read)
            assert read == counts, f"point {point}: read {read}, counted {counts}"
            assert min(read) > 0 and max(read) >= 8
            assert await apb.read(0x08) == min(0xFFFF, sum(read))
        assert stream.bursts > 100


def test_serial_check_known_answers():
    from aldep.prbs import prbs7

    bits = prbs7(400, 0x45)
    check = SerialCheck()
    totals = [0, 0]
    for index in range(0, 50):
        value = sum(int(bits[8 * index + k]) << k for k in range(8))
        if index == 30:
            value ^= 0x01
        even, odd = check.byte(value)
        if index >= 8:
            totals[0] += even
            totals[1] += odd
    assert totals == [3, 0]


def test_crossing_counts_exactly():
    try:
        tests, failures = run("ctl_top", "test_cross", name="cross", parameters={"DWELL": 48})
    except LogicSimError as error:
        pytest.fail(str(error))
    assert tests == 1
    assert failures == 0
