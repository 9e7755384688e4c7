"""Cases of the logic bench, run by cocotb on Icarus with the model as the plant."""
import dataclasses
import json
import os
import sys

import cocotb
from cocotb.triggers import Timer

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]
from plant import PERIOD_FS, Controls, Plant, expected_trim, nearest_band  # noqa: E402
from simulate import CASES  # noqa: E402
from holm import model  # noqa: E402

HALF_FS = PERIOD_FS // 2
WINDOW_CYCLES = 16

# Clock-to-output of the kit's dfrtp_1 flop at a light load, from the
# sky130_fd_sc_hd Liberty at ff (-40 C, 1.95 V), tt (25 C, 1.80 V) and ss (100 C, 1.60 V).
COARSE_DELAYS_PS = {"ff": 196, "tt": 307, "ss": 631}

STATE_NAMES = ["idle", "wait", "search", "amplitude", "recount", "trim", "acquire", "locked", "failed"]
SEARCH, AMPLITUDE, ACQUIRE, LOCKED, FAILED = 2, 3, 6, 7, 8
STATUS = 5
CTRL_ENABLE, CTRL_TRACK, CTRL_FORCE_ALL, CTRL_RESTART = 0x01, 0x02, 0x1C, 0x20


@dataclasses.dataclass
class Sample:
    """What the bench sees just after one reference edge."""
    cycle: int
    controls: Controls
    pfd_en: int
    ref_fast: int
    lock: int
    fail: int
    status: int
    cause: int
    state: int
    count_done: int
    count: int
    running_sum: int


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.din = 0
        self.writes = []
        self.reset = True
        self.cycle = 0
        self.samples = []
        self.status_valid = True     # addr was at STATUS at the last edge

    # INPUT VECTOR
    def set_field(self, low, width, value):
        mask = ((1 << width) - 1) << low
        self.din = (self.din & ~mask) | ((value << low) & mask)

    def apply(self):
        self.dut.din.value = self.din

    def write(self, address, data):
        self.writes.append((address, data))

    def read_outputs(self):
        dout = int(self.dut.dout.value)
        field = lambda low, width: (dout >> low) & ((1 << width) - 1)
        controls = Controls(pfd_en=field(31, 1), hold=field(29, 2), trim=field(24, 5), band=field(21, 3),
                            code=field(15, 6), target=field(11, 4))
        # After a write, rdata holds the written register for a cycle, so STATUS is kept from before.
        status = field(0, 8) if self.status_valid or not self.samples else self.samples[-1].status
        counter = self.dut.dut.counter
        return Sample(cycle=self.cycle, controls=controls, pfd_en=controls.pfd_en, ref_fast=field(10, 1),
                      lock=field(9, 1), fail=field(8, 1), status=status, cause=(status >> 4) & 7, state=status & 15,
                      count_done=int(counter.done.value), count=int(counter.count.value),
                      running_sum=self.dut.dut.locking.sum.value.to_signed())

    # ONE REFERENCE PERIOD
    async def step(self, plant):
        start = self.cycle * PERIOD_FS
        self.set_field(20, 1, 1)
        self.apply()
        await Timer(1, unit="fs")
        self.status_valid = (self.din >> 8) & 7 == STATUS
        sample = self.read_outputs()
        self.samples.append(sample)

        edges, (high, low) = plant.period(self.cycle, sample.controls)
        self.set_field(13, 1, high)
        self.set_field(12, 1, low)
        self.apply()
        events = [(moment, 0, bits) for moment, bits in edges] + [(start + HALF_FS, 1, None)]
        events.sort()

        now = start + 1
        for moment, kind, bits in events:
            if moment > now:
                await Timer(moment - now, unit="fs")
                now = moment
            if kind == 0:
                self.set_field(14, 5, bits)
            else:
                self.falling_edge()
            self.apply()
        await Timer(start + PERIOD_FS - now, unit="fs")
        self.cycle += 1
        return sample

    def falling_edge(self):
        self.set_field(20, 1, 0)
        self.set_field(19, 1, 0 if self.reset else 1)
        if self.writes:
            address, data = self.writes.pop(0)
            self.set_field(11, 1, 1)
            self.set_field(8, 3, address)
            self.set_field(0, 8, data)
        else:
            self.set_field(11, 1, 0)
            self.set_field(8, 3, STATUS)

    async def run(self, plant, cycles, stop=None):
        """Up to CYCLES periods, or until STOP(sample) is true; returns the samples."""
        taken = []
        for _ in range(cycles):
            sample = await self.step(plant)
            taken.append(sample)
            if stop is not None and stop(sample):
                break
        return taken

    async def restart_from_reset(self, plant, cycles=4):
        self.reset = True
        self.writes = []
        await self.run(plant, cycles)
        self.reset = False
        return self.cycle


