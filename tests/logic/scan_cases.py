# ---------------------------------------------------------------------------
# scan_cases.py      Full vref against delay scan of a trained byte
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
import numpy as np

import env
import link

LANES      = link.LANES
PAIR_SIGMA = 0.012            # per input device; a pair's offset is the difference
WORST_LANE = 0                # lane whose slicers carry the worst seed's offset
BYTE_SEED  = 21


def setting(name, default):
    return int(os.environ.get(name, default))


def scan_offsets(model, seed=2026):
    """Seeded offsets of every slicer, and the slicer bench's worst seed on
    one lane, the even slicer taking it and the odd its negative."""
    rng = np.random.default_rng(seed)
    devices = rng.normal(0.0, PAIR_SIGMA, (LANES, 2, 2))
    offsets = [tuple(float(pair[0] - pair[1]) for pair in lane) for lane in devices]
    offsets[WORST_LANE] = (model.worst_offset, -model.worst_offset)
    return offsets


def grid(trained_delay, delay_step, vref_step):
    """Delay codes holding the trained one, and vref codes from 0."""
    return list(range(trained_delay % delay_step, 128, delay_step)), list(range(0, 64, vref_step))


async def point(bench, window):
    """Counts of one requested scan point once it is ready."""
    await bench.cycles(window + 40)
    status = await bench.wait_status(lambda s: s & env.POINT_READY, 4096, 4)
    if status is None:
        raise RuntimeError("a scan point did not become ready")
    return await bench.error_counts(), await bench.read(env.WORD_COUNT)


@cocotb.test()
async def run_scan(dut):
    out = Path(os.environ["SCAN_OUT"])
    window = setting("SCAN_WINDOW", 100)
    delay_step = setting("SCAN_DELAY_STEP", 2)
    vref_step = setting("SCAN_VREF_STEP", 1)
    model = env.load_model()
    offsets = scan_offsets(model)
    bench = env.Bench(dut, seed=BYTE_SEED, offsets=offsets, model=model)
    await bench.start()

    status = await bench.train()
    if status is None or not status & env.LOCKED or status & (env.TIMED_OUT | 0x70):
        raise RuntimeError(f"the byte did not train, STATUS {status}")
    trained = await bench.codes()
    delays, vrefs = grid(trained["delay"], delay_step, vref_step)

    counts = np.zeros((2 * LANES, len(vrefs), len(delays)), dtype=int)
    words = np.zeros((len(vrefs), len(delays)), dtype=int)
    await bench.write(env.WINDOW, window)
    await bench.write(env.MODE, env.SCAN_HOLD)
    for column, delay in enumerate(delays):
        await bench.write(env.SCAN_DELAY, delay)
        for row, vref in enumerate(vrefs):
            await bench.write(env.SCAN_VREF, vref)
            await bench.write(env.CTRL, env.SCAN)
            counted, words[row, column] = await point(bench, window)
            counts[:, row, column] = counted
        print(f"delay {delay} scanned, {int((counts[:, :, column] == 0).sum())} clean slicer points", flush=True)
    await bench.write(env.MODE, 0)
    status = await bench.wait_status(lambda s: s & env.LOCKED and not s & env.SCAN_HELD, 20000, 64)
    after = await bench.codes()
    if status is None or after != trained:
        raise RuntimeError(f"the scan left STATUS {status} and codes {after}, trained {trained}")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({
        "about": f"vref against delay scan of a trained byte through the logic on the {model.parameters['corner']} "
                 f"lane model (scan_cases.py)",
        "corner": model.parameters["corner"],
        "params": str(env.params_path()),
        "window": window,
        "offsets_mv": [[1e3 * even, 1e3 * odd] for even, odd in offsets],
        "trained": {"delay": trained["delay"], "vref": trained["vref"], "swing": trained["swing"]},
        "delays": delays,
        "vrefs": vrefs,
        "vref_mv": [1e3 * model.vref(code) for code in range(64)],
        "delay_ps": [1e12 * model.tdly_of(code) for code in range(128)],
        "words": words.tolist(),
        "counts": counts.tolist(),
    }) + "\n")
