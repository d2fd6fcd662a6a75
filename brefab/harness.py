"""The logic in rtl/ run in Icarus under cocotb around the loop model."""

import importlib
import json
import math
import os
import sys
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, RisingEdge, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_runner

from brefab import model

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "harness"
TOP = "brefab_ctrl"
PERIOD_PS = 20000
CONFIG = "BREFAB_HARNESS_CASES"

# register addresses
CTRL = 0
DIVN = 1
STATUS = 2
BAND = 3
CODE = 4
TRIM = 5
LOOP = 6
TABLE_INDEX = 7
TABLE = 8

# CTRL bits
ENABLE = 1
HOLD_ENABLE = 2
CALIBRATE = 4
OVERRIDE = 8

OUTPUTS = ("band", "code", "trim", "p", "ext", "reload", "cp_en", "oe", "ready", "locked", "mode",
           "loss_of_lock", "cal_done", "cal_fail", "rdata")


class HarnessError(RuntimeError):
    pass


def scaled(values, factor):
    """The parameters with every band's frequencies multiplied by factor."""
    copy = dict(values)
    copy["ring_hz"] = [[factor * frequency for frequency in band] for band in values["ring_hz"]]
    return copy


def divide_ratio(p, ext):
    """N from the divider's program bits: 8 + p with ext high, 16 + p with ext low."""
    return 8 + p if ext else 16 + p


# runner glue

def build(folder=None, sources=None):
    """Compile the RTL for cocotb once; returns the build folder."""
    from brefab.logic_bench import rtl_sources

    folder = Path(folder).resolve() if folder else BUILD / "sim"
    runner = get_runner("icarus")
    runner.build(
        sources=[str(path) for path in (sources or rtl_sources())], hdl_toplevel=TOP,
        build_dir=str(folder), timescale=("1ns", "1ps"), always=True, log_file=str(folder / "build.log"),
    )
    return folder


def start(cases, folder, params):
    """Write the case list of one simulation into its run folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise HarnessError("case names repeat")
    for case in cases:
        (folder / f"{case['name']}.json").unlink(missing_ok=True)
    config = {"params": params, "cases": cases}
    (folder / "cases.json").write_text(json.dumps(config, indent=1))
    return folder


def simulate(cases, folder, params, build_folder):
    """Run the cases in one Icarus simulation; returns each case's outcome by name."""
    folder = start(cases, folder, params)
    runner = get_runner("icarus")
    path = os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])
    try:
        runner.test(
            test_module="brefab.harness", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
            build_dir=str(Path(build_folder).resolve()), test_dir=str(folder), results_xml=str(folder / "results.xml"),
            # cocotb's assertion rewriting would recompile every module that the model imports, scipy's too
            extra_env={CONFIG: str(folder / "cases.json"), "PYTHONPATH": path, "COCOTB_REWRITE_ASSERTION_FILES": ""},
            log_file=str(folder / "sim.log"),
        )
    except (SystemExit, Exception) as error:
        (folder / "runner_error.txt").write_text(f"{type(error).__name__}: {error}\n")
    return {case["name"]: outcome(folder, case["name"]) for case in cases}


def simulate_groups(groups, folder, params, build_folder):
    """Each group of cases in a simulation of its own, all side by side; outcomes by name."""
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(simulate, group, Path(folder) / f"run{index}", params, build_folder)
                for index, group in enumerate(groups)]
        outcomes = {}
        for future in runs:
            outcomes.update(future.result())
    return outcomes


def read_result(folder, name):
    """A case's result as the simulation wrote it; raises HarnessError when missing or garbled."""
    path = Path(folder) / f"{name}.json"
    if not path.exists():
        raise HarnessError(f"no result for {name} (see {Path(folder) / 'sim.log'})")
    try:
        payload = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise HarnessError(f"unreadable result for {name}: {error}") from error
    if not isinstance(payload, dict) or payload.get("case") != name:
        raise HarnessError(f"result file of {name} names another case")
    status = payload.get("status")
    if status == "error":
        raise HarnessError(f"{name} stopped: {payload.get('error')}")
    result = payload.get("result")
    if status != "done" or not isinstance(result, dict) or not isinstance(payload.get("cycles"), int):
        raise HarnessError(f"garbled result for {name}")
    return result


def outcome(folder, name):
    """(result, None) for a case that ran, (None, reason) for one that did not."""
    try:
        return read_result(folder, name), None
    except HarnessError as error:
        return None, str(error)


# the bench inside the simulator

