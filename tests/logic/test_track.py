# ---------------------------------------------------------------------------
# test_track.py      One slicer's vref search on scripted counts
# ---------------------------------------------------------------------------

import pytest

from logic_sim import LogicSimError, run

STEP_LIMIT = 300              # results fed to one search before it must end


def counts_of(passing, flaky=None):
    """Pass verdict of each count: codes in passing pass, a code in flaky
    passes its first count only."""
    flaky = dict.fromkeys(flaky or (), 0)

    def verdict(code):
        if code in flaky:
            flaky[code] += 1
            return flaky[code] == 1
        return code in passing
    return verdict


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge
except ImportError:
    cocotb = None

if cocotb is not None:

    async def start(dut):
        cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
        for name in ("seek", "retrack", "step", "pass", "best_clear", "best_keep", "best_use", "centre",
                     "recentre", "load", "anchor", "follow", "mark", "restore"):
            getattr(dut, name).value = 0
        dut.start.value = 0
        dut.load_code.value = 0
        dut.rst_n.value = 0
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await FallingEdge(dut.clk)

    async def pulse(dut, name):
        getattr(dut, name).value = 1
        await FallingEdge(dut.clk)
        getattr(dut, name).value = 0
        await FallingEdge(dut.clk)

    async def search(dut, verdict, first_pulse="seek", start_code=46):
        """Feed counts until the track is done; (valid, lo, hi, top_open, counts)."""
        dut.start.value = start_code
        await pulse(dut, first_pulse)
        counts = 0
        while not int(dut.done.value):
            assert counts < STEP_LIMIT, "the search did not end"
            getattr(dut, "pass").value = int(verdict(int(dut.code.value)))
            await pulse(dut, "step")
            counts += 1
        return (int(dut.valid.value), int(dut.lo.value), int(dut.hi.value), int(dut.top_open.value), counts)

    @cocotb.test()
    async def interval_past_the_top_behind_a_noisy_edge(dut):
        # code 50 passes once and then fails, as at the edge of a noisy eye
        await start(dut)
        valid, lo, hi, top, _ = await search(dut, counts_of(range(51, 64), flaky=[50]))
        assert (valid, lo, hi, top) == (1, 51, 63, 1)

    @cocotb.test()
    async def interval_below_behind_a_noisy_edge(dut):
        await start(dut)
        valid, lo, hi, top, _ = await search(dut, counts_of(range(12, 42), flaky=[42, 41]))
        assert (valid, lo, hi, top) == (1, 12, 40, 0)

    @cocotb.test()
    async def clean_interval_unchanged(dut):
        await start(dut)
        valid, lo, hi, top, counts = await search(dut, counts_of(range(30, 61)))
        assert (valid, lo, hi, top) == (1, 30, 60, 0)
        assert counts == 1 + 1 + 17 + 1 + 15

    @cocotb.test()
    async def single_pass_in_a_closed_eye_fails(dut):
        await start(dut)
        valid, _, _, _, counts = await search(dut, counts_of([], flaky=[55]))
        assert valid == 0
        assert counts == 64 + 1

    @cocotb.test()
    async def stuck_slicer_fails(dut):
        await start(dut)
        valid, _, _, _, counts = await search(dut, counts_of([]))
        assert valid == 0
        assert counts == 64

    @cocotb.test()
    async def retrack_of_a_shut_interval_fails(dut):
        # a retrack re-measures old edges, so a failed first count there is no seek
        await start(dut)
        valid, lo, hi, _, _ = await search(dut, counts_of([20]))
        assert (valid, lo, hi) == (1, 20, 20)
        valid, _, _, _, counts = await search(dut, counts_of([]), first_pulse="retrack")
        assert valid == 0
        assert counts == 1

    @cocotb.test()
    async def retrack_of_unmoved_edges_takes_two_counts_each(dut):
        await start(dut)
        await search(dut, counts_of(range(20, 41)))
        valid, lo, hi, top, counts = await search(dut, counts_of(range(20, 41)), first_pulse="retrack")
        assert (valid, lo, hi, top) == (1, 20, 40, 0)
        assert counts == 2 + 2

def test_counts_of_flaky_code():
    verdict = counts_of(range(5, 8), flaky=[4])
    assert [verdict(4), verdict(4), verdict(5), verdict(8)] == [True, False, True, False]


def test_vref_track():
    try:
        tests, failures = run("vref_track", "test_track", name="vref_track")
    except LogicSimError as error:
        pytest.fail(str(error))
    assert tests == 7
    assert failures == 0
