# ---------------------------------------------------------------------------
# drift_case.py      Training, supply step and temperature ramp on the model
# ---------------------------------------------------------------------------
import json
import os

import cocotb
import numpy as np
from cocotb.utils import get_sim_time

import env
import link
from aldep import drift
from aldep.lanemodel import LaneModel

SAMPLE_WORDS = 64             # words between two samples of the codes


def load_plan(path):
    """The plan that the model bench writes: corner parameters, the
    stepped-supply points, offsets, temperatures and retrack settings."""
    with open(path) as handle:
        plan = json.load(handle)
    needed = ("corner", "corner_name", "corner_temp", "corner_vdd", "stepped_vdd", "points", "offsets", "ramp",
              "retrack_period", "hold_retracks", "seed", "trace", "codes", "word_limit")
    missing = [key for key in needed if key not in plan]
    if missing:
        raise ValueError(f"the drift plan has no {', '.join(missing)}")
    return plan


class Drive:
    """The byte's conditions and the record of the run: the model in force
    is swapped at the supply step and after each completed retrack."""

    def __init__(self, bench, plan):
        self.bench       = bench
        self.plan        = plan
        self.points      = []
        for point in plan["points"]:
            with open(point["path"]) as handle:
                self.points.append((float(point["temp"]), json.load(handle)))
        self.temp        = float(plan["corner_temp"])
        self.vdd         = float(plan["corner_vdd"])
        # the first retrack after the step is one of the hold retracks
        self.temps       = [float(plan["corner_temp"])] * (int(plan["hold_retracks"]) - 1) + list(plan["ramp"])
        self.next_temp   = 0
        self.samples     = []
        self.checkpoints = []
        self.step_time   = None
        self.active      = 0
        self.retracks    = 0
        self.windows     = 0              # count windows opened in the burst
        self.window_open = 0
        self.burst_start = (0.0, 0)       # time and word of the burst's start
        self.finished    = False
        self.lost        = False
        self.sequencer   = bench.dut.controller.sequencer
        self.training    = bench.dut.controller.training

    def now_us(self):
        return get_sim_time("ns") * 1e-3

    def codes(self):
        dut = self.bench.dut
        fields = link.vref_fields(int(dut.vref_code.value))
        return int(dut.delay_applied.value), fields[:2]

    def record(self, kind):
        delay, vrefs = self.codes()
        self.checkpoints.append({"kind": kind, "time": self.now_us(), "temp": self.temp, "vdd": self.vdd,
                                 "delay_code": delay, "vref_codes": vrefs, "retrack": self.retracks})
        if kind in ("retrack", "lost"):
            started, word = self.burst_start
            self.checkpoints[-1].update({"burst_us": self.now_us() - started, "burst_words": self.bench.words - word,
                                         "windows": self.windows})

    def swap(self, temp):
        """Every lane runs on the model at temp on the stepped supply from now on."""
        parameters = drift.at_temperature(self.points, temp)
        model = LaneModel(parameters)
        for lane in self.bench.byte.lanes:
            keep = int(model.memory) + int(model.memory) % 2
            if keep > lane.keep:
                lane.history = np.concatenate([np.full(keep - lane.keep, lane.history[0]), lane.history])
                lane.keep = keep
        self.bench.model = model
        self.bench.byte.model = model
        self.temp = temp
        self.vdd = float(self.plan["stepped_vdd"])

    def __call__(self, bench):
        """After every exchange: a sample every SAMPLE_WORDS words, and the
        next temperature once a retrack has completed."""
        if bench.words % SAMPLE_WORDS == 0:
            delay, vrefs = self.codes()
            self.samples.append({"time": self.now_us(), "temp": self.temp, "vdd": self.vdd,
                                 "delay_code": delay, "vref_codes": vrefs,
                                 "active": int(self.sequencer.active.value)})
        window_open = int(self.training.meas_run.value)
        self.windows += window_open and not self.window_open
        self.window_open = window_open
        if self.step_time is None or self.finished:
            return
        active = int(self.sequencer.active.value)
        ended = self.active and not active
        if active and not self.active:
            self.burst_start = (self.now_us(), bench.words)
            self.windows = window_open
        self.active = active
        if not ended:
            return
        self.retracks += 1
        if not int(self.sequencer.locked.value):
            self.lost = True
            self.finished = True
            self.record("lost")
            return
        self.record("retrack")
        if self.next_temp < len(self.temps):
            temp = self.temps[self.next_temp]
            self.next_temp += 1
            if temp != self.temp:
                self.swap(temp)
        else:
            self.finished = True

    def write(self, status, locked):
        delay, vrefs = self.codes()
        trace = {"corner": self.plan["corner_name"], "step_time": self.step_time if self.step_time is not None else 0.0,
                 "retrack_period": int(self.plan["retrack_period"]), "hold_retracks": int(self.plan["hold_retracks"]),
                 "ramp": list(self.plan["ramp"]), "offsets": self.plan["offsets"], "status": status,
                 "locked": locked, "lost": self.lost, "finished": self.finished, "retracks": self.retracks,
                 "words": self.bench.words, "samples": self.samples, "checkpoints": self.checkpoints,
                 "final": {"delay_code": delay, "vref_codes": vrefs}}
        with open(self.plan["trace"], "w") as out:
            json.dump(trace, out, indent=0)


@cocotb.test(timeout_time=4000, timeout_unit="us")
async def drift_byte(dut):
    plan = load_plan(os.environ["DRIFT_PLAN"])
    corner = LaneModel.load(plan["corner"])
    offsets = [tuple(float(value) for value in plan["offsets"])] * link.LANES
    bench = env.Bench(dut, seed=int(plan["seed"]), offsets=offsets, model=corner)
    drive = Drive(bench, plan)
    bench.hooks.append(drive)

    # training at the corner from reset
    await bench.start()
    status = await bench.train()
    trained = await bench.codes()
    locked = bool(status is not None and status & env.LOCKED)
    result = {"swing_code": trained["swing"], "vref_codes": trained["vref"][:2], "delay_code": trained["delay"],
              "status": status if status is not None else -1, "locked": locked}
    with open(plan["codes"], "w") as out:
        json.dump(result, out, indent=1)
    drive.record("trained")
    if not locked:
        drive.write(result["status"], locked)
        return

    # supply step, then retracks: the first hold_retracks at the corner's
    # temperature, then one temperature step after each
    drive.swap(float(plan["corner_temp"]))
    drive.step_time = drive.now_us()
    drive.record("step")
    await bench.write(env.RETRACK_PERIOD, int(plan["retrack_period"]))
    await bench.write(env.CTRL, env.RETRACK)
    start = bench.words
    while not drive.finished and bench.words - start < int(plan["word_limit"]):
        await bench.cycles(64)
    await bench.write(env.CTRL, 0)
    final = await bench.read(env.STATUS)
    drive.write(final, bool(final & env.LOCKED) and not drive.lost)
