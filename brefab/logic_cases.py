"""Cases of the logic bench, run in the simulator around the loop model by brefab.harness."""

import math

from brefab.harness import BAND, CODE, CTRL, DIVN, ENABLE, HOLD_ENABLE, STATUS, TABLE, TABLE_INDEX

TRACK = 1
HOLD = 2
CALIBRATE = 3
LOSS_OF_LOCK = 1 << 4
DIVIDES = range(8, 17)
BANDS = 32

# band search counts fb over 256 reference cycles and fails past 10 counts
SEARCH_LIMIT = 10 / 256
COUNT_SHARE = 1 / 256
CALIBRATION_CYCLES = 40000
RELOCK_WINDOW = 2500
RELOCK_PHASE = 50e-12
RELOCK_LIMIT = 20e-6

# the specification's limit on phase error in a supply ramp, which the hop is part of
HOP_PHASE = 150e-12

# the extracted ring's frequency at -40 and 125 C over that at 27 C, tt and 1.8 V, the mean at code 128
# of bands 1 to 23 (run temperature-ring; the bands and codes spread by +-0.5%)
RING_FACTORS = {-40: 0.9142, 27: 1.0, 125: 1.0659}
HEATING_CYCLES = 25000
STATIC_PHASE = 60e-12
STATIC_CYCLES = 500
AFTER_HEATING = 4000


def search_errors(params, divide):
    """Each band's frequency error at code 128, as a share of N times the reference."""
    target = divide * params.fref
    return [params.table[band][128] / target - 1 for band in range(BANDS)]


def expected_calibration(params):
    """(succeeds, unsure): whether calibration of every N must succeed, and whether a count could tip it."""
    succeeds = True
    unsure = False
    for divide in DIVIDES:
        best = min(abs(error) for error in search_errors(params, divide))
        if best > SEARCH_LIMIT:
            succeeds = False
        if abs(best - SEARCH_LIMIT) <= 2 * COUNT_SHARE:
            unsure = True
    return succeeds, unsure


def bracket(params, divide):
    """The two bands either side of N times the reference at code 128, or None beyond an end band."""
    target = divide * params.fref
    fast = [band for band in range(BANDS) if params.table[band][128] >= target]
    if not fast or fast[-1] == BANDS - 1:
        return None
    return fast[-1], fast[-1] + 1


def table_misses(model, params, table):
    """Entries of TABLE that disagree with the bands and lock codes of the model's table."""
    misses = []
    for divide in DIVIDES:
        near, other = table[divide]
        errors = search_errors(params, divide)
        best = min(abs(error) for error in errors)
        if not near["valid"]:
            misses.append(f"N = {divide}: no entry")
            continue
        if abs(errors[near["band"]]) > best + 2 * COUNT_SHARE:
            misses.append(f"N = {divide}: band {near['band']} is {100 * errors[near['band']]:.1f}% off, "
                          f"band {model.choose_band(params, divide)} nearer")
        try:
            exact = model.lock_code(params, near["band"], divide)
        except ValueError:
            misses.append(f"N = {divide}: band {near['band']} cannot lock")
            continue
        if abs(near["code"] - exact) > 2:
            misses.append(f"N = {divide}: code {near['code']} against lock code {exact:.1f}")

        # the other band: the far side of the bracket, locked wherever its lock code is in reach;
        # a band within two counts of the target may read on either side
        pair = bracket(params, divide)
        if pair is not None and near["band"] in pair:
            expected = pair[1] if near["band"] == pair[0] else pair[0]
            if other["band"] != expected:
                if all(abs(errors[band]) > 2 * COUNT_SHARE for band in pair):
                    misses.append(f"N = {divide}: other band {other['band']}, the bracket is {pair[0]} and "
                                  f"{pair[1]}")
                continue
            try:
                exact = model.lock_code(params, expected, divide)
            except ValueError:
                exact = None
            if exact is not None and 4 <= exact <= 251 and not other["valid"]:
                misses.append(f"N = {divide}: other band {expected} not locked (lock code {exact:.1f})")
        if other["valid"]:
            try:
                exact = model.lock_code(params, other["band"], divide)
            except ValueError:
                # a band that cannot reach the target keeps the end code its lock attempt ran into
                too_slow = float(params.curves[other["band"]](model.CODES - 1)) < divide * params.fref
                end = model.CODES - 1 if too_slow else 0
                if other["code"] != end:
                    misses.append(f"N = {divide}: other band {other['band']} out of reach, code "
                                  f"{other['code']} against its end code {end}")
                continue
            if abs(other["code"] - exact) > 2:
                misses.append(f"N = {divide}: other code {other['code']} in band {other['band']} against "
                              f"lock code {exact:.1f}")
    return misses


