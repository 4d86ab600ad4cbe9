# ---------------------------------------------------------------------------
# logic_cases.py     Self-checking cases of the logic around the lane model
# ---------------------------------------------------------------------------
import json
import traceback

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

import env
import link
import reference
import results
from aldep.lanemodel import Drift, LaneModel
from aldep.prbs import prbs7

LANES        = link.LANES
USER_WORDS   = 256            # user words checked after training, 4096 bits a lane
VREF_SLACK   = 2              # codes from a trained vref to the model's centre, or an eighth of the eye if more
DELAY_SLACK  = 3              # codes between the trained delay and the model's centre
TIMEOUT_AT   = 64             # TIMEOUT written once the step under test has begun
IN_FLIGHT    = 32             # user words between the device's input and the controller's output
SS_HEIGHT_MV = 75.0           # eye height of the ss row
PAIR_SIGMA   = 0.012          # per input device; a pair's offset is the difference

SENT = np.concatenate([np.ones(reference.LEAD, np.uint8), prbs7(508, seed=0x5A)])

shared = {}                   # results handed from one run to a later one


# ---------------------------------------------------------------------------
# verdicts
# ---------------------------------------------------------------------------
class Case:
    """Checks of one case; its verdict is written once, pass or miss."""

    def __init__(self, name):
        self.name   = name
        self.misses = []
        self.notes  = []

    def check(self, condition, what):
        if not condition:
            self.misses.append(what)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def close(self):
        passed = not self.misses
        detail = "; ".join(self.misses + (["seen: " + ", ".join(self.notes)] if self.notes else [])
                           if not passed else self.notes)
        env.record(results.case_line(self.name, passed, detail))
        return passed


async def guarded(name, body, *args):
    """Run one case; an exception is that case's miss, with its reason."""
    case = Case(name)
    try:
        await body(case, *args)
    except Exception as error:
        case.misses.append(f"{type(error).__name__}: {error}")
        print(traceback.format_exc(), flush=True)
    return case.close()


def not_run(name, why):
    env.record(results.case_line(name, False, f"not run: {why}"))


def status_text(status):
    if status is None:
        return "no end of training within the wait"
    flags = [label for bit, label in ((env.DONE, "done"), (env.LOCKED, "locked"), (env.FLAG_LOW, "flag_low"),
                                      (env.FLAG_HIGH, "flag_high"), (env.TIMED_OUT, "timed_out")) if status & bit]
    return f"STATUS {status:#04x} ({', '.join(flags) or 'none'}, step {env.status_step(status)})"


# ---------------------------------------------------------------------------
# shared checks
# ---------------------------------------------------------------------------
def model_centres(model, offsets, codes, drift=None, lanes=range(LANES)):
    """Model's vref centre of each slicer at the trained delay, and the delay
    window common to the lanes at their trained vrefs."""
    vref = {}
    common = np.ones(128, dtype=bool)
    for lane in lanes:
        runs = reference.vref_runs(model, SENT, codes["delay"], offsets[lane], seed=lane, drift=drift)
        vref[2 * lane], vref[2 * lane + 1] = runs
        common &= reference.delay_flags(model, SENT, codes["vref"][2 * lane], codes["vref"][2 * lane + 1],
                                        offsets[lane], seed=100 + lane, drift=drift)
    return vref, reference.widest_run(common, around=codes["delay"])


def check_centres(case, model, offsets, codes, drift=None, lanes=range(LANES)):
    """Codes near the model's centres; returns the lanes whose codes all are."""
    vref, window = model_centres(model, offsets, codes, drift, lanes)
    good = set()
    delay_ok = case.check(window is not None, f"no common delay window at the trained vrefs around {codes['delay']}")
    if delay_ok:
        middle = reference.centre(window)
        delay_ok = case.check(abs(codes["delay"] - middle) <= DELAY_SLACK,
                              f"delay {codes['delay']} against the window {window[0]}..{window[1]} "
                              f"(centre {middle:.1f})")
        case.note(f"delay {codes['delay']} in {window[0]}..{window[1]}")
    for lane in lanes:
        lane_ok = delay_ok
        for slicer in (2 * lane, 2 * lane + 1):
            run = vref[slicer]
            if not case.check(run is not None, f"slicer {slicer} has no passing vref at delay {codes['delay']}"):
                lane_ok = False
                continue
            # a centre past the ladder's end is reached at best by the end code
            middle = reference.centre(run)
            reachable = min(max(middle, 0), 63)
            slack = max(VREF_SLACK, (run[1] - run[0]) / 8)
            lane_ok &= case.check(abs(codes["vref"][slicer] - reachable) <= slack,
                                  f"slicer {slicer} vref {codes['vref'][slicer]} against {run[0]}..{run[1]} "
                                  f"(centre {middle:.1f})")
            if reachable != middle:
                case.note(f"slicer {slicer} vref {codes['vref'][slicer]} in {run[0]}..{run[1]}, "
                          f"its centre {middle:.1f} past the ladder")
        if lane_ok:
            good.add(lane)
    return good


def user_lanes(case, bench, words, late=False, since=(0, 0)):
    """Lanes whose delivered user words are the sent ones, none lost or repeated.

    With late set, a lane may be framed one word behind the rest (its first
    slot then holds a training word), as a lane whose slip wraps past 15 is.
    since holds the counts of words sent and delivered before the ones checked.
    """
    sent = [link.lane_words(word) for word in bench.sent[since[0]:]]
    taken = [link.lane_words(word) for word in bench.taken[since[1]:]]
    good = set()
    if not case.check(len(taken) >= words, f"{len(taken)} user words delivered, {words} wanted"):
        return good
    behind = []
    for lane in range(LANES):
        mine = [word[lane] for word in taken]
        theirs = [word[lane] for word in sent]
        if mine == theirs[:len(mine)]:
            good.add(lane)
        elif late and mine[1:] == theirs[:len(mine) - 1]:
            good.add(lane)
            behind.append(lane)
        else:
            first = next((k for k, (a, b) in enumerate(zip(mine, theirs)) if a != b), len(theirs))
            case.check(False, f"lane {lane}: delivered words differ from the sent ones (first at word {first})")
    if behind:
        case.note(f"lanes {behind} framed one word behind")
    case.check(len(sent) - len(taken) <= IN_FLIGHT, f"{len(sent) - len(taken)} user words sent but not delivered")
    return good


async def settled_codes(bench):
    codes = await bench.codes()
    case_codes = dict(codes)
    case_codes["applied_delay"] = int(bench.dut.delay_applied.value)
    return case_codes


async def user_traffic(bench, words, limit=4000):
    """Let user words flow until words more have been delivered."""
    target = len(bench.taken) + words
    start = bench.words
    while len(bench.taken) < target and bench.words - start < limit:
        await bench.cycles(64)