# CASE HELPERS
def corner_parameters(corner):
    return model.Parameters.load(os.path.join(os.environ["PROJECT_ROOT"], "holm", "parameters", f"{corner}.json"))


def shifted(p, factor):
    """The corner's curves with every frequency multiplied by FACTOR."""
    curves = {band: [[v, f * factor] for v, f in points] for band, points in p.curves.items()}
    return dataclasses.replace(p, curves=curves)


def linear_amplitudes(offset, step):
    return [offset + step * code for code in range(64)]


def true_count(plant, samples, index):
    """1 GHz edges between the samples that the counter read for the 16-cycle window ending at SAMPLES[INDEX].

    None unless the PFD was on over the whole window, so that the window was the lock detector's.
    """
    if index < WINDOW_CYCLES + 2 or not all(s.pfd_en for s in samples[index - WINDOW_CYCLES - 2:index + 1]):
        return None
    end = samples[index].cycle - 2
    return plant.history[end] - plant.history[end - WINDOW_CYCLES]


class Result:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)

    def as_dict(self):
        return {"name": self.name, "passed": not self.misses, "misses": self.misses, "figures": self.figures}


# CASES
async def cold_lock(bench, p, name):
    """Whole sequence from reset against the model, then 40 windows in lock."""
    result = Result(name)
    plant = Plant(p)
    released = await bench.restart_from_reset(plant)
    samples = await bench.run(plant, 4000, stop=lambda s: s.lock or s.fail)
    last = samples[-1]
    result.check(last.lock, f"no lock after {len(samples)} cycles (state {STATE_NAMES[last.state]}, cause {last.cause})")
    if not last.lock:
        return result, plant

    # START-UP
    # STATUS lags a cycle, so the last cycle that reads wait is already in search.
    waiting = [s for s in samples if s.state == 1][:-1]
    result.check(len(waiting) >= 120, f"only {len(waiting)} cycles of wait")
    expected = {"ref_fast": 1, "pfd_en": 0, "hold": 1, "band": 4, "code": 40}
    for name, value in expected.items():
        seen = {getattr(s, name) if hasattr(s, name) else getattr(s.controls, name) for s in waiting}
        result.check(seen == {value}, f"{name} {sorted(seen)} during the wait, {value} expected")
    later = [s for s in samples if s.state > 2]
    result.check(later and not any(s.ref_fast for s in later), "ref_fast still high after the wait")

    result.figures["cold_lock_us"] = (last.cycle - released) * PERIOD_FS * 1e-9
    spent = {}
    for sample in samples:
        spent[STATE_NAMES[sample.state]] = spent.get(STATE_NAMES[sample.state], 0) + 1
    result.figures["cycles"] = " ".join(f"{name} {count}" for name, count in spent.items())
    band = nearest_band(p)
    trim = expected_trim(p, band)
    result.figures["band"] = last.controls.band
    result.figures["trim"] = last.controls.trim
    result.check(last.controls.band == band, f"band {last.controls.band}, nearest at vmid is {band}")
    result.check(abs(last.controls.trim - trim) <= 1, f"trim {last.controls.trim}, the model's gain trim gives {trim}")
    held = await bench.run(plant, 40 * WINDOW_CYCLES)
    dropped = [s.cycle for s in held if not s.lock]
    result.check(not dropped, f"lock dropped at cycle {dropped[0] if dropped else 0} while the loop was locked")
    largest = max(abs(s.running_sum) for s in held)
    result.figures["largest_sum"] = largest
    result.check(largest <= 1, f"running sum reached {largest} in lock, at most 1 for a steady phase")
    return result, plant


async def stuck_off(bench, p, name, offset):
    """Oscillator held OFFSET below 2.000 GHz once locked, as with vtune at its limit."""
    result, plant = await cold_lock(bench, p, name)
    if result.misses:
        return result
    plant.stuck_frequency = p.n * p.fref - offset
    stuck_at = bench.cycle
    samples = await bench.run(plant, 20 * WINDOW_CYCLES, stop=lambda s: not s.lock)
    dropped = samples[-1]
    windows = (dropped.cycle - stuck_at) / WINDOW_CYCLES
    result.figures["windows_to_drop"] = round(windows, 2)
    result.check(not dropped.lock, "lock held for 20 windows")
    result.check(windows <= 4, f"lock dropped after {windows:.2f} windows, more than four")
    after = await bench.run(plant, 4)
    result.check(any(s.state == SEARCH for s in after), "band search did not restart after the loss of lock")
    return result