# steps the cases share

async def read_table(bench):
    """TABLE by N: the near entry and the other bracketing band's entry."""
    table = {}
    for divide in DIVIDES:
        entries = []
        for word in (0, 1):
            bench.write(TABLE_INDEX, divide | word << 8)
            value = await bench.read(TABLE)
            entries.append({"valid": value >> 15 & 1, "band": value >> 8 & 31, "code": value & 255})
        table[divide] = entries
    return table


async def calibrate(bench, divide, hold=True, limit=CALIBRATION_CYCLES):
    """Enable from reset with N: cycles until ready or failure, or None when neither came."""
    bench.write(DIVN, divide)
    bench.write(CTRL, ENABLE | (HOLD_ENABLE if hold else 0))
    return await bench.until(lambda b: b.out["ready"] or b.out["cal_fail"], limit)


async def settle(bench, divide, hold=True, offset=0.0, limit=4000):
    """Preset at the band band search keeps and its exact lock code plus offset; cycles to hold (or lock)."""
    params = bench.params
    band = bench.model.choose_band(params, divide)
    code = bench.model.lock_code(params, band, divide)
    bench.preset(band, code + offset, divide, hold=hold)
    if hold:
        return await bench.until(lambda b: b.out["mode"] == HOLD, limit)
    return await bench.until(lambda b: b.out["locked"] == 1, limit)


async def clear_loss(bench):
    """Clear the sticky loss of lock, so that only a loss from here on is seen."""
    bench.write(STATUS, LOSS_OF_LOCK)
    await bench.flush()


def settled_from(inside):
    """Index of the first sample from which every later sample is inside, or None when the last is not."""
    start = None
    for index, ok in enumerate(inside):
        if not ok:
            start = None
        elif start is None:
            start = index
    return start


async def relock(bench, divide, window=RELOCK_WINDOW, after_hold=200):
    """Write N and follow the loop: relock time (s) or None, peak frequency (Hz), loss of lock.

    The loop is followed until it has been in hold and inside the relock bounds for after_hold
    cycles, or for window cycles.
    """
    previous = bench.divide
    bench.write(STATUS, LOSS_OF_LOCK)
    bench.write(DIVN, divide)
    while bench.writes:
        await bench.step()
    written = bench.written[DIVN]
    inside = []
    run = 0
    peak = 0.0
    held = None
    left = False
    lost = False
    for _ in range(window):
        await bench.step()
        cycle = bench.cycle
        peak = max(peak, cycle.peak_frequency_hz)
        lost = lost or bool(bench.out["loss_of_lock"])
        inside.append(bench.out["locked"] == 1 and math.isfinite(cycle.phase_error_s)
                      and abs(cycle.phase_error_s) <= RELOCK_PHASE)
        run = run + 1 if inside[-1] else 0
        left = left or bench.out["mode"] != HOLD
        if held is None and left and bench.out["mode"] == HOLD:
            held = bench.index
        if held is not None and bench.index - held >= after_hold and run >= after_hold:
            # the first sample is the edge that registers the write
            settled = settled_from(inside)
            break
    else:
        settled = None
    seconds = None if settled is None else settled / bench.params.fref
    high = max(previous, divide) * bench.params.fref
    return {"time_s": seconds, "peak_pct": 100 * (peak / high - 1), "loss_of_lock": lost,
            "from": previous, "to": divide, "hold_cycle": None if held is None else held - written}


def phase_ps(bench):
    return bench.cycle.phase_error_s * 1e12


# calibration cases