class Bench:
    """One reference cycle at a time: the RTL's controls into the model, its decisions and fb back."""

    def __init__(self, dut, params):
        self.dut = dut
        self.model = model
        self.default = params
        self.values = params
        self.params = model.Parameters.from_dict(params)
        self.loop = None
        self.index = 0
        self.writes = deque()
        self.written = {}
        self.pulses = deque()
        self.out = {}
        self.cycle = None
        self.divide = 16
        self.trace = None
        self.wake = Event()
        # the simulator's bit strings, read without building cocotb's logic values
        self.outputs = [(name, getattr(dut, name)._handle.get_signal_val_binstr) for name in OUTPUTS]
        self.decisions = [getattr(dut, name) for name in ("bb_late", "win_early", "win_late")]
        self.driven = [0, 0, 0, 0]
        self.after_edge = None

    async def reset(self, params=None, seed=1, noise=True, **overrides):
        """Fresh model, reset applied for three reference cycles, then released."""
        if params is not None or self.values is not self.default:
            self.values = params or self.default
            self.params = self.model.Parameters.from_dict(self.values)
        self.loop = self.model.Loop(self.params, seed=seed, noise=noise, **overrides)
        self.writes.clear()
        self.pulses.clear()
        self.written = {}
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("bb_late", "win_early", "win_late", "we", "addr", "wdata", "fb_clk"):
            getattr(dut, name).value = 0
        self.driven = [0, 0, 0, 0]
        self.after_edge = None
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        dut.rst_n.value = 1

        # the reset is released on the second edge, and writes before it are lost
        await self.cycles(2)
        self.index = 0

    def write(self, address, value):
        """Queue a register write; it is registered on the next free reference edge."""
        self.writes.append((address, value))

    async def flush(self):
        """Cycles until every queued write has been registered."""
        while self.writes:
            await self.step()
        await self.step()

    async def read(self, address):
        """A register's value, read through the registered port once the writes before it are done."""
        while self.writes:
            await self.step()
        self.writes.append((address, None))
        await self.step()
        await self.step()
        return self.out["rdata"]

    def preset(self, band, code, divide, hold=True, loop=None, trim=None):
        """Writes that start the loop from a preset band, code and N, skipping calibration."""
        if loop is not None:
            self.write(LOOP, loop)
        if trim is not None:
            self.write(TRIM, trim)
        self.write(BAND, band)
        self.write(CODE, min(0xFFFF, max(0, round(code * 256))))
        self.write(DIVN, divide)
        self.write(CTRL, ENABLE | OVERRIDE | (HOLD_ENABLE if hold else 0))

    async def cycles(self, count):
        for _ in range(count):
            await self.step()

    async def until(self, condition, limit):
        """Cycles run until condition(bench) holds, or None when limit passes first."""
        for count in range(1, limit + 1):
            await self.step()
            if condition(self):
                return count
        return None

    async def step(self):
        """Advance one reference cycle: read the controls after the edge, step the model, drive its answers."""
        dut = self.dut

        # a step that starts just after an edge waits one whole period for the next
        if self.after_edge is not None and get_sim_time("ps") == self.after_edge:
            await Timer(PERIOD_PS, "ps")
        else:
            await RisingEdge(dut.ref_clk)
            await Timer(1, "ps")
        now = get_sim_time("ps")
        self.after_edge = now
        edge = now - 1
        self.index += 1

        out = self.out
        for name, read in self.outputs:
            out[name] = int(read(), 2)
        self.divide = divide_ratio(out["p"], out["ext"])

        cycle = self.loop.step(out["band"], out["code"], out["trim"], self.divide, bool(out["cp_en"]),
                               bool(out["reload"]))
        self.cycle = cycle
        if self.trace is not None:
            self.trace.append((self.index, out["mode"], out["locked"], out["loss_of_lock"], out["band"], out["code"],
                               self.divide, cycle.phase_error_s, cycle.frequency_hz))

        # an input is written only when its value changes
        driven = self.driven
        for index, value in enumerate((cycle.bb_late, cycle.win_early, cycle.win_late)):
            value = 1 if value else 0
            if value != driven[index]:
                self.decisions[index].value = value
                driven[index] = value

        # writes are registered on the next edge
        enable = 0
        if self.writes:
            address, value = self.writes.popleft()
            dut.addr.value = address
            if value is not None:
                dut.wdata.value = value
                enable = 1
                self.written[address] = self.index + 1
        if enable != driven[3]:
            dut.we.value = enable
            driven[3] = enable

        # fb pulses, high for about 40% of the divided period
        width = max(1000, int(0.4 * self.divide / cycle.frequency_hz * 1e12)) if cycle.frequency_hz > 0 else 1000
        for time in cycle.fb_edges:
            if not math.isfinite(time):
                raise HarnessError(f"fb edge at {time}")
            rise = max(now, edge + round(time * 1e12))
            self.pulses.append((rise, rise + width))
        if self.pulses:
            self.wake.set()

    async def drive_fb(self):
        fb = self.dut.fb_clk
        while True:
            if not self.pulses:
                self.wake.clear()
                await self.wake.wait()
                continue
            rise, fall = self.pulses.popleft()
            now = get_sim_time("ps")
            if rise > now:
                await Timer(rise - now, "ps")
            fb.value = 1
            # a pulse never runs into the next one
            if self.pulses:
                fall = min(fall, self.pulses[0][0] - 1)
            now = get_sim_time("ps")
            await Timer(max(1, fall - now), "ps")
            fb.value = 0


def load(script):
    """The coroutine function named module:function."""
    module, _, function = script.partition(":")
    return getattr(importlib.import_module(module), function)


def write_json(path, payload):
    staging = path.with_suffix(".part")
    staging.write_text(json.dumps(payload))
    staging.replace(path)


@cocotb.test()
async def run_cases(dut):
    path = Path(os.environ[CONFIG])
    config = json.loads(path.read_text())
    bench = Bench(dut, config["params"])
    Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi").start(start_high=False)
    cocotb.start_soon(bench.drive_fb())
    for case in config["cases"]:
        name = case["name"]
        try:
            script = load(case["script"])
            await bench.reset(params=case.get("params"), **case.get("loop", {}))
            bench.trace = [] if case.get("trace") else None
            result = await script(bench, **case.get("args", {}))
            payload = {"case": name, "status": "done", "cycles": bench.index, "result": result}
            if bench.trace is not None:
                payload["trace"] = bench.trace
        except Exception as error:
            payload = {"case": name, "status": "error", "cycles": bench.index,
                       "error": f"{type(error).__name__}: {error}"}
        write_json(path.parent / f"{name}.json", payload)