async def stop_retracks(bench, limit=20000):
    """Disable retracks and wait until any burst under way has ended and user
    words flow again, so the codes read are the ones the lanes run on."""
    await bench.write(env.CTRL, 0)
    sequencer = bench.dut.controller.sequencer
    waited = 0
    while sequencer.active.value or not bench.dut.tx_ready.value:
        if waited > limit:
            raise RuntimeError("the last retrack did not end")
        await bench.cycles(64)
        waited += 64


async def wait_step(bench, step, limit=60000):
    """Wait until the sequencer is in the step; False if it stopped first."""
    sequencer = bench.dut.controller.sequencer
    waited = 0
    while int(sequencer.step.value) < step:
        if env.status_step(int(sequencer.status.value)) or waited > limit:
            return False
        await bench.cycles(16)
        waited += 16
    return int(sequencer.step.value) == step


async def check_stopped(case, bench, status, step):
    """A time-out in the step: its bits set, and nothing moves afterwards."""
    case.check(status is not None, "training did not stop")
    if status is None:
        return
    case.check(status & env.TIMED_OUT, f"time-out bit not set, {status_text(status)}")
    case.check(env.status_step(status) == step, f"stopped at step {env.status_step(status)}, not {step}")
    case.check(not status & (env.DONE | env.LOCKED), f"still done or locked, {status_text(status)}")
    before = await settled_codes(bench)
    await bench.cycles(1024)
    after = await settled_codes(bench)
    later = await bench.read(env.STATUS)
    for name in ("swing", "delay", "applied_delay", "vref"):
        case.check(before[name] == after[name], f"{name} code moved from {before[name]} to {after[name]} "
                                                f"in the 1024 cycles after the time-out")
    case.check(later == status, f"STATUS moved to {later:#04x} after the time-out")
    case.check(int(bench.dut.controller.sequencer.state.value) == 0, "the sequencer is not idle after the time-out")
    case.note(f"{status_text(status)}, codes held")


def jumps(case, bench):
    count = int(bench.dut.delay_jumps.value)
    case.check(count == 0, f"{count} delay loads moved the code by more than one step")


async def train_and_check(case, bench, offsets, late=False, since=(0, 0), status=None):
    """Training from reset, or the STATUS of one already run; codes against
    the model, user words error-free."""
    if status is None:
        status = await bench.train()
    trained = case.check(status is not None and status & env.LOCKED and not status & (env.TIMED_OUT | 0x70),
                         f"training ended with {status_text(status)}")
    if not trained:
        return set(), None
    codes = await settled_codes(bench)
    case.check(codes["applied_delay"] == codes["delay"],
               f"DELAY_CODE {codes['delay']} but the line holds {codes['applied_delay']}")
    centred = check_centres(case, bench.model, offsets, codes, bench.byte.drift)
    await user_traffic(bench, USER_WORDS)
    clean = user_lanes(case, bench, USER_WORDS, late, since)
    jumps(case, bench)
    lanes = centred & clean
    case.note(f"{len(lanes)} lanes centred and error-free over {16 * (len(bench.taken) - since[1])} bits each")
    return lanes, codes


# ---------------------------------------------------------------------------
# run 1: the nominal byte, then bursts, retracks, a supply step, and a restart
# after a sideband stall
# ---------------------------------------------------------------------------
async def nominal_byte(case, bench):
    bench.user = True
    lanes = set()
    try:
        lanes, codes = await train_and_check(case, bench, [(0.0, 0.0)] * LANES)
    finally:
        env.record(results.figure_line("lanes_checked", len(lanes)))
    case.check(len(lanes) == LANES, f"only lanes {sorted(lanes)} trained and error-free")
    shared["nominal_codes"] = codes


async def error_bursts(case, bench):
    codes = shared.get("nominal_codes")
    if codes is None:
        raise RuntimeError("the byte did not train")
    framing = bench.dut.controller.framing
    window = {"open": None, "closed": None}

    def watch(b):
        counting = int(framing.check_count.value)
        if counting and window["open"] is None:
            window["open"] = b.words
            b.byte.start_record()
            # bursts: three even bits of one word, a whole word, a lone odd bit, two words in a row
            b.byte.lanes[1].flips = [np.zeros(16, np.uint8)] * 4 + [np.array([1, 0] * 3 + [0] * 10, np.uint8)]
            b.byte.lanes[4].flips = [np.zeros(16, np.uint8)] * 6 + [np.ones(16, np.uint8)]
            b.byte.lanes[6].flips = [np.zeros(16, np.uint8)] * 9 + [np.eye(16, dtype=np.uint8)[5]]
            b.byte.lanes[7].flips = [np.zeros(16, np.uint8)] * 12 + [np.array([1] * 4 + [0] * 12, np.uint8),
                                                                     np.array([0] * 8 + [1] * 8, np.uint8)]
        elif not counting and window["open"] is not None and window["closed"] is None:
            window["closed"] = b.words

    await bench.write(env.SCAN_DELAY, codes["delay"])
    await bench.write(env.SCAN_VREF, codes["vref"][0])
    bench.hooks.append(watch)
    await bench.write(env.CTRL, env.SCAN)
    waited = 0
    while window["closed"] is None and waited < 8000:
        await bench.cycles(64)
        waited += 64
    bench.hooks.remove(watch)
    if not case.check(window["closed"] is not None, "no count window seen after the scan request"):
        return
    await bench.cycles(8)
    streams = bench.byte.stop_record()
    status = await bench.wait_status(lambda s: s & env.LOCKED, 8000, 64)
    case.check(status is not None, "the byte did not return to run mode after the scan")
    counts = await bench.error_counts()
    expected = []
    for _, received in streams:
        expected += list(reference.slicer_errors(received))
    case.check(counts == expected, f"ERR_COUNT {counts} against {expected} counted from the received bits")
    case.check(sum(expected) > 0, "no burst reached the checker")
    scan = await bench.read(env.SCAN_COUNT)
    case.check(scan == min(sum(expected), 0xFFFF), f"SCAN_COUNT {scan} against {sum(expected)}")
    case.note(f"window of {window['closed'] - window['open']} words, counts {expected}")


EDGE_BAND  = 8               # words of errors at each end of a count window
WINDOW_END = 60              # words from the window's opening to its closing band
MEAS_SETTLING = (1, 2)       # eye_train's MEAS_SETTLE and MEAS_QUIET states


async def record_checker(bench, samples, watching):
    """Every lane's byte into its checker, with count and clear, each receive cycle."""
    controller = bench.dut.controller
    lanes = [controller.lanes[lane].byte_q for lane in range(LANES)]
    framing = controller.framing
    while watching["on"]:
        await FallingEdge(bench.dut.rx_clk1g6)
        samples.append(([int(byte.value) for byte in lanes], int(framing.check_count.value),
                        int(framing.check_clear.value)))


