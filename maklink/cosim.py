"""The controller RTL in Icarus under cocotb, with the loop model closing the loop around it."""

import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_runner

from maklink.model import CornerModel, Plant

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pll_ctrl.sv"
TOPLEVEL = "pll_ctrl"

# phase window of the model's lock time, and how long lock must hold to count
LOCK_WINDOW_S = 20e-12
HOLD_PERIODS = 250
MAX_PERIODS = 2000
RESET_PERIODS = 4

OUTPUTS = ("band", "icp", "div_sel", "cp_en", "vforce", "dcc_en", "lock", "start", "rdata")

# registers
CTRL, DIV, BAND, ICP, STATUS, GAIN_LOW, GAIN_HIGH = range(7)
CAL_START, RELOCK_EN, DCC_EN, OVERRIDE = 0x01, 0x02, 0x04, 0x08
LOCK, LOL, CAL_DONE, CAL_FAIL, BUSY, RETRY = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20


class CosimError(RuntimeError):
    pass


def single_thread_env():
    """numpy's BLAS threads spin on every small matrix of the plant, so each run gets one."""
    return {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}


def _value(signal, default):
    try:
        return int(signal.value)
    except ValueError:
        return default


class Loop:
    """Drives clk_ref and cnt_clk of pll_ctrl one reference period at a time from a Plant."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.reference = True
        self.cnt_clk_running = True
        # The ring is held while start is high. One that latched in phase runs only after this
        # many releases of start.
        self.ring_frees_after = 0
        self.start_releases = 0
        self._start_high = True
        self.history = []
        self.outputs = {}
        self._time = 0.0
        self._origin = None
        self._bus = (STATUS, 0, 0)
        self._bus_next = None
        self._reset_next = None

    async def start(self):
        """Drive every input before the first period, with reset asserted."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.cnt_clk.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.write.value = 0
        await Timer(1, "ps")
        self._origin = int(get_sim_time("ps"))

    @property
    def now_s(self):
        return self._time

    def _ps(self, seconds):
        return self._origin + round(seconds * 1e12)

    def _sample(self):
        """Outputs after the reference edge. An unknown bit keeps the last value, which the reset test catches."""
        return {name: _value(getattr(self.dut, name), self.outputs.get(name, 0)) for name in OUTPUTS}

    async def period(self):
        """One reference period: the reference edge, the plant, then cnt_clk and the bus."""
        dut = self.dut
        start = self._time
        length = self.plant.reference_period
        reference = self.reference
        address = self._bus[0]
        if reference:
            dut.clk_ref.value = 1
        await ReadOnly()
        self.outputs = self._sample()
        out = self.outputs
        if self._start_high and not out["start"]:
            self.start_releases += 1
        self._start_high = bool(out["start"])
        ring_runs = not out["start"] and self.start_releases >= self.ring_frees_after

        rises = self.plant.step(out["band"], out["icp"], out["div_sel"], bool(out["cp_en"]),
                                out["vforce"], reference=reference)

        events = []
        if reference:
            events.append((self._ps(start + length / 2), "clk_ref", 0))
        events.append((self._ps(start + length / 2), "bus", None))
        # Every cnt_clk pulse ends inside its own period, at the latest on the period's last
        # picosecond, because nothing can be written while the next reference edge is read.
        if self.cnt_clk_running and ring_runs:
            first = self._ps(start) + 1
            last = self._ps(start + length)
            absolute = [min(max(self._ps(start + t), first), last - 1) for t in rises]
            half = round(1e12 / max(self.plant.vco_hz, 1e8))
            for index, rise in enumerate(absolute):
                following = absolute[index + 1] if index + 1 < len(absolute) else last + 1
                events.append((rise, "cnt_clk", 1))
                events.append((max(min(rise + half, following - 1, last), rise + 1), "cnt_clk", 0))
        events.sort(key=lambda event: event[0])

        self.history.append({
            "time": start, "reference": reference, "lock": out["lock"], "rdata": out["rdata"], "addr": address,
            "phase_error": self.plant.phase_error, "vctrl": self.plant.vctrl, "band": out["band"],
            "icp": out["icp"], "vforce": out["vforce"], "cp_en": out["cp_en"],
            "div_sel": out["div_sel"], "dcc_en": out["dcc_en"], "start": out["start"],
            "edges": len(rises) if self.cnt_clk_running and ring_runs else 0,
        })

        now = self._ps(start)
        for when, name, level in events:
            if when > now:
                await Timer(when - now, "ps")
                now = when
            if name == "bus":
                self._drive_bus()
            else:
                getattr(dut, name).value = level
        self._time = start + length
        end = self._ps(self._time)
        if end > now:
            await Timer(end - now, "ps")

    def _drive_bus(self):
        dut = self.dut
        if self._reset_next is not None:
            dut.rst_n.value = self._reset_next
            self._reset_next = None
        addr, data, write = self._bus_next if self._bus_next is not None else (STATUS, 0, 0)
        self._bus_next = None
        self._bus = (addr, data, write)
        dut.addr.value = addr
        dut.wdata.value = data
        dut.write.value = write

    def status(self):
        """The status register as read in the last period, or None when another address was out."""
        last = self.history[-1]
        return last["rdata"] if last["addr"] == STATUS else None

    async def run(self, periods):
        for _ in range(periods):
            await self.period()

    async def reset(self, periods=RESET_PERIODS):
        """Assert reset for PERIODS, release it at a falling edge of clk_ref, return that time."""
        self._reset_next = 0
        await self.period()
        await self.run(periods - 1)
        self._reset_next = 1
        release = self._time + self.plant.reference_period / 2
        await self.period()
        return release

    async def write(self, addr, data):
        self._bus_next = (addr, data, 1)
        await self.run(2)

    async def read(self, addr):
        """Register read: the address goes out at a falling edge and rdata is registered at the next rise."""
        self._bus_next = (addr, 0, 0)
        await self.run(2)
        return self.history[-1]["rdata"]

    async def until(self, condition, limit):
        """Run until CONDITION(self) holds after a period, at most LIMIT periods. Returns the count or None."""
        for count in range(1, limit + 1):
            await self.period()
            if condition(self):
                return count
        return None