async def amplitude_failure(bench, p, name, cause, amplitudes=None, both=False):
    """Calibration that cannot succeed: the flag is raised with its cause and the code stops."""
    result = Result(name)
    plant = Plant(p, amplitudes=amplitudes, both_asserted=both)
    await bench.restart_from_reset(plant)
    samples = await bench.run(plant, 4000, stop=lambda s: s.fail)
    last = samples[-1]
    result.check(last.fail, f"no failure flag after {len(samples)} cycles (state {STATE_NAMES[last.state]})")
    result.check(any(s.state == AMPLITUDE for s in samples), "amplitude calibration never ran")
    held = await bench.run(plant, 1000)
    # STATUS is read on the bus, one cycle behind the fail output.
    result.check(held[-1].cause == cause, f"cause {held[-1].cause}, expected {cause}")
    codes = {s.controls.code for s in held}
    result.check(len(codes) == 1, f"code kept moving after the flag: {sorted(codes)}")
    result.check(all(s.state == FAILED and s.fail and not s.pfd_en for s in held),
                 "the logic left the failed state or enabled the PFD")
    result.figures["code"] = held[-1].controls.code
    return result


async def amplitude_both_sides(bench, p):
    """Reachable windows from either side: calibration stops at the first code inside.

    With 10 mV steps codes 38 to 42 lie inside the window at 0.6 V, and with 40 mV steps only code 10.
    """
    result = Result("amplitude_both_sides")
    runs = [(0.01, 20, 38), (0.01, 60, 42), (0.04, 20, 10), (0.04, 2, 10)]
    for step, start, want in runs:
        plant = Plant(p, amplitudes=linear_amplitudes(0.20, step))
        await bench.restart_from_reset(plant)
        await bench.run(plant, 4)   # reset release passes two synchronizer flops
        bench.write(3, start)
        samples = await bench.run(plant, 3000, stop=lambda s: s.fail or s.state > AMPLITUDE)
        last = samples[-1]
        label = f"{step * 1e3:.0f} mV steps from {start}"
        result.check(not last.fail, f"{label}: fail raised")
        result.check(last.controls.code == want, f"{label}: code {last.controls.code}, {want} expected")
        result.figures[f"code_{step * 1e3:.0f}mv_from_{start}"] = last.controls.code
    return result


async def no_band(bench, p):
    """Every band too fast: band search fails before calibration.

    The curves are moved so that the slowest band at vmid lies two of its
    band steps above 2.000 GHz, beyond the one step that band search accepts.
    """
    result = Result("no_band")
    slowest = model.vco_frequency(p, 7, p.vmid)
    step = model.vco_frequency(p, 6, p.vmid) / slowest
    plant = Plant(shifted(p, 2.000e9 * step ** 2 / slowest))
    await bench.restart_from_reset(plant)
    samples = await bench.run(plant, 2000, stop=lambda s: s.fail)
    result.check(samples[-1].fail, f"no failure flag after {len(samples)} cycles")
    result.check(not any(s.state == AMPLITUDE or s.pfd_en for s in samples), "the sequence went past band search")
    held = await bench.run(plant, 500)
    result.check(held[-1].cause == 4, f"cause {held[-1].cause}, expected 4")
    result.check(all(s.state == FAILED for s in held), "the logic left the failed state")
    return result


async def band_zero(bench, p):
    """The slow corner's curves moved so that 2.000 GHz lies nearest band 0 (design review case 6)."""
    result = Result("band_search_ss_band0")
    slow = shifted(p, 2.004e9 / model.vco_frequency(p, 0, p.vmid))
    result.check(nearest_band(slow) == 0, "the moved curves do not put band 0 nearest")
    plant = Plant(slow)
    await bench.restart_from_reset(plant)
    samples = await bench.run(plant, 2000, stop=lambda s: s.state not in (0, 1, SEARCH))
    last = samples[-1]
    result.check(last.state == AMPLITUDE, f"band search ended in state {STATE_NAMES[last.state]}")
    result.check(last.controls.band == 0, f"band {last.controls.band} kept, band 0 is nearest")
    result.figures["band"] = last.controls.band
    return result


async def forced_start(bench, plant):
    """Reset, then force band, code and trim so that the PFD opens right after the wait."""
    await bench.restart_from_reset(plant, cycles=2)
    await bench.run(plant, 4)   # reset release passes two synchronizer flops
    bench.write(0, CTRL_ENABLE | CTRL_TRACK | CTRL_FORCE_ALL)


def check_counts(result, plant, samples, label):
    checked = 0
    for index, sample in enumerate(samples):
        want = true_count(plant, samples, index) if sample.count_done else None
        if want is None:
            continue
        checked += 1
        if sample.count != want:
            result.check(False, f"{label}: count {sample.count} at cycle {sample.cycle}, {want} edges passed")
    return checked