async def window_edges(case, bench):
    codes = shared.get("nominal_codes")
    if codes is None:
        raise RuntimeError("the byte did not train")
    training = bench.dut.controller.training
    window = {"open": None, "closed": None, "armed": False, "was_running": True}

    def mask(lane):
        flip = np.zeros(16, np.uint8)
        flip[[2 * lane, (2 * lane + 7) % 16]] = 1
        return flip

    def watch(b):
        # only a window that opens after the scan request counts: one still
        # running from an earlier measurement would miss the request band
        running = int(training.meas_run.value)
        rising = running and not window["was_running"]
        window["was_running"] = bool(running)
        if rising and window["armed"] and window["open"] is None:
            window["open"] = b.words
            # one even and one odd bit of every word, from before the window
            # opens and across its close; clean words between
            for lane in range(LANES):
                b.byte.lanes[lane].flips = ([mask(lane)] * EDGE_BAND
                                            + [np.zeros(16, np.uint8)] * (WINDOW_END - EDGE_BAND)
                                            + [mask(lane)] * (2 * EDGE_BAND))
        elif window["armed"] and window["open"] is None and int(training.meas.value) in MEAS_SETTLING:
            # words sent before meas_run rises can still be in flight when the
            # count opens, so the band starts while the measurement settles
            for lane in range(LANES):
                b.byte.lanes[lane].flips = [mask(lane)]
        elif not running and window["open"] is not None and window["closed"] is None:
            window["closed"] = b.words

    samples, watching = [], {"on": True}
    cocotb.start_soon(record_checker(bench, samples, watching))
    bench.hooks.append(watch)
    try:
        await bench.write(env.SCAN_DELAY, codes["delay"])
        await bench.write(env.SCAN_VREF, codes["vref"][0])
        window["armed"] = True
        await bench.write(env.CTRL, env.SCAN)
        waited = 0
        while window["closed"] is None and waited < 8000:
            await bench.cycles(64)
            waited += 64
        await bench.cycles(16)
    finally:
        bench.hooks.remove(watch)
        watching["on"] = False
        # no flip outlives the case, whatever it saw
        for lane in range(LANES):
            bench.byte.lanes[lane].flips = []
    if not case.check(window["closed"] is not None, "no count window seen after the scan request"):
        return
    status = await bench.wait_status(lambda s: s & env.LOCKED, 8000, 64)
    case.check(status is not None, "the byte did not return to run mode after the scan")
    counts = await bench.error_counts()
    expected, counted, errors = reference.window_counts(samples)
    case.check(counts == expected, f"ERR_COUNT {counts} against {expected} counted from the checkers' bytes")
    where = np.flatnonzero(counted)
    if case.check(where.size >= 4, f"{where.size} receive cycles counted"):
        # a word is two bytes
        first = sum(int(rows[where[:2]].sum()) for rows in errors)
        last = sum(int(rows[where[-2:]].sum()) for rows in errors)
        case.check(first > 0 and last > 0, f"errors in the first word {first}, in the last {last}: "
                                           f"the bursts missed an end of the window")
        case.note(f"{where.size // 2} words counted, {first} errors in the first word and {last} in the last")
    scan = await bench.read(env.SCAN_COUNT)
    case.check(scan == min(sum(expected), 0xFFFF), f"SCAN_COUNT {scan} against {sum(expected)}")
    case.note(f"counts {expected}")


async def retrack_traffic(case, bench, period=256, retracks=1):
    if shared.get("nominal_codes") is None:
        raise RuntimeError("the byte did not train")
    pauses = bench.pauses
    await bench.write(env.RETRACK_PERIOD, period)
    await bench.write(env.CTRL, env.RETRACK)
    start = bench.words
    while bench.pauses - pauses < retracks and bench.words - start < 40000:
        await bench.cycles(128)
    await stop_retracks(bench)
    await user_traffic(bench, 64)
    status = await bench.read(env.STATUS)
    case.check(status & env.LOCKED, f"not locked after retracks, {status_text(status)}")
    case.check(bench.pauses - pauses >= retracks, f"{bench.pauses - pauses} retracks seen, {retracks} wanted")
    good = user_lanes(case, bench, len(bench.taken))
    case.check(len(good) == LANES, "user words lost or repeated across retracks")
    jumps(case, bench)
    case.note(f"retracks seen {bench.pauses - pauses}, {len(bench.taken)} user words intact")


async def supply_step(case, bench, period=256, retracks=2):
    if shared.get("nominal_codes") is None:
        raise RuntimeError("the byte did not train")
    drift = Drift(time_ps=10.0, level_mv=-10.0)
    before = await settled_codes(bench)
    jumps_before = int(bench.dut.delay_jumps.value)
    training = bench.dut.controller.training
    trace = []

    def follow(b):
        trace.append((link.vref_fields(int(b.dut.vref_code.value)), int(training.meas_run.value),
                      int(b.dut.tx_ready.value)))

    bench.byte.drift = drift
    taken = len(bench.taken)
    pauses = bench.pauses
    bench.hooks.append(follow)
    try:
        await bench.write(env.RETRACK_PERIOD, period)
        await bench.write(env.CTRL, env.RETRACK)
        start = bench.words
        while bench.pauses - pauses < retracks and bench.words - start < 40000:
            await bench.cycles(128)
        await stop_retracks(bench)
        await user_traffic(bench, 64)
    finally:
        bench.hooks.remove(follow)
    status = await bench.read(env.STATUS)
    case.check(status & env.LOCKED, f"not locked after the supply step, {status_text(status)}")
    after = await settled_codes(bench)
    case.note(f"delay {before['delay']} -> {after['delay']}, slicer 0 vref {before['vref'][0]} -> "
              f"{after['vref'][0]} over {bench.pauses - pauses} retracks")
    case.check(after["delay"] != before["delay"] or after["vref"] != before["vref"], "no code moved after the step")
    centred = check_centres(case, bench.model, [(0.0, 0.0)] * LANES, after, drift)
    case.check(len(centred) == LANES, f"only lanes {sorted(centred)} back at the centre")

    # every load of the delay line one step, every re-centring move of a vref one step
    loads = int(bench.dut.delay_jumps.value)
    case.check(loads == jumps_before == 0, f"delay loads of more than one step: {jumps_before} before the step, "
                                           f"{loads} after")
    steps, far, moving = reference.code_moves([codes for codes, _, _ in trace], [c for _, c, _ in trace],
                                              [r for _, _, r in trace])
    case.check(steps > 0, "no vref code was re-centred after the step")
    case.check(not far, f"vref codes re-centred by more than one step (word, slicer, steps): {far[:4]}")
    case.check(moving == 0, f"{moving} vref moves while user words flowed")

    # user words across the step and the retracks
    good = user_lanes(case, bench, len(bench.taken))
    case.check(len(good) == LANES, "user words lost or repeated after the step")
    case.note(f"{steps} one-step vref moves, {len(bench.taken) - taken} user words after the step intact")