async def calibration(bench, divide=16, limit=CALIBRATION_CYCLES, after=2000):
    """Cold start through calibration of all nine N, judged against the model's own band table."""
    params = bench.params
    succeeds, unsure = expected_calibration(params)
    took = await calibrate(bench, divide, limit=limit)
    out = bench.out
    result = {"cycles_to_end": took, "expected": "success" if succeeds else "failure", "unsure": unsure}
    if took is None:
        result["misses"] = [f"neither ready nor failure within {limit} cycles (mode {out['mode']})"]
        return result

    misses = []
    if out["cal_fail"]:
        rose = 0
        for _ in range(after):
            await bench.step()
            rose += out["ready"]
        if rose:
            misses.append(f"ready rose for {rose} cycles after calibration failed")
        if succeeds and not unsure:
            misses.append("calibration failed though every N is within reach")
        result["misses"] = misses
        return result

    if not succeeds and not unsure:
        misses.append("calibration passed though an N is out of reach")
    if not out["cal_done"]:
        misses.append("ready without cal_done")
    table = await read_table(bench)
    result["table"] = {str(key): value for key, value in table.items()}
    misses += table_misses(bench.model, params, table)
    held = await bench.until(lambda b: b.out["mode"] == HOLD, 4000)
    if held is None:
        misses.append("no hold after ready")
    if out["band"] != table[divide][0]["band"]:
        misses.append(f"running in band {out['band']}, TABLE holds {table[divide][0]['band']}")
    result["misses"] = misses
    return result


async def unreachable(bench, divide=16, limit=CALIBRATION_CYCLES, after=2000):
    """A reference that no band reaches: calibration must fail, and ready must never rise."""
    bench.write(DIVN, divide)
    bench.write(CTRL, ENABLE | HOLD_ENABLE)
    rose = 0
    for _ in range(limit):
        await bench.step()
        rose += bench.out["ready"]
        if bench.out["cal_fail"]:
            break
    failed = bool(bench.out["cal_fail"])
    for _ in range(after):
        await bench.step()
        rose += bench.out["ready"]
    misses = [] if failed else [f"no calibration failure within {limit} cycles"]
    if rose:
        misses.append(f"ready high for {rose} cycles")
    status = await bench.read(STATUS)
    if failed and not status >> 9 & 1:
        misses.append("STATUS does not show the failure")
    return {"misses": misses, "failed": failed, "ready_cycles": rose}


def judge_relock(misses, run, divide, where=""):
    """Misses of one relock to N = divide: not settled in the window, over the limit, or loss of lock."""
    if run["time_s"] is None:
        misses.append(f"no relock to N = {divide} within {RELOCK_WINDOW} cycles{where}")
    elif run["time_s"] > RELOCK_LIMIT:
        misses.append(f"relock to N = {divide} took {run['time_s'] * 1e6:.2f} us")
    if run["loss_of_lock"]:
        misses.append(f"loss of lock in the relock to N = {divide}")


async def relocks(bench, start=8, target=16):
    """Relock between the ends of the range and back, with TABLE from calibration."""
    if await calibrate(bench, start) is None or not bench.out["ready"]:
        return {"misses": ["calibration did not reach ready"]}
    if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
        return {"misses": ["no hold before relock"]}
    misses = []
    runs = []
    for divide in (target, start):
        run = await relock(bench, divide)
        runs.append(run)
        judge_relock(misses, run, divide)
    return {"misses": misses, "runs": runs}


