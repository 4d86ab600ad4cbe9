# ---------------------------------------------------------------------------
# test_check.py      Per-slicer checker: offsets, stuck slicers, known errors
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from logic_sim import LogicSimError, run

WARM_BYTES = 8
COUNT_BYTES = 64            # 256 bits a slicer
TAPS = {0: (6, 7, 7), 1: (14, 15, 15)}   # recurrence taps and longest run
LATENCY = 4                 # cycles from the last byte to its final count


def slicer_bits(serial, parity):
    return serial[parity::2]


def interleave(even, odd):
    serial = np.empty(even.size + odd.size, dtype=np.uint8)
    serial[0::2] = even
    serial[1::2] = odd
    return serial


def reference_errors(bits, prbs15_mode, first):
    """Errors of one slicer's bits from index first on: mismatch of the
    decimated recurrence or a run longer than the sequence holds."""
    near, far, longest = TAPS[prbs15_mode]
    errors, run_length = 0, 0
    for m in range(len(bits)):
        run_length = run_length + 1 if m and bits[m] == bits[m - 1] else 1
        if m < first:
            continue
        wrong = bits[m] != (bits[m - near] ^ bits[m - far]) or run_length > longest
        errors += int(wrong)
    return errors


def longest_run(bits):
    best = run_length = 1
    for m in range(1, len(bits)):
        run_length = run_length + 1 if bits[m] == bits[m - 1] else 1
        best = max(best, run_length)
    return best


def isolated_flips(bits, places, flip_from=None):
    """Flip bits at places (only those equal to flip_from, if given)."""
    bits = bits.copy()
    flipped = []
    for place in places:
        if flip_from is None or bits[place] == flip_from:
            bits[place] ^= 1
            flipped.append(place)
    return bits, flipped


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge
except ImportError:
    cocotb = None

if cocotb is not None:
    from aldep.prbs import prbs7, prbs15

    SERIAL_BITS = 8 * (WARM_BYTES + COUNT_BYTES)
    FIRST = 4 * WARM_BYTES       # first counted bit of each slicer

    async def start(dut):
        cocotb.start_soon(Clock(dut.clk, 626, unit="ps").start())
        dut.rst_n.value = 0
        dut.byte_q.value = 0
        dut.prbs15.value = 0
        dut.level.value = 0
        dut.clear.value = 0
        dut.count_en.value = 0
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    async def count(dut, serial, prbs15_mode=0, level=0):
        """Feed the stream, count over its last COUNT_BYTES bytes, and return
        (even, odd) counts."""
        dut.prbs15.value = prbs15_mode
        dut.level.value = level
        for index in range(len(serial) // 8):
            byte = sum(int(serial[8 * index + bit]) << bit for bit in range(8))
            dut.byte_q.value = byte
            dut.clear.value = int(index == WARM_BYTES - 1)
            dut.count_en.value = int(index >= WARM_BYTES)
            await FallingEdge(dut.clk)
        dut.count_en.value = 0
        for _ in range(LATENCY):
            await FallingEdge(dut.clk)
        return int(dut.count_even.value), int(dut.count_odd.value)

    def serial_prbs(prbs15_mode):
        return prbs15(SERIAL_BITS, 0x4155) if prbs15_mode else prbs7(SERIAL_BITS, 0x45)

    @cocotb.test()
    async def clean_streams_count_nothing(dut):
        await start(dut)
        for mode in (0, 1):
            assert await count(dut, serial_prbs(mode), mode) == (0, 0)

    @cocotb.test()
    async def known_errors_count_three_each(dut):
        await start(dut)
        for mode in (0, 1):
            serial = serial_prbs(mode)
            even, odd = slicer_bits(serial, 0), slicer_bits(serial, 1)
            even, flipped = isolated_flips(even, range(FIRST + 20, len(even) - 20, 40))
            assert longest_run(even[FIRST:]) <= TAPS[mode][2]
            # each flip is wrong itself and spoils the two bits that use it as a tap
            assert await count(dut, interleave(even, odd), mode) == (3 * len(flipped), 0)

    @cocotb.test()
    async def opposite_offsets_seen_per_slicer(dut):
        await start(dut)
        serial = serial_prbs(0)
        even, odd = slicer_bits(serial, 0), slicer_bits(serial, 1)
        # even reads some zeros as ones, odd some ones as zeros
        even, raised = isolated_flips(even, range(FIRST + 10, len(even) - 20, 37), flip_from=0)
        odd, lowered = isolated_flips(odd, range(FIRST + 15, len(odd) - 20, 53), flip_from=1)
        assert len(raised) != len(lowered)
        got = await count(dut, interleave(even, odd), 0)
        expected = (reference_errors(even, 0, FIRST), reference_errors(odd, 0, FIRST))
        assert got == expected
        assert got == (3 * len(raised), 3 * len(lowered))

        # the same offsets swapped between the slicers
        got = await count(dut, interleave(odd, even), 0)
        assert got == (3 * len(lowered), 3 * len(raised))

    @cocotb.test()
    async def stuck_slicer_never_passes(dut):
        await start(dut)
        counted = 4 * COUNT_BYTES
        for mode in (0, 1):
            serial = serial_prbs(mode)
            odd = slicer_bits(serial, 1)
            for level in (0, 1):
                stuck = np.full(len(odd), level, dtype=np.uint8)
                assert await count(dut, interleave(stuck, odd), mode) == (counted, 0)
                assert await count(dut, interleave(odd, stuck), mode) == (0, counted)

    @cocotb.test()
    async def level_mode_counts_ones(dut):
        await start(dut)
        even = np.zeros(SERIAL_BITS // 2, dtype=np.uint8)
        odd = np.ones(SERIAL_BITS // 2, dtype=np.uint8)
        even[FIRST::5] = 1
        expected_even = int(np.count_nonzero(even[FIRST:]))
        assert await count(dut, interleave(even, odd), 0, level=1) == (expected_even, 4 * COUNT_BYTES)

    @cocotb.test()
    async def count_saturates(dut):
        await start(dut)
        dut.byte_q.value = 0xFF
        dut.prbs15.value = 0
        dut.level.value = 0
        dut.clear.value = 1
        await FallingEdge(dut.clk)
        dut.clear.value = 0
        dut.count_en.value = 1
        for _ in range(65536 // 4 + 8):
            await FallingEdge(dut.clk)
        dut.count_en.value = 0
        for _ in range(LATENCY):
            await FallingEdge(dut.clk)
        assert (int(dut.count_even.value), int(dut.count_odd.value)) == (0xFFFF, 0xFFFF)


def test_reference_errors_known_answers():
    from aldep.prbs import prbs7

    even = prbs7(400, 0x45)[0::2]
    assert reference_errors(even, 0, 20) == 0
    hit = even.copy()
    hit[100] ^= 1
    assert reference_errors(hit, 0, 20) == 3
    assert reference_errors(np.zeros(100, dtype=np.uint8), 0, 20) == 80
    assert longest_run(np.array([0, 1, 1, 1, 0])) == 3


def test_prbs_check():
    try:
        tests, failures = run("prbs_check", "test_check", name="prbs_check")
    except LogicSimError as error:
        pytest.fail(str(error))
    assert tests == 6
    assert failures == 0
