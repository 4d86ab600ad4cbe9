# ---------------------------------------------------------------------------
# train_case.py      Whole training sequence from reset on one parameter file
# ---------------------------------------------------------------------------
import json
import os

import cocotb

import env
import link

RETRACK_PERIOD = 4096             # ctl_clk800 cycles from the lock to the burst
BURST_POLLS    = 64               # polls of 256 cycles allowed for the burst


@cocotb.test(timeout_time=150, timeout_unit="us")
async def train_byte(dut):
    lanes = int(os.environ.get("TRAIN_LANES", "1"))
    if not 1 <= lanes <= link.LANES:
        raise ValueError(f"{lanes} lanes asked for, the byte has {link.LANES}")
    offsets = tuple(float(value) for value in os.environ.get("TRAIN_OFFSETS", "0 0").split())
    if len(offsets) != 2:
        raise ValueError(f"TRAIN_OFFSETS holds {len(offsets)} values, not the even and odd slicers' offsets")
    bench = env.Bench(dut, seed=int(os.environ.get("TRAIN_SEED", "1")), offsets=[offsets] * link.LANES)
    timeline = []
    watching = bool(os.environ.get("TRAIN_TIMELINE"))
    if watching:
        sequencer = dut.controller.sequencer

        def watch(bench):
            mark = [int(sequencer.step.value), int(sequencer.active.value)]
            if not timeline or timeline[-1][1:] != mark:
                timeline.append([bench.words] + mark)
        bench.hooks.append(watch)

    await bench.start()
    if watching:
        # one retrack burst after the lock
        status = await bench.train(retrack_period=RETRACK_PERIOD, mode=env.RETRACK)
        bursts = 0
        for _ in range(BURST_POLLS):
            await bench.cycles(256)
            bursts = sum(1 for before, after in zip(timeline, timeline[1:])
                         if before[1] == 6 and after[1] == 6 and before[2] == 0 and after[2] == 1)
            if bursts and timeline[-1][2] == 0:
                break
        await bench.write(env.CTRL, 0)
    else:
        status = await bench.train()
    codes = await bench.codes()
    pairs = [codes["vref"][2 * lane:2 * lane + 2] for lane in range(lanes)]
    result = {
        "swing_code": codes["swing"],
        "vref_codes": pairs[0],
        "delay_code": codes["delay"],
        "status": status if status is not None else -1,
        "locked": bool(status is not None and status & env.LOCKED),
        "lanes": pairs,
        "words": bench.words,
        "offsets": list(offsets),
        "timeline": timeline,
    }
    with open(os.environ["TRAIN_OUT"], "w") as out:
        json.dump(result, out, indent=1)