async def hop(bench, divide=16, drift_per_cycle=100e-6, drift_limit=0.4, drift_cycles=4000, after=2000):
    """The loop moved to the other locked band, then a supply drift pushes its code past a guard."""
    if await calibrate(bench, divide) is None or not bench.out["ready"]:
        return {"misses": ["calibration did not reach ready"]}
    table = await read_table(bench)

    # the calibration cases judge missing entries, so the hop takes the nearest N that has both bands
    usable = [entry for entry in DIVIDES if table[entry][1]["valid"]]
    if not usable:
        return {"misses": ["no N has its other band locked"]}
    chosen = min(usable, key=lambda entry: (abs(entry - divide), entry))
    if chosen != divide:
        bench.write(DIVN, chosen)
        await bench.flush()
        if await bench.until(lambda b: b.out["mode"] == HOLD and b.divide == chosen, 4000) is None:
            return {"misses": [f"no hold after relock to N = {chosen}"]}
    near, other = table[chosen]

    # into the other band at its locked code, then hold again
    bench.write(CTRL, ENABLE)
    bench.write(BAND, other["band"])
    bench.write(CODE, other["code"] << 8)
    bench.write(CTRL, ENABLE | HOLD_ENABLE)
    await bench.flush()
    if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
        return {"misses": ["no hold in the other band"]}

    # a supply drift that walks the code to the guard it is nearer, held once the hop has come
    await clear_loss(bench)
    falling = other["code"] < 128
    step = drift_per_cycle if falling == (bench.params.supply_per_v > 0) else -drift_per_cycle
    volts = 0.0
    hopped = None
    lost = False
    worst = 0.0
    for _ in range(drift_cycles + after):
        if hopped is None and abs(volts) < drift_limit:
            volts += step
            bench.loop.set_supply(volts)
        await bench.step()
        lost = lost or bool(bench.out["loss_of_lock"])
        if hopped is None and bench.out["band"] == near["band"]:
            hopped = bench.index
        if hopped is not None and math.isfinite(bench.cycle.phase_error_s):
            worst = max(worst, abs(phase_ps(bench)))
        if hopped is not None and bench.index - hopped >= after:
            break
    misses = []
    if hopped is None:
        misses.append(f"no hop from band {other['band']} to {near['band']} after a drift of {volts * 1e3:.0f} mV")
    if worst > HOP_PHASE * 1e12:
        misses.append(f"phase error {worst:.0f} ps after the hop")
    if lost:
        misses.append("loss of lock in the hop")
    if bench.out["mode"] != HOLD:
        misses.append("no hold after the drift")
    return {"misses": misses, "divide": chosen, "drift_mv": volts * 1e3, "from_band": other["band"],
            "to_band": near["band"], "phase_after_hop_ps": worst}


async def no_search(bench, first=16, limit=3000):
    """After ready, relocks through every N and a supply drift must never start band search."""
    if await calibrate(bench, first) is None or not bench.out["ready"]:
        return {"misses": ["calibration did not reach ready"]}
    table = await read_table(bench)
    misses = []

    def check():
        out = bench.out
        bands = {entry["band"] for entry in table[bench.divide] if entry["valid"]}
        if out["mode"] == CALIBRATE:
            misses.append(f"calibration mode at cycle {bench.index}")
        if not out["ready"]:
            misses.append(f"ready low at cycle {bench.index}")
        if out["band"] not in bands:
            misses.append(f"band {out['band']} outside TABLE's {sorted(bands)} at N = {bench.divide}")

    # every N in turn, each to hold, then a supply drift
    for divide in [*range(first - 1, 7, -1), first]:
        bench.write(DIVN, divide)
        for _ in range(limit):
            await bench.step()
            check()
            if misses or bench.out["mode"] == HOLD and bench.divide == divide and not bench.writes:
                break
        if misses:
            break
    for count in range(2000 if not misses else 0):
        bench.loop.set_supply(0.09 * min(1.0, (count + 1) / 1000))
        await bench.step()
        check()
        if misses:
            break
    return {"misses": misses}


# temperature after calibration

def ring_factor(celsius):
    """The ring's frequency factor at a die temperature, linear between the measured ones."""
    points = sorted(RING_FACTORS.items())
    for (low, low_factor), (high, high_factor) in zip(points, points[1:]):
        if celsius <= high:
            share = (celsius - low) / (high - low)
            return low_factor + share * (high_factor - low_factor)
    return points[-1][1]


async def move_temperature(bench, start, end, cycles=HEATING_CYCLES):
    """The die moved linearly from start to end (C) over cycles: the largest phase error (ps), the cycles
    with a window flag and the longest run of them while locked, the bands the loop ran in, and whether
    loss of lock or a drop of locked came."""
    worst = 0.0
    flagged = 0
    flag_run = 0
    longest = 0
    bands = []
    lost = False
    dropped = 0
    for count in range(cycles):
        bench.loop.set_ring_factor(ring_factor(start + (end - start) * (count + 1) / cycles))
        await bench.step()
        error = bench.cycle.phase_error_s
        worst = max(worst, abs(error) if math.isfinite(error) else math.inf)
        flag = bool(bench.cycle.win_early or bench.cycle.win_late)
        flagged += flag
        flag_run = flag_run + 1 if flag and bench.out["locked"] and bench.out["mode"] == TRACK else 0
        longest = max(longest, flag_run)
        if not bands or bands[-1] != bench.out["band"]:
            bands.append(bench.out["band"])
        lost = lost or bool(bench.out["loss_of_lock"])
        dropped += not bench.out["locked"]
    return {"worst_phase_ps": worst * 1e12, "flagged_cycles": flagged, "longest_flag_run": longest,
            "bands": bands, "loss_of_lock": lost, "unlocked_cycles": dropped}


