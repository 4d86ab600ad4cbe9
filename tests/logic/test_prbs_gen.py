# ---------------------------------------------------------------------------
# test_prbs_gen.py   PRBS generator against the model's sequences
# ---------------------------------------------------------------------------

import os

import numpy as np
import pytest

from logic_sim import LogicSimError, run

# agreed seeds of lanes 0 to 7, as typed in the package
SEEDS7 = [0x45, 0x4C, 0x53, 0x5A, 0x41, 0x48, 0x4F, 0x56]
SEEDS15 = [0x4155, 0x4426, 0x46F7, 0x49C8, 0x4C99, 0x4F6A, 0x523B, 0x550C]
LANE = 3
WORDS = 24


def words_to_bits(words):
    return np.array([(word >> bit) & 1 for word in words for bit in range(16)], dtype=np.uint8)


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge
except ImportError:
    cocotb = None

if cocotb is not None:
    from aldep.prbs import prbs7, prbs15

    async def collect(dut, prbs15_mode):
        dut.prbs15.value = prbs15_mode
        dut.restart.value = 1
        dut.advance.value = 0
        await FallingEdge(dut.clk)
        dut.restart.value = 0
        dut.advance.value = 1
        words = []
        for _ in range(WORDS):
            await RisingEdge(dut.clk)
            words.append(int(dut.word.value))
            await FallingEdge(dut.clk)
        return words

    @cocotb.test()
    async def sequences_match_model(dut):
        cocotb.start_soon(Clock(dut.clk, 1250, unit="ps").start())
        dut.rst_n.value = 0
        dut.prbs15.value = 0
        dut.restart.value = 0
        dut.advance.value = 0
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

        got7 = words_to_bits(await collect(dut, 0))
        assert np.array_equal(got7, prbs7(16 * WORDS, SEEDS7[LANE]))
        got15 = words_to_bits(await collect(dut, 1))
        assert np.array_equal(got15, prbs15(16 * WORDS, SEEDS15[LANE]))

        # the generator holds its word while not advanced
        dut.advance.value = 0
        held = int(dut.word.value)
        for _ in range(3):
            await FallingEdge(dut.clk)
        assert int(dut.word.value) == held


def test_first_bit_after_restart_is_one():
    from aldep.prbs import prbs7, prbs15

    for seed7, seed15 in zip(SEEDS7, SEEDS15):
        assert prbs7(1, seed7)[0] == 1
        assert prbs15(1, seed15)[0] == 1
    assert len(set(SEEDS7)) == 8 and len(set(SEEDS15)) == 8


def test_prbs_gen_matches_model():
    try:
        tests, failures = run(
            "prbs_gen", "test_prbs_gen", name="prbs_gen",
            parameters={"SEED7": SEEDS7[LANE], "SEED15": SEEDS15[LANE]},
        )
    except LogicSimError as error:
        pytest.fail(str(error))
    assert failures == 0
