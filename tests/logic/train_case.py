# ---------------------------------------------------------------------------
# train_case.py      Whole training sequence from reset on one parameter file
# ---------------------------------------------------------------------------
import json
import os

import cocotb

import env
import link


@cocotb.test(timeout_time=150, timeout_unit="us")
async def train_byte(dut):
    lanes = int(os.environ.get("TRAIN_LANES", "1"))
    if not 1 <= lanes <= link.LANES:
        raise ValueError(f"{lanes} lanes asked for, the byte has {link.LANES}")
    offsets = tuple(float(value) for value in os.environ.get("TRAIN_OFFSETS", "0 0").split())
    if len(offsets) != 2:
        raise ValueError(f"TRAIN_OFFSETS holds {len(offsets)} values, not the even and odd slicers' offsets")
    bench = env.Bench(dut, seed=int(os.environ.get("TRAIN_SEED", "1")), offsets=[offsets] * link.LANES)
    await bench.start()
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
    }
    with open(os.environ["TRAIN_OUT"], "w") as out:
        json.dump(result, out, indent=1)