async def static_phase(bench, settle=AFTER_HEATING, cycles=STATIC_CYCLES):
    """After settle cycles, the mean phase error (ps) over cycles, and the cycles of them not locked."""
    await bench.cycles(settle)
    total = 0.0
    unlocked = 0
    for _ in range(cycles):
        await bench.step()
        error = bench.cycle.phase_error_s
        total += error if math.isfinite(error) else math.inf
        unlocked += not bench.out["locked"]
    return total / cycles * 1e12, unlocked


def judge_static(misses, label, phase_ps, unlocked, bench):
    if not abs(phase_ps) <= STATIC_PHASE * 1e12:
        misses.append(f"{label}: static phase error {phase_ps:.0f} ps (band {bench.out['band']} code "
                      f"{bench.out['code']})")
    if unlocked:
        misses.append(f"{label}: locked low on {unlocked} of the last {STATIC_CYCLES} cycles")
    if bench.out["loss_of_lock"]:
        misses.append(f"{label}: loss of lock")


async def calibrated_at(bench, divide, celsius):
    """TABLE made with the die at celsius and N, then hold, with loss of lock cleared; None, or what failed."""
    bench.loop.set_ring_factor(ring_factor(celsius))
    if await calibrate(bench, divide) is None or not bench.out["ready"]:
        return "calibration did not reach ready"
    if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
        return "no hold after calibration"
    await clear_loss(bench)
    return None


async def temperature_hold(bench, divide=8, start=-40, end=125):
    """TABLE made at start (C), then the die moved to end at N with hold enabled: the loop must follow,
    staying locked, and end within the static phase error's limit."""
    missed = await calibrated_at(bench, divide, start)
    if missed:
        return {"misses": [missed]}
    start_band = bench.out["band"]
    moved = await move_temperature(bench, start, end)
    phase, unlocked = await static_phase(bench)
    misses = []
    if moved["loss_of_lock"]:
        misses.append(f"loss of lock while the die moved from {start} to {end} C")
    judge_static(misses, f"at {end} C", phase, unlocked, bench)
    return {"misses": misses, "start_band": start_band, "end_band": bench.out["band"],
            "end_code": bench.out["code"], "static_phase_ps": phase, **moved}


async def temperature_relock(bench, divide=16, other=8, start=-40, end=125):
    """TABLE made at start (C), the die moved to end at N = divide, then relocks to other and back: each
    relock within the specification's time, and the static phase error within its limit after each."""
    missed = await calibrated_at(bench, divide, start)
    if missed:
        return {"misses": [missed]}
    moved = await move_temperature(bench, start, end)
    misses = []
    if moved["loss_of_lock"]:
        misses.append(f"loss of lock while the die moved from {start} to {end} C at N = {divide}")
    phase, unlocked = await static_phase(bench)
    judge_static(misses, f"at {end} C and N = {divide}", phase, unlocked, bench)
    runs = []
    for target in (other, divide):
        run = await relock(bench, target)
        runs.append(run)
        judge_relock(misses, run, target, f" (band {bench.out['band']} code {bench.out['code']})")
        phase, unlocked = await static_phase(bench, settle=0)
        judge_static(misses, f"after the relock to N = {target}", phase, unlocked, bench)
        run["static_phase_ps"] = phase
    return {"misses": misses, "runs": runs, "static_phase_ps": phase, **moved}


# preset cases

async def watch_hold(bench, cycles):
    """Over cycles: changes of the applied code, cycles out of hold and the largest phase error (ps)."""
    code = bench.out["code"]
    changes = 0
    left = 0
    worst = 0.0
    for _ in range(cycles):
        await bench.step()
        if bench.out["code"] != code:
            changes += 1
            code = bench.out["code"]
        if bench.out["mode"] != HOLD:
            left += 1
        worst = max(worst, abs(phase_ps(bench)))
    return changes, left, worst