STALL_TIMEOUT = 1024          # TIMEOUT while the sideband is held in a retrack


async def timeout_step6(case, bench):
    status = await bench.read(env.STATUS)
    if not status & env.LOCKED:
        raise RuntimeError(f"the byte is not running, {status_text(status)}")
    held = await settled_codes(bench)
    await bench.write(env.TIMEOUT, STALL_TIMEOUT)
    await bench.write(env.RETRACK_PERIOD, 64)
    bench.dut.sb_hold.value = 1
    await bench.write(env.CTRL, env.RETRACK)
    status = await bench.wait_status(lambda s: env.status_step(s), 8000, 64)
    await check_stopped(case, bench, status, 6)
    now = await settled_codes(bench)
    for name in ("swing", "delay", "applied_delay", "vref"):
        case.check(now[name] == held[name], f"{name} code {now[name]} after the time-out, {held[name]} before")

    # the held transfer ends once the sideband runs again
    bench.dut.sb_hold.value = 0
    sequencer = bench.dut.controller.sequencer
    waited = 0
    while int(sequencer.sb_phase.value) != 0 and waited < 2048:
        await bench.cycles(16)
        waited += 16
    case.check(int(sequencer.sb_phase.value) == 0, "the held sideband transfer did not end")
    shared["step6_stopped"] = status is not None and env.status_step(status) == 6


async def restart_after_timeout(case, bench, offsets):
    if not shared.get("step6_stopped"):
        raise RuntimeError("no time-out in step 6 to restart from")
    await bench.write(env.TIMEOUT, 0xFFFF)
    await bench.write(env.RETRACK_PERIOD, 0)
    await bench.write(env.CTRL, env.START)
    await bench.cycles(4)

    # user words already sent are delivered or lost before training settles
    reached = await wait_step(bench, 2)
    await bench.cycles(2 * IN_FLIGHT)
    case.check(reached and not bench.dut.tx_ready.value, "the restart did not reach step 2 with the device training")
    since = (len(bench.sent), len(bench.taken))
    status = await bench.wait_status(lambda s: s & env.DONE or env.status_step(s), 60000, 256)
    lanes, _ = await train_and_check(case, bench, offsets, since=since, status=status)
    case.check(lanes == set(range(LANES)), f"only lanes {sorted(lanes)} trained and error-free after the restart")


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_nominal(dut):
    bench = env.Bench(dut, seed=11)
    await bench.start()
    await guarded("nominal_byte", nominal_byte, bench)
    await guarded("error_bursts", error_bursts, bench)
    await guarded("window_edges", window_edges, bench)
    await guarded("retrack_traffic", retrack_traffic, bench)
    await guarded("supply_step", supply_step, bench)
    await guarded("timeout_step6", timeout_step6, bench)
    await guarded("restart_after_timeout", restart_after_timeout, bench, [(0.0, 0.0)] * LANES)


# ---------------------------------------------------------------------------
# run 2: opposite offsets on one lane; lanes one bit apart for the slips
# ---------------------------------------------------------------------------
OFFSET_3SIGMA = 0.036


async def opposite_offsets(case, bench, offsets):
    bench.user = True
    lanes, codes = await train_and_check(case, bench, offsets, late=True)
    case.check(lanes == set(range(LANES)), f"only lanes {sorted(lanes)} trained and error-free")
    if codes is not None:
        # a positive offset raises the slicer's threshold, so its code sits lower
        case.check(codes["vref"][0] < codes["vref"][1],
                   f"lane 0 even vref {codes['vref'][0]} not below odd {codes['vref'][1]}")
        case.note(f"lane 0 vref even {codes['vref'][0]}, odd {codes['vref'][1]}")
    shared["slips_low"] = [int(bench.dut.controller.training.slip.value) >> (4 * lane) & 15 for lane in range(LANES)]


# ---------------------------------------------------------------------------
# PRBS check mode and held scan on the byte with opposite offsets
# ---------------------------------------------------------------------------
CHECK_WINDOW  = 48            # ctl cycles a check window counts
CHECK_WINDOWS = 3             # windows closed before the freeze
CHECK_FLIPS   = {1: (0,), 4: (1,), 6: (0, 1)}   # lane: slicers whose bits are flipped
SCAN_WINDOW   = 64            # ctl cycles a scan point counts


async def wait_mode(bench, done, limit=20000, poll=16):
    """Poll STATUS until done(status); raise after limit ctl cycles."""
    status = await bench.wait_status(done, limit, poll)
    if status is None:
        raise RuntimeError(f"STATUS did not reach the state wanted within {limit} cycles")
    return status


async def back_to_user(bench, limit=20000):
    """Wait until the sequencer runs with user words flowing again."""
    sequencer = bench.dut.controller.sequencer
    waited = 0
    while sequencer.active.value or not bench.dut.tx_ready.value:
        if waited > limit:
            raise RuntimeError("user words did not return")
        await bench.cycles(64)
        waited += 64


