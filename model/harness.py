"""cocotb harness: the control logic's RTL under Verilator, closed around the model.

Each reference cycle the harness drives ref_clk's falling edge, reads the
logic's codes, enables and divider word into the model, sets vtune_hi and
vtune_lo from the model's vtune, and runs the model to the next falling edge.
The rising edge between, div_clk and mon_clk are then driven at the model's
times.
"""

import heapq
import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import core
from model.fit import Fit
from model.loop import Loop, cold

ROOT = Path(__file__).resolve().parent.parent
DIV_HIGH_S = 1.5e-9
SETTLE_PS = 1
MAX_WAITS = 8

# register map of doc/registers.md
CTRL, NDIV, DEPTH, CODES, STATUS, SEARCH, MON_COUNT, MON_CORR = range(0, 0x20, 4)
ENABLE, SPREAD, DRIFT, MANUAL, IRQ_EN, MON_START = 1, 2, 4, 8, 16, 256
LOCK_LOST_BIT, MON_DONE_BIT = 2, 16
MON_CYCLES = 256000


@dataclass
class Case:
    """What one run of the harness does; stored as JSON for the cocotb process."""
    fit: str
    cycles: int
    writes: list = field(default_factory=list)      # [(cycle, address, data)]
    temperature: list = field(default_factory=list)  # [(time_s, temp_c)], linear between points
    slips: list = field(default_factory=list)        # cycles at which the divider loses one whole cycle
    hold_off: list = field(default_factory=list)     # [(first cycle, last cycle, fraction)]
    monitor_at: int = -1                             # cycle of a MON_START write; the run waits for MON_DONE
    mon_phase: float = 0.0                           # prescaler's starting phase, in its periods
    clear_lost: bool = True                          # count and clear LOCK_LOST as it rises
    record_every: int = 1
    stop_on_lock: bool = False                       # end the run at the first cycle with locked set
    poll_every: int = 50                             # cycles between STATUS reads once the monitor may be done

    def to_json(self):
        return json.dumps(self.__dict__)

    @classmethod
    def from_json(cls, text):
        return cls(**json.loads(text))


def interpolate(profile, t, default):
    """Temperature at t from [(time, temp)] points, held beyond the ends."""
    if not profile:
        return default
    if t <= profile[0][0]:
        return float(profile[0][1])
    for (t0, v0), (t1, v1) in zip(profile, profile[1:]):
        if t <= t1:
            return float(v0 + (v1 - v0) * (t - t0) / (t1 - t0)) if t1 > t0 else float(v1)
    return float(profile[-1][1])