async def sweep_around_reference(bench, p):
    """fb held at offsets from -1 to +1 ns of ref: lock on the second window and held, every count exact."""
    result = Result("fb_sweep_around_ref")
    plant = Plant(p)
    bench.dut.coarse_delay_fs.value = COARSE_DELAYS_PS["tt"] * 1000
    await forced_start(bench, plant)
    checked = 0
    for step in range(-10, 11):
        offset = step * 100e-12
        bench.write(0, CTRL_ENABLE | CTRL_TRACK | CTRL_FORCE_ALL | CTRL_RESTART)
        await bench.run(plant, 2)
        plant.set_fixed(p.n * p.fref, (bench.cycle + 20) * PERIOD_FS * 1e-15 + offset)
        samples = await bench.run(plant, 400, stop=lambda s: s.pfd_en)
        opened = samples[-1].cycle
        samples = await bench.run(plant, 12 * WINDOW_CYCLES)
        locked = [s.cycle for s in samples if s.lock]
        first = (locked[0] - opened) / WINDOW_CYCLES if locked else None
        # The windows restart on pfd_en, so lock comes with the second window.
        result.check(first is not None and first <= 2.4, f"{offset * 1e12:+.0f} ps: lock at window {first}")
        if locked:
            result.check(all(s.lock for s in samples if s.cycle >= locked[0]), f"{offset * 1e12:+.0f} ps: lock dropped")
        checked += check_counts(result, plant, samples, f"{offset * 1e12:+.0f} ps")
    result.figures["windows_checked"] = checked
    return result


async def sweep_period(bench, p, corner):
    """fb slid over its whole period against ref: every 16-cycle count equals the edges that passed."""
    result = Result(f"fb_sweep_period_{corner}")
    plant = Plant(p)
    bench.dut.coarse_delay_fs.value = COARSE_DELAYS_PS[corner] * 1000
    await forced_start(bench, plant)
    # 1.25 MHz above 2.000 GHz slides fb by 6.25 ps a cycle, one period in 1600 cycles.
    plant.set_fixed(p.n * p.fref + 1.25e6, (bench.cycle + 2) * PERIOD_FS * 1e-15 + 0.3e-9)
    samples = await bench.run(plant, 1800)
    checked = check_counts(result, plant, samples, "slide")
    result.check(checked >= 100, f"only {checked} windows were checked")
    result.figures["windows_checked"] = checked
    bench.dut.coarse_delay_fs.value = 0
    return result


async def run_case(bench, name):
    if name.startswith("cold_lock"):
        path = os.environ.get("LOGIC_PARAMETERS")
        if name == "cold_lock" and path:
            p = model.Parameters.load(path)
        else:
            p = corner_parameters(name.rsplit("_", 1)[1])
        result, _ = await cold_lock(bench, p, name)
        return result
    tt = corner_parameters("tt")
    if name == "unreachable_window":
        # Steps of 50 mV straddle the 45 mV window at 0.6 V: code 9 is below it, code 10 above.
        return await amplitude_failure(bench, tt, name, 1, amplitudes=linear_amplitudes(0.125, 0.05))
    if name == "both_comparators":
        return await amplitude_failure(bench, tt, name, 2, both=True)
    if name == "end_stop":
        return await amplitude_failure(bench, tt, name, 3, amplitudes=linear_amplitudes(0.30, 0.002))
    if name == "amplitude_both_sides":
        return await amplitude_both_sides(bench, tt)
    if name == "no_band":
        return await no_band(bench, tt)
    if name == "stuck_5mhz_off":
        return await stuck_off(bench, tt, name, 5e6)
    if name == "stuck_10mhz_off":
        # 5 MHz at the divider's 1 GHz input, 159.2 counts a window
        return await stuck_off(bench, tt, name, 10e6)
    if name == "fb_sweep_around_ref":
        return await sweep_around_reference(bench, tt)
    if name.startswith("fb_sweep_period"):
        return await sweep_period(bench, tt, name.rsplit("_", 1)[1])
    if name == "band_search_ss_band0":
        return await band_zero(bench, corner_parameters("ss"))
    raise ValueError(f"unknown case {name}")


@cocotb.test()
async def logic_bench(dut):
    names = [name for name in os.environ.get("LOGIC_CASES", ",".join(CASES)).split(",") if name]
    bench = Bench(dut)
    bench.set_field(8, 3, STATUS)
    bench.apply()
    results = []
    for name in names:
        try:
            result = await run_case(bench, name)
            results.append(result.as_dict())
        except Exception as error:  # a case that cannot run is a miss
            results.append({"name": name, "passed": False, "misses": [f"{type(error).__name__}: {error}"],
                            "figures": {}})
        with open(os.environ["LOGIC_RESULTS"], "w") as handle:
            json.dump(results, handle, indent=1)