async def check_mode(case, bench, order):
    status = await bench.read(env.STATUS)
    if not status & env.LOCKED:
        raise RuntimeError(f"the byte is not running, {status_text(status)}")
    held = await settled_codes(bench)
    training = bench.dut.controller.training
    state = {"seen": False, "opened": False, "was_running": False, "freezing": False}

    def mask(lane):
        flip = np.zeros(16, np.uint8)
        for parity in CHECK_FLIPS.get(lane, ()):
            flip[[parity + 2, parity + 10]] = 1
        return flip

    def watch(b):
        # bands over the first window's opening, one burst in its middle, and
        # every word from the freeze request to the last window's close
        checking = int(training.op_q.value) == 6 and int(training.busy.value)
        running = int(training.meas_run.value)
        rising = running and not state["was_running"]
        state["was_running"] = bool(running)
        if not checking:
            return
        if state["freezing"]:
            for lane in CHECK_FLIPS:
                b.byte.lanes[lane].flips = [mask(lane)]
        elif rising and not state["opened"]:
            state["opened"] = True
            for lane in CHECK_FLIPS:
                b.byte.lanes[lane].flips = ([mask(lane)] * EDGE_BAND + [np.zeros(16, np.uint8)] * 20
                                            + [mask(lane)] * 3)
        elif not state["opened"] and int(training.meas.value) in MEAS_SETTLING:
            for lane in CHECK_FLIPS:
                b.byte.lanes[lane].flips = [mask(lane)]

    samples, watching = [], {"on": True}
    cocotb.start_soon(record_checker(bench, samples, watching))
    bench.hooks.append(watch)
    try:
        await bench.write(env.WINDOW, CHECK_WINDOW)
        mode = env.CHECK | (env.CHECK15 if order == 15 else 0)
        await bench.write(env.MODE, mode)
        await wait_mode(bench, lambda s: s & env.CHECKING)
        closed, was = 0, 0
        while closed < CHECK_WINDOWS:
            await bench.cycles(8)
            running = int(training.meas_run.value)
            closed += was and not running
            was = running
        # the freeze is asked for inside a window, so the window it ends counts
        while not int(training.meas_run.value):
            await bench.cycles(2)
        await bench.cycles(8)
        state["freezing"] = True
        await bench.write(env.MODE, mode | env.FREEZE)
        status = await wait_mode(bench, lambda s: s & env.FROZEN)
        state["freezing"] = False
        for lane in CHECK_FLIPS:
            bench.byte.lanes[lane].flips = []
        counts = await bench.error_counts()
        words = await bench.word_count()
        await bench.cycles(3 * CHECK_WINDOW)
        still = await bench.error_counts()
    finally:
        bench.hooks.remove(watch)
        watching["on"] = False
        for lane in range(LANES):
            bench.byte.lanes[lane].flips = []

    # leave the mode and return to user words
    await bench.write(env.MODE, 0)
    await back_to_user(bench)
    await user_traffic(bench, 64)
    status = await bench.read(env.STATUS)
    case.check(status & env.LOCKED and not status & (env.CHECKING | env.FROZEN),
               f"after the mode {status_text(status & 0xFF)}, STATUS {status:#05x}")

    expected, counted, errors = reference.window_counts(samples, prbs=order)
    case.check(counts == expected, f"ERR_COUNT {counts} against {expected} counted from the checkers' bytes")
    case.check(still == counts, f"ERR_COUNT moved from {counts} to {still} while frozen")
    flipped = {2 * lane + parity for lane, parities in CHECK_FLIPS.items() for parity in parities}
    clean = [counts[s] for s in range(2 * LANES) if s not in flipped]
    case.check(not any(clean), f"slicers without flips counted {clean}")
    case.check(all(counts[s] > 0 for s in flipped), f"a flipped slicer counted nothing, {counts}")
    case.check(words == int(counted.sum()) // 2 and counted.sum() % 2 == 0,
               f"WORD_COUNT {words} against {counted.sum()} bytes counted")
    where = np.flatnonzero(counted)
    if case.check(where.size >= 4, f"{where.size} receive cycles counted"):
        first = sum(int(rows[where[:2]].sum()) for rows in errors)
        last = sum(int(rows[where[-2:]].sum()) for rows in errors)
        case.check(first > 0 and last > 0, f"errors in the first word {first}, in the last {last}: "
                                           f"the bursts missed an end of the counts")
        case.note(f"PRBS{order}, {words} words in {CHECK_WINDOWS}+ windows, {first} errors in the first word "
                  f"and {last} in the last")
    case.note(f"counts {expected}")
    after = await settled_codes(bench)
    for name in ("swing", "delay", "applied_delay", "vref"):
        case.check(after[name] == held[name], f"{name} code {after[name]} after the mode, {held[name]} before")
    good = user_lanes(case, bench, len(bench.taken), late=True)
    case.check(len(good) == LANES, "user words lost or repeated across the check mode")
    jumps(case, bench)


def scan_expectation(model, offsets, delay, vref, seed):
    """Each slicer's expected pass at a scan point, or None where the model
    gives different answers one code either side of it."""
    expected = {}
    points = [(v, v, d) for d in (delay - 1, delay, delay + 1) for v in (vref - 1, vref, vref + 1)
              if 0 <= d < 128 and 0 <= v < 64]
    for lane in range(LANES):
        flags = reference.pass_map(model, SENT, points, offsets[lane], seed=seed + lane)
        for parity in (0, 1):
            column = flags[:, parity]
            expected[2 * lane + parity] = bool(column[0]) if column.all() or not column.any() else None
    return expected


def scan_plan(model, offsets, codes):
    """Scan points around the trained codes: inside the eyes, above and below
    them, and half a UI off the trained delay."""
    delay = codes["delay"]
    vrefs = codes["vref"]
    middle = int(round(np.median(vrefs)))
    off = delay + 36 if delay < 64 else delay - 36
    return [(delay, vrefs[0]), (delay, vrefs[1]), (delay - 4, middle), (delay, 6), (off, middle),
            (delay, 63)]


async def scan_points(case, bench, offsets):
    status = await bench.read(env.STATUS)
    if not status & env.LOCKED:
        raise RuntimeError(f"the byte is not running, {status_text(status)}")
    held = await settled_codes(bench)
    points = scan_plan(bench.model, offsets, held)
    await bench.write(env.WINDOW, SCAN_WINDOW)
    await bench.write(env.MODE, env.SCAN_HOLD)
    seen = []
    for delay, vref in points:
        await bench.write(env.SCAN_DELAY, delay)
        await bench.write(env.SCAN_VREF, vref)
        await bench.write(env.CTRL, env.SCAN)
        await wait_mode(bench, lambda s: s & env.POINT_READY)
        counts = await bench.error_counts()
        words = await bench.word_count()
        applied = (int(bench.dut.delay_applied.value), link.vref_fields(int(bench.dut.vref_code.value)))
        seen.append((delay, vref, counts, words, applied))
    await bench.write(env.MODE, 0)
    await back_to_user(bench)
    await user_traffic(bench, 64)

    inside = outside = 0
    for number, (delay, vref, counts, words, (at_delay, at_vref)) in enumerate(seen):
        case.check(at_delay == delay and all(code == vref for code in at_vref),
                   f"point {number}: line at {at_delay}, vref codes {sorted(set(at_vref))}, not {delay} and {vref}")
        # the window's open and close cross two synchronisers, so it counts a few words more
        case.check(SCAN_WINDOW <= words <= SCAN_WINDOW + 8,
                   f"point {number}: {words} words counted in a {SCAN_WINDOW}-cycle window")
        expected = scan_expectation(bench.model, offsets, delay, vref, seed=300 + 10 * number)
        for slicer, passes in expected.items():
            if passes is None:
                continue
            inside += passes
            outside += not passes
            case.check((counts[slicer] == 0) == passes,
                       f"point ({delay}, {vref}) slicer {slicer}: {counts[slicer]} errors where the model "
                       f"{'passes' if passes else 'fails'}")
        case.note(f"({delay}, {vref}) {sum(c == 0 for c in counts)} slicers clean")
    case.check(inside >= 16 and outside >= 16,
               f"only {inside} slicer points sure inside and {outside} sure outside the model's eyes")
    after = await settled_codes(bench)
    for name in ("swing", "delay", "applied_delay", "vref"):
        case.check(after[name] == held[name], f"{name} code {after[name]} after the scan, {held[name]} before")
    status = await bench.read(env.STATUS)
    case.check(status & env.LOCKED and not status & (env.SCAN_HELD | env.POINT_READY),
               f"after the scan STATUS {status:#05x}")
    good = user_lanes(case, bench, len(bench.taken), late=True)
    case.check(len(good) == LANES, "user words lost or repeated across the scan")
    jumps(case, bench)
    case.note(f"{inside} slicer points inside and {outside} outside as the model gives them")


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_offsets(dut):
    offsets = [(OFFSET_3SIGMA, -OFFSET_3SIGMA)] + [(0.0, 0.0)] * (LANES - 1)
    bench = env.Bench(dut, seed=12, offsets=offsets, skews=list(range(LANES)))
    await bench.start()
    passed = await guarded("opposite_offsets", opposite_offsets, bench, offsets)
    if passed or int(bench.dut.controller.sequencer.status.value) & env.LOCKED:
        await guarded("check_prbs7", check_mode, bench, 7)
        await guarded("check_prbs15", check_mode, bench, 15)
        await guarded("scan_points", scan_points, bench, offsets)
    else:
        for name in ("check_prbs7", "check_prbs15", "scan_points"):
            not_run(name, "the byte with opposite offsets did not train")