def lock_time(history, release, window=LOCK_WINDOW_S):
    """Time from RELEASE to the first reference edge after which every edge has the lock flag
    high and |phase error| within WINDOW, or nan when the record does not end that way."""
    first = None
    for entry in reversed(history):
        if not entry["reference"]:
            return float("nan") if first is None else first - release
        if entry["lock"] and abs(entry["phase_error"]) <= window:
            first = entry["time"]
        else:
            break
    if first is None or first < release:
        return float("nan")
    return first - release


async def power_up(dut, plant, div_sel=1):
    """Drive the inputs, reset the controller and, for another N, write div_sel once it can."""
    loop = Loop(dut, plant)
    await loop.start()
    release = await loop.reset()
    if div_sel != 1:
        # the register block leaves reset two clk_ref edges after rst_n rises
        await loop.run(2)
        await loop.write(DIV, div_sel)
    return loop, release


async def wait_lock(loop, hold=HOLD_PERIODS, limit=MAX_PERIODS):
    """Run until the lock flag has been high for HOLD periods or cal_fail is read. Returns True on lock."""
    held = 0
    for _ in range(limit):
        await loop.period()
        held = held + 1 if loop.history[-1]["lock"] else 0
        if held >= hold:
            return True
        if (loop.status() or 0) & CAL_FAIL:
            return False
    return False