class Harness:
    """The model and the logic, one reference cycle at a time."""

    def __init__(self, dut, fit, case=None):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        self.Timer = Timer
        self.get_sim_time = get_sim_time
        self.dut = dut
        self.fit = fit
        self.case = case or Case(fit="", cycles=0)
        self.loop = Loop(fit)
        cold(self.loop)
        self.loop.state[core.MON_LEFT] = 16.0 * (1.0 - self.case.mon_phase % 1.0) or 16.0
        self.period_ps = 1e12 / fit.fref
        self.now_s = 0.0
        self.base_ps = 0
        self.events = []
        self.div_buffer = np.zeros(64)
        self.mon_buffer = np.zeros(256)
        self.level_buffer = np.zeros(256)
        self.cycle_index = 0
        self.div_edges = []
        self.lost_events = []
        self.lost_armed = True
        self.last_count = 0.0
        self.record = {name: [] for name in ("time", "band", "fine", "p", "vtune", "freq", "locked", "lock_lost",
                                             "cp_en", "preset", "ring_en", "cal_fail", "temp")}
        self.mon_toggles = 0
        self.mon_first = None
        self.mon_last = None

    # clocks and buses
    async def _wait_to(self, t_s):
        target = self.base_ps + int(round(t_s * 1e12))
        now = int(self.get_sim_time("ps"))
        if target > now:
            await self.Timer(target - now, "ps")

    async def start(self):
        """Reset with every input low, clocks stopped; model time 0 is the first rising edge after."""
        dut = self.dut
        for name in ("clk", "rst_n", "psel", "penable", "pwrite", "div_clk", "mon_clk", "vtune_hi", "vtune_lo"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await self.Timer(int(self.period_ps), "ps")
        for _ in range(4):
            dut.clk.value = 1
            await self.Timer(int(self.period_ps / 2), "ps")
            dut.clk.value = 0
            await self.Timer(int(self.period_ps / 2), "ps")
        dut.rst_n.value = 1
        self.base_ps = int(self.get_sim_time("ps")) + int(self.period_ps / 2)
        await self._wait_to(0.0)
        dut.clk.value = 1
        await self.Timer(SETTLE_PS, "ps")
        self._controls()
        self.loop.control[core.WORD] = int(dut.p.value)
        self._schedule(0.0, 1 * (1 / self.fit.fref) / 2, [])

    def _apb(self, address, data, write, phase):
        dut = self.dut
        dut.psel.value = int(phase > 0)
        dut.penable.value = int(phase == 2)
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data

    async def _transfer(self, address, data, write):
        """One APB transfer with the loop running: a setup cycle, then access cycles until pready."""
        self._apb(address, data, write, 1)
        await self.cycle()
        self._apb(address, data, write, 2)
        for _ in range(MAX_WAITS + 1):
            await self.cycle(sample_bus=True)
            if self.ready:
                break
        else:
            raise RuntimeError(f"pready still low after {MAX_WAITS} wait states")
        self._apb(0, 0, False, 0)

    async def write(self, address, data):
        """An APB write over the next two cycles (four for NDIV and DEPTH)."""
        await self._transfer(address, data, True)

    async def read(self, address):
        await self._transfer(address, 0, False)
        return self.prdata

    # one reference cycle
    def _controls(self):
        dut = self.dut
        c = self.loop.control
        c[core.BAND] = int(dut.band.value)
        c[core.FINE] = int(dut.fine.value)
        c[core.CP_EN] = int(dut.cp_en.value)
        c[core.PRESET] = int(dut.preset.value)
        c[core.RING_EN] = int(dut.ring_en.value)
        c[core.BIAS_EN] = int(dut.bias_en.value)
        c[core.WORD] = int(dut.p.value)
        c[core.TEMP] = interpolate(self.case.temperature, self.now_s, self.fit.temp_c)
        c[core.SCALE], c[core.HOLD] = 1.0, 0.0
        for first, last, fraction in self.case.hold_off:
            if first <= self.cycle_index <= last:
                c[core.SCALE], c[core.HOLD] = 1.0 + fraction, 1.0

    def _window(self):
        vtune = self.loop.vtune
        self.dut.vtune_hi.value = int(vtune > self.fit.vwin_hi)
        self.dut.vtune_lo.value = int(vtune < self.fit.vwin_lo)

    def _schedule(self, t_start, t_end, clocks):
        """Model from t_start to t_end; queues its div_clk and mon_clk edges beside the clock's."""
        n_div, n_mon = self.loop.advance(t_end, self.div_buffer, self.mon_buffer, self.level_buffer)
        events = [(t, "clk", level) for t, level in clocks]
        for t in self.div_buffer[:n_div]:
            t = float(t)
            events.append((t, "div_clk", 1))
            events.append((self._fall(t, clocks), "div_clk", 0))
            self.div_edges.append(t)
        for t, level in zip(self.mon_buffer[:n_mon], self.level_buffer[:n_mon]):
            t = float(t)
            events.append((t, "mon_clk", int(level)))
            if level > 0.5:
                self.mon_toggles += 1
                self.mon_last = t
                if self.mon_first is None:
                    self.mon_first = t
        for event in events:
            heapq.heappush(self.events, event)

    @staticmethod
    def _fall(rise, clocks):
        """div_clk falls with a ref_clk edge 0.3 to 2 ns after its rise when there is one, to save a step."""
        for t, _ in clocks:
            if rise + 0.3e-9 <= t <= rise + 2e-9:
                return t
        return rise + DIV_HIGH_S

    async def _drive(self, t_end):
        """Every queued edge before t_end, at its time; edges at one time go in one step."""
        while self.events and self.events[0][0] < t_end:
            t = self.events[0][0]
            await self._wait_to(t)
            while self.events and self.events[0][0] <= t + 0.5e-12:
                _, name, level = heapq.heappop(self.events)
                getattr(self.dut, name).value = level

    async def cycle(self, sample_bus=False):
        """From the falling edge of cycle k to that of cycle k + 1, with the rising edge between.

        The logic's outputs are read just after the falling edge, so a code or
        enable that changes on a rising edge reaches the model half a cycle late.
        """
        dut = self.dut
        period = 1 / self.fit.fref
        k = self.cycle_index
        # the same products as the model's own edge times, so an edge never lands on the wrong side of a span
        fall = (2 * k + 1) * period / 2
        rise = (2 * k + 2) * period / 2
        next_fall = (2 * k + 3) * period / 2
        if k in self.case.slips:
            self.loop.state[core.DIV_LEFT] += 16.0 + self.loop.state[core.CAPTURED]
        await self._drive(fall)
        await self._wait_to(fall)
        dut.clk.value = 0
        await self.Timer(SETTLE_PS, "ps")
        if sample_bus:
            self.prdata = int(dut.prdata.value)
            self.ready = int(dut.pready.value)
        self._controls()
        self._window()
        self._record()
        self._schedule(fall, next_fall, [(rise, 1)])
        await self._drive(next_fall)
        self.now_s = rise
        self.cycle_index += 1

    def _record(self):
        if self.cycle_index % self.case.record_every:
            return
        dut = self.dut
        c = self.loop.control
        r = self.record
        r["time"].append(self.cycle_index / self.fit.fref)
        r["band"].append(int(c[core.BAND]))
        r["fine"].append(int(c[core.FINE]))
        r["p"].append(int(c[core.WORD]))
        r["vtune"].append(self.loop.vtune)
        # the ring's mean frequency since the last record, from its cycle count
        count = self.loop.state[core.RING_CYCLES]
        r["freq"].append((count - self.last_count) * self.fit.fref / self.case.record_every)
        self.last_count = count
        r["locked"].append(int(dut.locked.value))
        r["lock_lost"].append(int(dut.lock_lost.value))
        r["cp_en"].append(int(c[core.CP_EN]))
        r["preset"].append(int(c[core.PRESET]))
        r["ring_en"].append(int(c[core.RING_EN]))
        r["cal_fail"].append(int(dut.cal_fail.value))
        r["temp"].append(float(c[core.TEMP]))

    async def run(self, cycles):
        """The case's cycles, with its writes, lock-loss clearing and monitor request."""
        writes = sorted(self.case.writes)
        result = {}
        while self.cycle_index < cycles:
            if writes and writes[0][0] <= self.cycle_index:
                _, address, data = writes.pop(0)
                await self.write(address, data)
                continue
            if self.case.clear_lost and int(self.dut.lock_lost.value):
                # the clear lands a cycle after the write, so an event counts once until the flag reads low
                if self.lost_armed:
                    self.lost_events.append(self.cycle_index)
                    self.lost_armed = False
                await self.write(STATUS, LOCK_LOST_BIT)
                continue
            self.lost_armed = True
            if self.case.monitor_at >= 0 and self.cycle_index >= self.case.monitor_at and "mon_start" not in result:
                result["mon_start"] = self.cycle_index
                await self.write(CTRL, self.control_word | MON_START)
                result.update(await self._monitor(result["mon_start"]))
                break
            await self.cycle()
            if self.case.stop_on_lock and int(self.dut.locked.value):
                result["locked_cycle"] = self.cycle_index
                break
        return result

    control_word = ENABLE | SPREAD | DRIFT | IRQ_EN

    async def _monitor(self, started):
        """Runs until MON_DONE (bounded), then reads both sums."""
        limit = started + MON_CYCLES + 3 * 4000 + 64
        for _ in range(MON_CYCLES):
            await self.cycle()
        while self.cycle_index < limit:
            for _ in range(self.case.poll_every):
                await self.cycle()
            status = await self.read(STATUS)
            if status & MON_DONE_BIT:
                count = await self.read(MON_COUNT)
                corr = await self.read(MON_CORR)
                if corr >= 1 << 31:
                    corr -= 1 << 32
                return {"mon_count": count, "mon_corr": corr, "mon_done_cycle": self.cycle_index}
        return {"mon_timeout": 1}


def results(harness, extra):
    out = {key: list(values) for key, values in harness.record.items()}
    out["div_edges"] = harness.div_edges
    out["lost_events"] = harness.lost_events
    out["mon_toggles"] = harness.mon_toggles
    out["mon_first"] = harness.mon_first
    out["mon_last"] = harness.mon_last
    out.update(extra)
    return out


try:
    import cocotb

    @cocotb.test()
    async def run_case(dut):
        """The case in $MODEL_CASE; writes the record to $MODEL_RESULT."""
        case = Case.from_json(Path(os.environ["MODEL_CASE"]).read_text())
        fit = Fit.from_json(case.fit)
        harness = Harness(dut, fit, case)
        await harness.start()
        extra = await harness.run(case.cycles)
        Path(os.environ["MODEL_RESULT"]).write_text(json.dumps(results(harness, extra)))
except ImportError:
    pass


def build(build_dir, sources, toplevel="sscg_ctrl"):
    """Verilator model of the logic, under build_dir."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("verilator")
    runner.build(sources=[str(source) for source in sources], hdl_toplevel=toplevel, build_dir=str(build_dir),
                 timescale=("1ns", "1ps"), build_args=["-Wno-fatal", "-O2"], always=False,
                 log_file=str(Path(build_dir) / "build.log"))
    return runner


def run(case, build_dir, sources=None, toplevel="sscg_ctrl", name="case", rebuild=True):
    """Runs one case in its own cocotb process; returns its record.

    With rebuild False the model in build_dir must have been built already
    (cases then run side by side on one build).
    """
    sources = sources or sorted((ROOT / "rtl").glob("*.sv"))
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    if rebuild:
        runner = build(build_dir, logic_sources(sources), toplevel)
    else:
        from cocotb_tools.runner import get_runner
        runner = get_runner("verilator")
    case_path = build_dir / f"{name}.json"
    result_path = build_dir / f"{name}.result.json"
    result_path.unlink(missing_ok=True)
    case_path.write_text(case.to_json())
    runner.test(test_module="model.harness", hdl_toplevel=toplevel, hdl_toplevel_lang="verilog",
                build_dir=str(build_dir), test_dir=str(build_dir), testcase="run_case", results_xml=str(build_dir / f"{name}.xml"),
                extra_env={"MODEL_CASE": str(case_path), "MODEL_RESULT": str(result_path),
                           "PYTHONPATH": str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""),
                           # cocotb would rewrite the asserts of every module the model imports
                           "COCOTB_REWRITE_ASSERTION_FILES": "test_*.py"},
                log_file=str(build_dir / f"{name}.log"))
    if not result_path.is_file():
        raise RuntimeError(f"the harness wrote no result; see {build_dir / (name + '.log')}")
    return json.loads(result_path.read_text())


def logic_sources(sources):
    """The logic's synthesisable sources: testbenches and the co-simulation wrappers left out."""
    skip = ("tb_", "mash_cosim", "mash_sequence")
    return [Path(source) for source in sources if not Path(source).name.startswith(skip)]