# ---------------------------------------------------------------------------
# run 3: the ss characterisation at the ss eye height, seeded offsets and the
# worst seed; the other slips
# ---------------------------------------------------------------------------
TAIL_UI    = 4                # delay of the slow part of every step
WORST_LANE = 0                # lane whose slicers carry the worst seed's offset


def tailed_model(path, share):
    """Lane model whose eye is closed by a slow tail: a share 1 - share of
    every step response arrives TAIL_UI later. Settled levels do not move, so
    the static low level that the vref range rule measures stays in place."""
    parameters = json.loads(open(path).read())
    data = parameters["data"]
    late = int(round(TAIL_UI * float(parameters["ui"]) / float(data["step"])))
    for edge in ("rise", "fall"):
        for run in data[edge]:
            response = np.asarray(data[edge][run], dtype=float)
            response = np.concatenate([response, np.full(late, response[-1])])
            delayed = np.concatenate([np.zeros(late), response[:-late]])
            data[edge][run] = list(share * response + (1 - share) * delayed)
    return LaneModel(parameters)


def eye_height_mv(model, delays):
    """Widest vref interval of either slicer over the delays, in mV, and its delay."""
    step = (model.vref(63) - model.vref(0)) / 63
    best, where = 0.0, None
    for delay in delays:
        for run in reference.vref_runs(model, SENT, delay, (0.0, 0.0), seed=delay):
            if run is not None and step * (run[1] - run[0]) > best:
                best, where = step * (run[1] - run[0]), delay
    return 1e3 * best, where


def ss_model(path, tolerance=3.5):
    """Model with a tail that brings its eye height to the ss row's, by secant steps."""
    full, delay = eye_height_mv(env.load_model(path), range(0, 128, 8))
    if delay is None:
        raise RuntimeError("the model has no eye")
    near = range(max(0, delay - 8), min(128, delay + 9), 4)
    points = [(1.0, full)]
    share = 0.85
    for _ in range(6):
        model = tailed_model(path, share)
        height, _ = eye_height_mv(model, near)
        if abs(height - SS_HEIGHT_MV) <= tolerance:
            return model, height, full
        points.append((share, height))
        (s0, h0), (s1, h1) = points[-2], points[-1]
        share = s1 + (SS_HEIGHT_MV - h1) * (s1 - s0) / (h1 - h0) if h1 != h0 else s1 + 0.01
        share = min(max(share, 0.5), 1.0)
    raise RuntimeError(f"no tail gives a {SS_HEIGHT_MV} mV eye; last {points[-1]}")


def worst_offsets(path):
    """Even and odd offsets of the slicer bench's worst seed, as the lane
    places it: the offset on the even slicer and its negative on the odd."""
    parameters = json.loads(open(path).read())
    if parameters.get("corner") != "ss":
        raise RuntimeError(f"{path} holds the {parameters.get('corner')} characterisation, not ss")
    slicer = parameters["slicer"]
    worst = float(slicer["worst_offset"])
    if worst == 0.0:
        raise RuntimeError(f"{path} holds no searched slicer offset")
    return (worst, -worst), slicer.get("offset_seed")


async def byte_offsets_ss(case, bench, offsets, height, full):
    case.check(abs(height - SS_HEIGHT_MV) <= 3.5, f"scaled eye {height:.1f} mV, not {SS_HEIGHT_MV} mV")
    case.note(f"ss eye {full:.1f} mV closed to {height:.1f} mV")
    bench.user = True
    lanes, codes = await train_and_check(case, bench, offsets, late=True)
    case.check(lanes == set(range(LANES)), f"only lanes {sorted(lanes)} trained and error-free")
    if codes is not None:
        case.note(f"lane {WORST_LANE} offsets {1e3 * offsets[WORST_LANE][0]:.1f} and "
                  f"{1e3 * offsets[WORST_LANE][1]:.1f} mV at vref {codes['vref'][2 * WORST_LANE]} and "
                  f"{codes['vref'][2 * WORST_LANE + 1]}")


def slip_skews(tt_model, ss_model):
    """Lane skews of the ss byte that take the slips the tt byte with lanes
    0 to 7 bits late leaves out.

    A lane's slip is its bit lag plus its skew, so the skews make up for the
    two models' lags at the middle of their widest delay windows.
    """
    lags = []
    for model in (tt_model, ss_model):
        window = reference.widest_run(reference.delay_flags(model, SENT, 46, 46, (0.0, 0.0), seed=7))
        lag = None if window is None else reference.bit_lag(model, SENT, int(reference.centre(window)), seed=7)
        if lag is None:
            raise RuntimeError("a model gives no single bit lag in its widest delay window")
        lags.append(lag)
    shift = lags[0] - lags[1]
    if LANES + shift < 0:
        raise RuntimeError(f"the models' lags {lags} need a negative skew")
    return [LANES + lane + shift for lane in range(LANES)]