async def hold(bench, divide=16, cycles=10000):
    """Hold from a preset: the code must not change for cycles."""
    if await settle(bench, divide) is None:
        return {"misses": ["hold never entered from the preset"]}
    await clear_loss(bench)
    changes, left, worst = await watch_hold(bench, cycles)
    misses = []
    if changes:
        misses.append(f"code changed {changes} times in {cycles} cycles of hold")
    if left:
        misses.append(f"{left} cycles out of hold")
    if bench.out["loss_of_lock"]:
        misses.append("loss of lock in hold")
    return {"misses": misses, "code_changes": changes, "phase_ps": worst}


async def reengage(bench, divide=16, volts=0.02, ramp_cycles=100, limit=4000):
    """A small supply ramp in hold: the window must re-engage tracking, and hold must come back."""
    if await settle(bench, divide) is None:
        return {"misses": ["hold never entered from the preset"]}
    await clear_loss(bench)
    start = bench.index
    reengaged = None
    for count in range(ramp_cycles + limit):
        bench.loop.set_supply(volts * min(1.0, (count + 1) / ramp_cycles))
        await bench.step()
        if bench.out["mode"] == TRACK:
            reengaged = bench.index - start
            break
    if reengaged is None:
        return {"misses": ["tracking never re-engaged"]}
    misses = []
    back = await bench.until(lambda b: b.out["mode"] == HOLD, limit)
    if back is None:
        misses.append("hold not re-entered after re-engagement")
    if bench.out["loss_of_lock"]:
        misses.append("loss of lock on re-engagement")
    return {"misses": misses, "reengaged_cycle": reengaged, "hold_again_cycle": back}


async def strand(bench, band=2, code=108.82, divide=16, start=100.53, lock=99.6, settle=60, limit=250):
    """The slow corner's strand: a preset 9 codes high in the 1 LSB gear while the lock code settles.

    The table is scaled so that the exact lock code is lock; a supply offset moves the ring so that
    the lock code starts at start and settles to lock over settle cycles from the pump's start, as
    in the slow corner's run. The preset and the start lie 0.431% and 0.044% above the lock code in
    frequency, as 108.49 and 100.5 did on the schematic ring's typical table. Lock and hold must come
    within the limit cycles of that run.
    """
    params = bench.params
    if abs(params.supply_per_v) < 0.01:
        raise ValueError(f"supply_per_v {params.supply_per_v:g} cannot move the lock code")
    curve = params.curves[band]
    bench.preset(band, code, divide, hold=True)
    pumped = 0
    locked = None
    held = None

    # the writes and the reload come before the pump
    for _ in range(limit + 20):
        moving = lock + (start - lock) * math.exp(-pumped / settle)
        bench.loop.set_supply((float(curve(lock)) / float(curve(moving)) - 1) / params.supply_per_v)
        await bench.step()
        pumped += bench.out["cp_en"]
        if locked is None and bench.out["locked"]:
            locked = pumped
        if bench.out["mode"] == HOLD:
            held = pumped
        if pumped >= limit or held is not None:
            break
    misses = []
    if locked is None:
        misses.append(f"no lock within {limit} cycles (code {bench.out['code']})")
    elif held is None:
        misses.append(f"locked at cycle {locked} but no hold within {limit} cycles")
    if held is not None and bench.out["code"] not in (math.floor(lock), math.ceil(lock)):
        misses.append(f"held code {bench.out['code']}, lock code {lock}")
    return {"misses": misses, "lock_cycle": locked, "hold_cycle": held, "code": bench.out["code"]}


async def lose_lock(bench, divide=16, step_s=5e-9, limit=200):
    """A reference phase hit in tracking that the window sees for many cycles: loss of lock must be declared."""
    if await settle(bench, divide, hold=False) is None:
        return {"misses": ["no lock from the preset"]}
    await bench.cycles(200)
    await clear_loss(bench)
    bench.loop.shift_reference(step_s)
    lost = await bench.until(lambda b: b.out["loss_of_lock"] == 1, limit)
    if lost is None:
        return {"misses": [f"loss of lock not declared within {limit} cycles of a {step_s * 1e9:g} ns step"]}
    status = await bench.read(STATUS)
    misses = [] if status >> 4 & 1 else ["STATUS does not show loss of lock"]
    return {"misses": misses, "loss_cycle": lost}