async def summary(loop, release):
    """The cold-start record of the interface, read back through the register bus."""
    measured = list(loop.history)
    band = await loop.read(BAND)
    icp = await loop.read(ICP)
    gain = await loop.read(GAIN_LOW) | (await loop.read(GAIN_HIGH)) << 8
    status = await loop.read(STATUS)
    return {
        "lock_time_s": lock_time(measured, release),
        "band": band,
        "icp": icp,
        "dcount": gain,
        "cal_fail": int(bool(status & CAL_FAIL)),
        "locked": int(bool(status & LOCK)),
        "phase_error_s": float(loop.plant.phase_error),
    }


async def cold_start_run(dut, corner, div_sel):
    """Reset, let the controller calibrate, and follow the loop until lock has held or it failed."""
    loop, release = await power_up(dut, Plant(corner), div_sel)
    await wait_lock(loop)
    result = await summary(loop, release)
    return result, {"release": release, "periods": loop.history}


@cocotb.test()
async def cold_start_test(dut):
    corner = CornerModel.from_json(os.environ["MAKLINK_CORNER"])
    result, history = await cold_start_run(dut, corner, int(os.environ["MAKLINK_DIV_SEL"]))
    Path(os.environ["MAKLINK_RESULT"]).write_text(json.dumps(result) + "\n")
    Path(os.environ["MAKLINK_HISTORY"]).write_text(json.dumps(history) + "\n")


def build(folder, parameters=None):
    """Compile pll_ctrl for Icarus into FOLDER/sim_build with a 1 ps timescale."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CosimError("iverilog and vvp must be on PATH to simulate the controller")
    folder = Path(folder)
    build_dir = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                 timescale=("1ps", "1ps"), parameters=dict(parameters or {}),
                 log_file=folder / "build.log")
    return runner, build_dir


def run_tests(runner, build_dir, module, folder, testcase=None, extra_env=None, paths=()):
    """Run cocotb test MODULE and return {test name: passed} from its results file."""
    folder = Path(folder)
    results = folder / f"{module.rsplit('.', 1)[-1]}.xml"
    if results.exists():
        results.unlink()
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    for path in (ROOT, *paths):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    env = {**single_thread_env(), **(extra_env or {})}
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=testcase, build_dir=build_dir,
                test_dir=folder, results_xml=str(results), extra_env=env,
                log_file=folder / f"{module.rsplit('.', 1)[-1]}.log")
    return read_results(results)


def read_results(path):
    """{test name: passed} from a cocotb JUnit file. A missing or unreadable file raises."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"no results from the simulator ({path} is missing)")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CosimError(f"unreadable results {path}: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise CosimError(f"a test case without a name in {path}")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = not failed
    if not outcome:
        raise CosimError(f"no test cases in {path}")
    return outcome


def cold_start(corner, div_sel, folder, trim_a=None):
    """Run rtl/pll_ctrl.sv under cocotb and Icarus from reset with Plant(corner) closing the loop.
    Returns {"lock_time_s": float or nan, "band": int, "icp": int, "dcount": int, "cal_fail": int,
    "locked": int, "phase_error_s": float}. Raises on a simulator failure."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner_file = folder / "corner.json"
    result_file = folder / "cold_start.json"
    corner.to_json(corner_file)
    if result_file.exists():
        result_file.unlink()
    parameters = {} if trim_a is None else {"TRIM_A": int(trim_a)}
    runner, build_dir = build(folder, parameters)
    env = {"MAKLINK_CORNER": str(corner_file), "MAKLINK_DIV_SEL": str(int(div_sel)),
           "MAKLINK_RESULT": str(result_file), "MAKLINK_HISTORY": str(folder / "history.json")}
    outcome = run_tests(runner, build_dir, "maklink.cosim", folder, testcase="cold_start_test", extra_env=env)
    if not outcome.get("cold_start_test"):
        raise CosimError(f"cold start did not run to its end, see {folder / 'cosim.log'}")
    if not result_file.is_file():
        raise CosimError(f"cold start wrote no result ({result_file})")
    return json.loads(result_file.read_text())