async def bit_slips(case, bench, skews):
    low = shared.get("slips_low")
    high = [int(bench.dut.controller.training.slip.value) >> (4 * lane) & 15 for lane in range(LANES)]
    case.check(low is not None, "the run with lanes 0 to 7 bits late gave no slips")
    for name, slips, late in (("0..7", low, list(range(LANES))), (f"{skews[0]}..{skews[-1]}", high, skews)):
        if slips is None:
            continue
        base = (slips[0] - late[0]) % 16
        case.check(all((slip - skew) % 16 == base for slip, skew in zip(slips, late)),
                   f"lanes {name} bits late took slips {slips}")
    if low is not None:
        found = set(low) | set(high)
        case.check(len(found) == 16, f"slips found {sorted(found)}, not all 16")
        case.note(f"slips {low} and {high}")


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_ss_byte(dut):
    path = env.ss_params_path()
    worst, seed = worst_offsets(path)
    model, height, full = ss_model(path)
    rng = np.random.default_rng(2026)
    devices = rng.normal(0.0, PAIR_SIGMA, (LANES, 2, 2))
    offsets = [tuple(float(pair[0] - pair[1]) for pair in lane) for lane in devices]
    offsets[WORST_LANE] = worst
    print(f"ss eye {height:.1f} mV (full {full:.1f} mV), worst seed {seed} on lane {WORST_LANE}, "
          f"offsets mV {np.round(1e3 * np.array(offsets), 1).tolist()}")
    skews = slip_skews(env.load_model(), model)
    bench = env.Bench(dut, seed=13, offsets=offsets, model=model, skews=skews)
    await bench.start()
    passed = await guarded("byte_offsets_ss", byte_offsets_ss, bench, offsets, height, full)
    if passed or int(bench.dut.controller.sequencer.status.value) & env.LOCKED:
        await guarded("bit_slips", bit_slips, bench, skews)
    else:
        not_run("bit_slips", f"the byte with lanes {skews[0]} to {skews[-1]} bits late did not train")


# ---------------------------------------------------------------------------
# run 4: the eye near delay code 0, then a time-out in step 5
# ---------------------------------------------------------------------------
def edge_drift(model):
    """Sampling shift that puts an eye centre near delay code 2."""
    flags = reference.delay_flags(model, SENT, 46, 46, (0.0, 0.0), seed=7)
    run = reference.widest_run(flags)
    starts = [k for k in range(1, 128) if flags[k] and not flags[k - 1]]
    if run is None or len(starts) < 2:
        raise RuntimeError("the model gives no two delay windows to measure a UI in codes")
    ps_per_code = 1e12 * model.ui / (starts[1] - starts[0])
    return Drift(time_ps=(reference.centre(run) - 2) * ps_per_code, level_mv=0.0)


async def eye_near_zero(case, bench):
    await bench.write(env.TIMEOUT, 0xFFFF)
    await bench.write(env.CTRL, env.START)
    reached = await wait_step(bench, 4)
    case.check(reached, "training did not reach step 4")
    if not reached:
        return
    delay = int(bench.dut.controller.training.dly_code.value)
    flags = np.ones(128, dtype=bool)
    codes = [int(c) for c in link.vref_fields(int(bench.dut.vref_code.value))]
    for lane in range(LANES):
        flags &= reference.delay_flags(bench.model, SENT, codes[2 * lane], codes[2 * lane + 1], (0.0, 0.0),
                                       seed=200 + lane, drift=bench.byte.drift)
    run = reference.widest_run(flags)
    case.check(flags[0], "the model's window does not reach code 0, so the case tests nothing")
    case.check(run is not None and abs(delay - reference.centre(run)) <= DELAY_SLACK,
               f"delay {delay} against the widest window {run}")
    case.note(f"delay {delay} in {run}, window cut at 0 to {reference.widest_run(flags, around=0)}")


async def timeout_during(case, bench, step):
    reached = await wait_step(bench, step)
    case.check(reached, f"training did not reach step {step}")
    if not reached:
        return
    await bench.write(env.TIMEOUT, TIMEOUT_AT)
    status = await bench.wait_status(lambda s: env.status_step(s) or s & env.DONE, 20000, 64)
    await check_stopped(case, bench, status, step)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_eye_edge(dut):
    model = env.load_model()
    bench = env.Bench(dut, seed=14, model=model)
    bench.byte.drift = edge_drift(model)
    await bench.start()
    await guarded("eye_near_zero", eye_near_zero, bench)
    await guarded("timeout_step5", timeout_during, bench, 5)


# ---------------------------------------------------------------------------
# run 5: slicers stuck at 0 and at 1
# ---------------------------------------------------------------------------
STUCK = {4: 0, 11: 1}         # slicer: level (lane 2 even, lane 5 odd)


async def stuck_slicers(case, bench):
    for slicer, level in STUCK.items():
        bench.byte.lanes[slicer // 2].stuck[slicer % 2] = level
    status = await bench.train()
    case.check(status is not None, "training neither ended nor stopped")
    if status is None:
        return
    case.check(not status & env.LOCKED, f"training locked with stuck slicers, {status_text(status)}")
    valid = int(bench.dut.controller.training.track_valid.value)
    for slicer, level in STUCK.items():
        case.check(not valid >> slicer & 1, f"slicer {slicer} stuck at {level} kept a valid vref interval")
    others = [s for s in range(2 * LANES) if s not in STUCK and not valid >> s & 1]
    case.check(not others, f"slicers {others} lost their interval too")
    case.note(f"{status_text(status)}, valid {valid:#06x}")


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_stuck(dut):
    bench = env.Bench(dut, seed=15)
    await bench.start()
    await guarded("stuck_slicers", stuck_slicers, bench)


# ---------------------------------------------------------------------------
# run 6: swing calibration and the first two time-outs
# ---------------------------------------------------------------------------
CMP_OFFSET = 0.009            # 3 sigma of cal_cmp


def zq_margin(model, half_code, rcal_scale, span=0.5, steps=30):
    """zq less the tap at one replica code, found through cal_q's offset."""
    low, high = -span, span
    for _ in range(steps):
        middle = (low + high) / 2
        if model.cal_q(half_code, 0, offset=middle, rcal_scale=rcal_scale):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ideal_code(model, rcal_scale):
    """Replica code in half steps where zq crosses the tap, interpolated.

    zq falls as the code rises, so the first code whose comparator reads
    low is found by bisection.
    """
    if not model.cal_q(0, 0, rcal_scale=rcal_scale) or model.cal_q(255, 0, rcal_scale=rcal_scale):
        return None
    low, high = 0, 255
    while high - low > 1:
        middle = (low + high) // 2
        if model.cal_q(middle, 0, rcal_scale=rcal_scale):
            low = middle
        else:
            high = middle
    above, below = zq_margin(model, low, rcal_scale), zq_margin(model, high, rcal_scale)
    return low + above / (above - below)


def scale_for(model, half_code):
    """Resistor scale that puts the crossing at a replica code.

    A larger resistor lowers zq, so the crossing moves to a lower code.
    """
    low, high = 0.05, 20.0
    for _ in range(60):
        middle = (low * high) ** 0.5
        crossing = ideal_code(model, middle)
        if crossing is None:
            beyond_top = model.cal_q(255, 0, rcal_scale=middle)
            low, high = (middle, high) if beyond_top else (low, middle)
            continue
        if abs(crossing - half_code) < 0.05:
            return middle
        low, high = (middle, high) if crossing > half_code else (low, middle)
    raise RuntimeError(f"no resistor scale puts the crossing at code {half_code}")


async def calibrate(bench, offset, rcal_scale):
    """Swing calibration alone: start, wait for step 1 to end, read the codes."""
    await bench.reset()
    bench.set_comparator(offset, rcal_scale)
    await bench.write(env.TIMEOUT, 0xFFFF)
    await bench.write(env.CTRL, env.START)
    sequencer = bench.dut.controller.sequencer
    waited = 0
    while int(sequencer.step.value) <= 1 and not env.status_step(int(sequencer.status.value)) and waited < 8000:
        await bench.cycles(16)
        waited += 16
    status = await bench.read(env.STATUS)
    code = await bench.read(env.SWING_CODE)
    device = [int(bench.dut.swing_code.value) >> (8 * lane) & 0xFF for lane in range(LANES)]
    return status, code, device


async def cal_out_of_range(case, bench):
    for rcal_scale, flag, name in ((4.0, env.FLAG_LOW, "flag_low"), (0.25, env.FLAG_HIGH, "flag_high")):
        status, code, _ = await calibrate(bench, 0.0, rcal_scale)
        case.check(status & flag, f"resistor x{rcal_scale}: {name} not set, {status_text(status)}")
        case.check(not status & (env.FLAG_LOW | env.FLAG_HIGH) & ~flag,
                   f"resistor x{rcal_scale}: the other flag set too")
        case.check(env.status_step(status) == 1 and not status & (env.DONE | env.LOCKED | env.TIMED_OUT),
                   f"resistor x{rcal_scale}: the sequence did not end at step 1, {status_text(status)}")
        await bench.cycles(2048)
        later = await bench.read(env.STATUS)
        case.check(later == status and int(bench.dut.controller.sequencer.step.value) == 1,
                   f"resistor x{rcal_scale}: the sequence went on, STATUS {later:#04x}")
        case.note(f"x{rcal_scale}: {status_text(status)}, code {code}")


async def cal_crossings(case, bench):
    model = bench.model
    points = [("low end", scale_for(model, 5.0), 0.0), ("high end", scale_for(model, 250.0), 0.0),
              ("offset +", 1.0, CMP_OFFSET), ("offset -", 1.0, -CMP_OFFSET)]
    for name, rcal_scale, offset in points:
        ideal = ideal_code(model, rcal_scale)
        status, code, device = await calibrate(bench, offset, rcal_scale)
        case.check(ideal is not None, f"{name}: the model has no crossing")
        case.check(not status & (env.FLAG_LOW | env.FLAG_HIGH | env.TIMED_OUT), f"{name}: {status_text(status)}")
        case.check(all(value == code for value in device), f"{name}: SWING_CODE {code}, device codes {device}")
        if ideal is not None:
            case.check(abs(code - ideal) <= 1.0, f"{name}: applied code {code} against ideal {ideal:.2f}")
            case.note(f"{name} {code} ({ideal:.2f})")


async def timeout_step1(case, bench):
    await bench.reset()
    bench.set_comparator()
    bench.dut.sb_hold.value = 1
    await bench.write(env.TIMEOUT, 1024)
    await bench.write(env.CTRL, env.START)
    status = await bench.wait_status(lambda s: env.status_step(s) or s & env.DONE, 8000, 64)
    await check_stopped(case, bench, status, 1)
    bench.dut.sb_hold.value = 0


async def timeout_step2(case, bench):
    await bench.reset()
    bench.set_comparator()
    await bench.write(env.TIMEOUT, 0xFFFF)
    await bench.write(env.CTRL, env.START)
    await timeout_during(case, bench, 2)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_calibration(dut):
    bench = env.Bench(dut, seed=16)
    await bench.start()
    await guarded("cal_out_of_range", cal_out_of_range, bench)
    await guarded("cal_crossings", cal_crossings, bench)
    await guarded("timeout_step1", timeout_step1, bench)
    await guarded("timeout_step2", timeout_step2, bench)


# ---------------------------------------------------------------------------
# runs 7 and 8: time-outs in steps 3 and 4
# ---------------------------------------------------------------------------
async def timeout_from_start(case, bench, step):
    await bench.write(env.TIMEOUT, 0xFFFF)
    await bench.write(env.CTRL, env.START)
    await timeout_during(case, bench, step)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_timeout3(dut):
    bench = env.Bench(dut, seed=17)
    await bench.start()
    await guarded("timeout_step3", timeout_from_start, bench, 3)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_timeout4(dut):
    bench = env.Bench(dut, seed=18)
    await bench.start()
    await guarded("timeout_step4", timeout_from_start, bench, 4)


# ---------------------------------------------------------------------------
# run 9: the lane bench's ss model with the slicer's simulated noise, every
# lane carrying the worst seed as that bench's training places it
# ---------------------------------------------------------------------------
STAND_IN_NOISE = 1.5e-3       # the budget figure the model carried before its noise was simulated
NOISE_SEED     = 16


async def noise_ss_byte(case, bench, offsets):
    noise = bench.model.noise
    case.check(noise > STAND_IN_NOISE, f"the model's slicer noise {1e3 * noise:.2f} mV is the stand-in's")
    case.note(f"slicer noise {1e3 * noise:.2f} mV rms")
    bench.user = True
    lanes, codes = await train_and_check(case, bench, offsets, late=True)
    case.check(lanes == set(range(LANES)), f"only lanes {sorted(lanes)} trained and error-free")
    if codes is not None:
        case.note(f"offsets {1e3 * offsets[0][0]:.1f} and {1e3 * offsets[0][1]:.1f} mV, lane 0 at vref "
                  f"{codes['vref'][0]} and {codes['vref'][1]}, delay {codes['delay']}")


@cocotb.test(timeout_time=150, timeout_unit="us")
async def run_noise_ss(dut):
    path = env.noise_params_path()
    worst, _ = worst_offsets(path)
    offsets = [worst] * LANES
    bench = env.Bench(dut, seed=NOISE_SEED, offsets=offsets, model=env.load_model(path))
    await bench.start()
    await guarded("noise_ss_byte", noise_ss_byte, bench, offsets)
