"""FAGUS control logic on the real-number model: cocotb cases."""

import os
import pathlib

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

ROOT = pathlib.Path(os.environ.get("FAGUS_ROOT", pathlib.Path(__file__).resolve().parents[1]))
CASES = ROOT / "tests" / "cases"

# registers
CTRL, STATUS, BAND, TRIM, CAL_TARGET, CAL_MEAS = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
FMON_WIN, FMON_THR, FMON_DELTA, PMON_WIN, PMON_ACC = 0x6, 0x7, 0x8, 0x9, 0xA

# sequencer states
RESET, BIAS_WAIT, SEARCH, CAL, CLOSE, LOCK_WAIT, LOCKED, LOL, FAIL = range(9)

# the model's typical values, as in model/rnm
FREF = 250e6
BAND0, BAND_STEP = 3.30e9, 0.06
KVI, KVP, RP, IU = 2.16e9, 7.40e9, 4e3, 0.9107e-6
FORCE = 0.25
VCM, VWLO, VWHI = 0.35, 0.245, 0.455
BIAS_WAIT_CYCLES = 256  # tb/Makefile

OUTPUTS = ["band", "trim", "p", "pump_en", "frc_up", "frc_dn", "hold", "osc_rst", "div_rst",
           "bias_fast", "locked", "rdata"]


def band_hz(band):
    return BAND0 * (1 + BAND_STEP) ** band


def nearest_band(target):
    """The band the search should pick: first at or past target, or the one below if closer."""
    for band in range(16):
        if band_hz(band) >= target:
            if band and target - band_hz(band - 1) < band_hz(band) - target:
                return band - 1
            return band
    return None


def parameter(text, name, default=None):
    """A model parameter `name = value` from a parameter file's text, or default if absent."""
    value = default
    for line in text.splitlines():
        key, _, rest = line.split("#")[0].partition("=")
        if key.strip() == name:
            value = float(rest)
    return value


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


def status_fields(value):
    return {
        "state": value & 0xF,
        "locked": (value >> 4) & 1,
        "band_fail": (value >> 5) & 1,
        "cal_fail": (value >> 6) & 1,
        "fail": (value >> 7) & 1,
        "relocks": (value >> 8) & 3,
        "refused": (value >> 10) & 1,
        "lol_cause": (value >> 11) & 7,
    }


def report(name, value):
    """Leave a figure for bench/logic.py beside the results."""
    folder = pathlib.Path(os.environ.get("FAGUS_LOGIC_OUT", "."))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.txt").write_text(f"{name} = {value}\n")


class Bench:
    """Bus, model hooks and waits around fagus_tb."""

    def __init__(self, dut):
        self.dut = dut
        self.period_ns = 1e9 / FREF
        self.temp_nom = 27.0

    # model parameters and reset
    async def start(self, ndiv=20, params="", temp=None, **values):
        dut = self.dut
        text = params + "".join(f"{name} = {value}\n" for name, value in values.items())
        pathlib.Path(cocotb.plusargs["rnm"]).write_text(text)
        self.temp_nom = parameter(text, "temp_nom_c", 27.0)
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.loop_break.value = 0
        dut.ring_offset.value = 0.0
        dut.temp_c.value = self.temp_nom if temp is None else temp
        await Timer(1, unit="ns")
        dut.reload.value = 1
        await Timer(1, unit="ns")
        dut.reload.value = 0
        await Timer(40, unit="ns")
        dut.rst_n.value = 1
        if ndiv != 20:
            # write ndiv after the reset synchroniser lets go, inside BIAS_WAIT
            await self.run(4)
            await self.write(CTRL, (ndiv << 8) | 1)

    async def write(self, addr, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        await FallingEdge(dut.ref_clk)
        return int(dut.rdata.value)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def enable(self, on, ndiv=20):
        await self.write(CTRL, (ndiv << 8) | int(on))

    # observation
    def state(self):
        return int(self.dut.ctrl.state.value)

    def cycle(self):
        return int(self.dut.cycle.value)

    def count(self, name):
        return int(getattr(self.dut, name).value)

    def states_visited(self):
        trace = int(self.dut.state_trace.value)
        changes = min(self.count("state_changes"), 16)
        return [(trace >> (4 * k)) & 0xF for k in reversed(range(changes))]

    async def run(self, cycles):
        await Timer(round(cycles * self.period_ns * 1000), unit="ps")

    async def wait_for(self, condition, limit, poll=256):
        """Wait until condition() holds, at most limit reference cycles."""
        start = self.cycle()
        while not condition():
            if self.cycle() - start > limit:
                return False
            await self.run(poll)
        return True

    async def wait_locked(self, limit=150000):
        return await self.wait_for(lambda: self.state() in (LOCKED, FAIL), limit) and \
            self.state() == LOCKED

    # drop lock: keep the pumps from the filter and run the ring 0.5 % fast, until LOL
    async def drop_lock(self):
        dut = self.dut
        losses = self.count("lol_count")
        dut.loop_break.value = 1
        dut.ring_offset.value = 0.005
        dropped = await self.wait_for(lambda: self.count("lol_count") > losses, 4096, poll=16)
        dut.loop_break.value = 0
        dut.ring_offset.value = 0.0
        return dropped

    def log(self, text):
        self.dut._log.info(text)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def corner_text(corner):
    return (CASES / f"rnm_{corner}.txt").read_text()


@cocotb.test()
async def test_reset_outputs_known(dut):
    """Reset: every output is known while reset is asserted and after its release, with the bus
    inputs unknown through reset and the first 64 cycles after it."""
    bench = Bench(dut)
    unknown = set()

    def check(when):
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
                bench.log(f"{name} unknown {when}: {getattr(dut, name).value}")

    pathlib.Path(cocotb.plusargs["rnm"]).write_text("")
    before = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    bench.log(f"outputs unknown before the first reset: {len(before)}")

    # drive the bus unknown, as an undriven bus would be at power-up
    dut.addr.value = LogicArray("X" * 4)
    dut.wdata.value = LogicArray("X" * 16)
    dut.we.value = Logic("X")

    # assert reset with no clock edge yet
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    check("100 ps into reset")
    await bench.run(8)
    check("in reset")

    # release reset with the bus still unknown
    dut.rst_n.value = 1
    for _ in range(64):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        check("after release")
    bus = {name: str(getattr(dut, name).value) for name in ("addr", "wdata", "we")}
    bench.log(f"bus after release: {bus}")
    assert all(set(value) == {"X"} for value in bus.values()), f"bus not unknown: {bus}"

    # drive the bus known, then read every register back
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    for addr in range(16):
        await bench.read(addr)
        check(f"reading register {addr}")

    values = {name: int(getattr(dut, name).value) for name in
              ("osc_rst", "bias_fast", "div_rst", "hold", "pump_en", "locked")
              if name not in unknown}
    bench.log(f"outputs after release: {values}")
    report("x_outputs", len(unknown))
    assert not unknown, f"outputs unknown after reset: {sorted(unknown)}"
    assert values == {"osc_rst": 1, "bias_fast": 1, "div_rst": 1, "hold": 1, "pump_en": 0,
                      "locked": 0}


@cocotb.test()
async def test_model_parameters_read(dut):
    """Every model parameter is read from the file, whatever its spacing, comments or line end."""
    bench = Bench(dut)
    values = {
        ("vref", "vcm"): ("vcm_v", 0.36), ("vref", "vwlo"): ("vwlo_v", 0.25),
        ("vref", "vwhi"): ("vwhi_v", 0.46), ("pfd", "reset_ps"): ("pfd_reset_ps", 35.0),
        ("cp_p", "unit_a"): ("iu_ua", 0.95), ("cp_p", "dn_ratio"): ("cp_dn_ratio", 1.02),
        ("cp_p", "force_fraction"): ("force_fraction", 0.3),
        ("cp_p", "overlap_max_ps"): ("overlap_max_ps", 70.0), ("cp_i", "ratio"): ("ii_ratio", 2.4),
        ("lf", "rp"): ("rp_kohm", 4.8), ("lf", "cp"): ("cp_pf", 0.66), ("lf", "ci"): ("ci_pf", 5.5),
        ("lf", "vp_min"): ("vp_min_v", 0.21), ("lf", "vp_max"): ("vp_max_v", 0.49),
        ("lf", "vi_min"): ("vi_min_v", 0.22), ("lf", "vi_max"): ("vi_max_v", 0.48),
        ("cp_i", "dn_ratio"): ("cp_i_dn_ratio", 0.97),
        ("ring", "kvi_a"): ("kvi_ghz_per_v", 1.41), ("ring", "kvp_a"): ("kvp_ghz_per_v", 4.94),
        ("ring", "band_a"): ("kv_band", 11), ("ring", "kvi_b"): ("kvi_n16_ghz_per_v", 1.21),
        ("ring", "kvp_b"): ("kvp_n16_ghz_per_v", 4.12), ("ring", "band_b"): ("kv_n16_band", 5),
        ("ring", "drift"): ("drift_ppm_per_c", -150.0), ("ring", "temp_nom"): ("temp_nom_c", 125.0),
        ("div", "delay_ps"): ("div_delay_ps", 90.0), ("div", "fmin_hz"): ("div_fmin_ghz", 2.5),
        ("div", "fmax_hz"): ("div_fmax_ghz", 6.5), ("div", "first_lead"): ("div_first_lead", 3),
        ("div", "high_cycles"): ("div_high_cycles", 6),
        ("sampler", "offset_ps"): ("sampler_offset_ps", -4.0),
        ("ring", "f_hold"): ("band0_ghz", 3.1), ("tb", "half_period_ps"): ("fref_mhz", 200.0),
    }
    scale = {"unit_a": 1e-6, "rp": 1e3, "cp": 1e-12, "ci": 1e-12, "kvi_a": 1e9, "kvp_a": 1e9,
             "kvi_b": 1e9, "kvp_b": 1e9,
             "drift": 1e-6, "fmin_hz": 1e9, "fmax_hz": 1e9, "f_hold": 1e9}
    expected = {"half_period_ps": lambda fref: 0.5e6 / fref}
    # mix spacing, tabs, comments and carriage returns, as other tools write them
    lines = ["# every parameter"]
    for k, (name, value) in enumerate(values.values()):
        lines.append([f"{name} = {value}", f"{name}={value}", f"\t{name}\t=  {value}  # note",
                      f"{name} = {value}\r"][k % 4])
    await bench.start(params="\n".join(lines) + "\n")
    wrong = []
    for (block, variable), (name, value) in values.items():
        scope = dut if block == "tb" else getattr(dut.core, block)
        read = float(getattr(scope, variable).value)
        want = expected[variable](value) if variable in expected else value * scale.get(variable, 1)
        if abs(read - want) > 1e-9 * abs(want):
            wrong.append(f"{name}: {read}")
    assert not wrong, f"parameters not read: {wrong}"


@cocotb.test()
async def test_cold_start(dut):
    """Cold start at tt, N = 20: every state in order, the nearest band, trim and lock."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.wait_locked(), f"no lock, state {bench.state()}"
    lock_cycle = bench.count("lock_cycle")
    bench.log(f"LOCKED {lock_cycle - bench.count('reset_cycle')} cycles after reset")

    visited = bench.states_visited()
    assert visited == [BIAS_WAIT, SEARCH, CAL, CLOSE, LOCK_WAIT, LOCKED], visited

    # check the bias wait held for BIAS_WAIT cycles
    held = bench.count("osc_release_cycle") - bench.count("reset_cycle")
    assert BIAS_WAIT_CYCLES <= held <= BIAS_WAIT_CYCLES + 6, held

    # check the band nearest to 5.0 GHz at the hold level
    band = await bench.read(BAND)
    assert band == nearest_band(20 * FREF), band

    # check trim where dc = W Kvp Ip Rp / (2 N fref) crosses 84 at W = 1024, within a code
    ideal = 84 * 2 * 20 * FREF / (1024 * KVP * RP * IU) - 12
    trim = await bench.read(TRIM)
    measured = signed16(await bench.read(CAL_MEAS))
    expected = 4096 * KVP * IU * (12 + trim) * RP / (2 * 20 * FREF)
    bench.log(f"trim {trim} (ideal {ideal:.2f}), CAL_MEAS {measured} (expected {expected:.1f})")
    assert abs(trim - ideal) <= 1.0
    assert abs(measured - expected) <= 3

    # check the ring on 5.0 GHz, vi inside its window and the monitor quiet over 4096 cycles
    await bench.run(4096)
    ring = float(dut.ring_hz.value)
    vi = float(dut.vi.value)
    st = await bench.status()
    bench.log(f"ring {ring / 1e9:.6f} GHz, vi {vi:.4f} V, status {st}, "
              f"search {float(dut.search_fmin.value) / 1e9:.3f}-"
              f"{float(dut.search_fmax.value) / 1e9:.3f} GHz, "
              f"PMON_ACC {signed16(await bench.read(PMON_ACC))}")
    phase = float(dut.phase_ps.value)
    bench.log(f"fb edge {phase:+.3f} ps from the reference edge")
    assert abs(ring / (20 * FREF) - 1) < 1e-4
    assert abs(phase) < 1.0
    assert VWLO < vi < VWHI
    assert st["state"] == LOCKED and st["locked"] and not (st["band_fail"] or st["cal_fail"])
    assert bench.count("flag_count") == 0 and bench.count("lol_count") == 0
    assert await bench.read(FMON_DELTA) <= 1
    assert bench.count("violations") == 0


@cocotb.test()
async def test_band_search_below_target(dut):
    """Band search that cannot succeed: band 15 below target gives band_fail and FAIL."""
    bench = Bench(dut)
    # set the bank to 2.0-3.1 GHz against 5.0 GHz
    await bench.start(band0_ghz=2.0, band_step=0.03)
    assert not await bench.wait_locked(40000)
    st = await bench.status()
    bench.log(f"status {st}, band {await bench.read(BAND)}")
    assert st["state"] == FAIL and st["band_fail"] and st["fail"] and not st["locked"]
    assert await bench.read(BAND) == 15
    assert bench.states_visited() == [BIAS_WAIT, SEARCH, FAIL]
    assert bench.count("lock_entries") == 0 and int(dut.pump_en.value) == 0


@cocotb.test()
async def test_band_search_above_target(dut):
    """Band search that cannot succeed: band 0 a step above target gives band_fail and FAIL."""
    bench = Bench(dut)
    # set band 0 to 4.5 GHz against 4.0 GHz (N = 16), 12 % above
    await bench.start(ndiv=16, band0_ghz=4.5)
    assert not await bench.wait_locked(40000)
    st = await bench.status()
    bench.log(f"status {st}, band {await bench.read(BAND)}")
    assert st["state"] == FAIL and st["band_fail"] and st["fail"]
    assert await bench.read(BAND) == 0
    assert bench.count("lock_entries") == 0


@cocotb.test()
async def test_calibration_cannot_succeed(dut):
    """Calibration that cannot succeed: cal_fail, the nearest code kept, the loop still locks."""
    bench = Bench(dut)
    # take a third of the pump current, so that dc at code 31 is about 39 against 84
    await bench.start(iu_ua=0.3)
    assert await bench.wait_locked(200000), f"no lock, state {bench.state()}"
    st = await bench.status()
    trim = await bench.read(TRIM)
    measured = signed16(await bench.read(CAL_MEAS))
    expected = 4096 * KVP * 0.3e-6 * (12 + 31) * RP / (2 * 20 * FREF)
    bench.log(f"status {st}, trim {trim}, CAL_MEAS {measured} (expected {expected:.1f})")
    assert st["cal_fail"] and not st["fail"] and st["locked"]
    assert trim == 31
    assert abs(measured - expected) <= 3
    assert bench.count("violations") == 0


@cocotb.test()
async def test_calibration_nearest_kept(dut):
    """Calibration that cannot succeed on a count that peaks below target at code 16: cal_fail,
    and the code whose count came nearest the target kept, not the last one tried."""
    bench = Bench(dut)
    unit_ua, target, peak, fold = 1.5, 200, 16, 0.005

    def fold_back(code):
        return fold * max(0, code - peak)

    # expect dc at each code from the model's equations, the ring forced up and down by step
    band = nearest_band(20 * FREF)

    def count(code, window=1024):
        step = KVP * FORCE * unit_ua * 1e-6 * (12 + code) * RP - fold_back(code) * band_hz(band)
        return 2 * step * window / (20 * FREF)

    errors = sorted((abs(count(code) - target), code) for code in range(32))
    nearest = errors[0][1]
    bench.log(f"expected counts {[round(count(code), 1) for code in range(32)]}, nearest code "
              f"{nearest} ({errors[0][0]:.1f} from target, the next {errors[1][0]:.1f})")
    assert max(count(code) for code in range(32)) < target - 4
    assert errors[1][0] - errors[0][0] >= 4, "the case's nearest code is not clear of the others"

    # Take part of the forced step away above the peak through the ring offset, so that the
    # count falls again. The ring is slowed while forced up and sped up while forced down.
    measured = {}

    async def shape():
        last_trim = None
        while True:
            await First(dut.frc_up.value_change, dut.frc_dn.value_change, dut.trim.value_change)
            await ReadOnly()
            in_cal = int(dut.ctrl.state.value) == CAL
            up, down, trim = int(dut.frc_up.value), int(dut.frc_dn.value), int(dut.trim.value)
            if in_cal and last_trim is not None and trim == last_trim + 1:
                measured[last_trim] = signed16(int(dut.ctrl.dc_prev.value))
            last_trim = trim if in_cal else None
            await Timer(1, unit="ps")
            dut.ring_offset.value = (down - up) * fold_back(trim) if in_cal else 0.0

    await bench.start(iu_ua=unit_ua)
    await bench.run(4)
    await bench.write(CAL_TARGET, target)
    shaper = cocotb.start_soon(shape())

    # read the code kept once the calibration is done
    before = (RESET, BIAS_WAIT, SEARCH, CAL)
    done = await bench.wait_for(lambda: bench.state() not in before, 200000)
    assert done, f"calibration not done, state {bench.state()}"
    trim = await bench.read(TRIM)
    st = await bench.status()
    cal_meas = signed16(await bench.read(CAL_MEAS))
    bench.log(f"measured counts {[measured.get(code) for code in range(31)]}")
    bench.log(f"status {st}, trim {trim} (nearest {nearest}), CAL_MEAS {cal_meas} "
              f"(expected {count(trim, 4096):.1f})")
    off = {code: value for code, value in measured.items() if abs(value - count(code)) > 2}
    assert len(measured) == 31 and not off, f"counts off the model's: {off}"
    assert st["cal_fail"], st
    assert trim == nearest, f"trim {trim}, the nearest code {nearest}"
    assert abs(cal_meas - count(trim, 4096)) <= 3

    # lock at the kept code
    assert await bench.wait_locked(), f"no lock, state {bench.state()}"
    shaper.cancel()
    st = await bench.status()
    assert st["locked"] and st["cal_fail"] and not st["fail"], st
    assert bench.count("violations") == 0


async def static_phase_case(dut, offset_ps):
    bench = Bench(dut)
    await bench.start(sampler_offset_ps=offset_ps)
    assert await bench.wait_locked(), f"no lock, state {bench.state()}"
    await bench.run(4096)
    accumulated = signed16(await bench.read(PMON_ACC))
    window = await bench.read(PMON_WIN)
    st = await bench.status()
    bench.log(f"sampler offset {offset_ps} ps: PMON_ACC {accumulated} of {window}, fb edge "
              f"{float(dut.phase_ps.value):+.3f} ps from the reference edge, status {st}")
    assert st["state"] == LOCKED and bench.count("lol_count") == 0
    # check that the monitor sees the whole offset and reports it
    assert accumulated * (1 if offset_ps > 0 else -1) >= 0.9 * window


@cocotb.test()
async def test_static_phase_plus_15ps(dut):
    """A loop with +15 ps of static phase (sampler offset) locks; PMON_ACC reports it."""
    await static_phase_case(dut, 15.0)


@cocotb.test()
async def test_static_phase_minus_15ps(dut):
    """A loop with -15 ps of static phase (sampler offset) locks; PMON_ACC reports it."""
    await static_phase_case(dut, -15.0)


@cocotb.test()
async def test_separated_relocks(dut):
    """Four relocks, each after LOCKED held 2^16 cycles, all succeed and never reach FAIL."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.wait_locked(), "no first lock"
    for relock in range(1, 5):
        await bench.run(65536 + 256)
        st = await bench.status()
        assert st["state"] == LOCKED and st["relocks"] == 0, st
        assert await bench.drop_lock(), f"loss {relock} not seen"
        assert await bench.wait_locked(), f"relock {relock} failed, state {bench.state()}"
        st = await bench.status()
        bench.log(f"relock {relock}: status {st}")
        assert st["relocks"] == 1 and not st["fail"], st
    assert bench.count("lock_entries") == 5
    assert bench.count("violations") == 0


@cocotb.test()
async def test_relock_limit(dut):
    """A loop that keeps dropping lock relocks three times, then reaches FAIL."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.wait_locked(), "no first lock"
    counts = []
    for loss in range(1, 5):
        await bench.run(2048)
        assert await bench.drop_lock(), f"loss {loss} not seen"
        if not await bench.wait_locked():
            break
        counts.append((await bench.status())["relocks"])
    await bench.run(64)
    st = await bench.status()
    bench.log(f"relock counts {counts}, then status {st}")
    assert counts == [1, 2, 3], f"relock counts read {counts}"
    assert st["state"] == FAIL and st["fail"] and st["relocks"] == 3 and not st["locked"], \
        f"after the fourth loss: {st}"
    assert bench.count("lock_entries") == 4


@cocotb.test()
async def test_disable_clears_flags(dut):
    """Disable returns the sequencer to RESET with fail, band_fail, cal_fail, the relock count and
    the loss cause cleared; after enable the loop starts afresh."""
    bench = Bench(dut)
    flags = ("locked", "band_fail", "cal_fail", "fail", "relocks", "lol_cause")

    async def disable(after):
        await bench.enable(False)
        await bench.run(16)
        st = await bench.status()
        outputs = {name: int(getattr(dut, name).value) for name in
                   ("hold", "pump_en", "osc_rst", "div_rst", "bias_fast", "locked")}
        bench.log(f"disabled after {after}: status {st}, outputs {outputs}")
        assert st["state"] == RESET and not any(st[name] for name in flags), \
            f"disabled after {after}: {st}"
        assert outputs == {"hold": 1, "pump_en": 0, "osc_rst": 1, "div_rst": 1, "bias_fast": 1,
                           "locked": 0}, outputs

    async def enable(after):
        await bench.enable(True)
        assert await bench.wait_locked(), f"no lock after {after}, state {bench.state()}"
        st = await bench.status()
        bench.log(f"locked after {after}: status {st}")
        return st

    # reach FAIL through the relock limit, with fail, relocks = 3 and the loss cause set
    await bench.start()
    assert await bench.wait_locked(), "no first lock"
    for loss in range(1, 5):
        await bench.run(2048)
        assert await bench.drop_lock(), f"loss {loss} not seen"
        if not await bench.wait_locked():
            break
    await bench.run(64)
    st = await bench.status()
    bench.log(f"after four losses: status {st}")
    assert st["state"] == FAIL and st["fail"] and st["relocks"] == 3 and st["lol_cause"], st
    await disable("the relock limit")

    # enable for a fresh start, where a single loss relocks
    st = await enable("the relock limit")
    assert st["state"] == LOCKED and not any(st[name] for name in flags[1:]), st
    assert await bench.drop_lock(), "loss after enable not seen"
    assert await bench.wait_locked(), f"no relock after one loss, state {bench.state()}"
    st = await bench.status()
    bench.log(f"one loss after enable: status {st}")
    assert st["relocks"] == 1 and not st["fail"], st

    # reach FAIL through the band search, the ring 40 % slow and band 15 below target
    await bench.enable(False)
    await bench.run(16)
    dut.ring_offset.value = -0.4
    await bench.enable(True)
    assert await bench.wait_for(lambda: bench.state() == FAIL, 40000), f"state {bench.state()}"
    st = await bench.status()
    assert st["band_fail"] and st["fail"], st
    await disable("band_fail")
    dut.ring_offset.value = 0.0
    st = await enable("band_fail")
    assert not any(st[name] for name in flags[1:]), st

    # set cal_fail with a target that no code reaches
    await bench.enable(False)
    await bench.run(16)
    await bench.write(CAL_TARGET, 1023)
    st = await enable("writing CAL_TARGET = 1023")
    assert st["cal_fail"] and not st["fail"], st
    await disable("cal_fail")
    await bench.write(CAL_TARGET, 84)
    st = await enable("cal_fail")
    assert not any(st[name] for name in flags[1:]), st
    assert bench.count("violations") == 0


@cocotb.test()
async def test_slipping_loop_never_locks(dut):
    """A loop slipping at 0.3 % never reads LOCKED; it times out, relocks and fails."""
    bench = Bench(dut)
    # put band 7 exactly on 5.0 GHz, run the ring 0.3 % fast and keep the pumps from the filter
    await bench.start(band7_ghz=5.0)
    dut.ring_offset.value = 0.003
    dut.loop_break.value = 1
    await bench.wait_for(lambda: bench.state() == FAIL, 400000, poll=1024)
    st = await bench.status()
    bench.log(f"status {st}, lock entries {bench.count('lock_entries')}, "
              f"losses {bench.count('lol_count')}")
    assert bench.count("lock_entries") == 0
    assert st["state"] == FAIL and st["lol_cause"] == 4 and st["relocks"] == 3


@cocotb.test()
async def test_ndiv_write_relocks(dut):
    """An ndiv write while locked restarts SEARCH, moves p under hold, relocks at the new N."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.wait_locked(), "no lock at N = 20"
    moves = bench.count("p_moves_open")
    await bench.write(CTRL, (16 << 8) | 1)
    await bench.run(8)
    assert bench.state() == SEARCH, bench.state()
    assert await bench.wait_locked(), f"no lock at N = 16, state {bench.state()}"
    await bench.run(1024)
    ring = float(dut.ring_hz.value)
    st = await bench.status()
    band = await bench.read(BAND)
    bench.log(f"ring {ring / 1e9:.6f} GHz, band {band}, p {int(dut.p.value)}, status {st}")
    assert int(dut.p.value) == 0 and (await bench.read(CTRL)) >> 8 == 16
    assert bench.count("p_moves_open") == moves + 1 and bench.count("p_moves_closed") == 0
    assert abs(ring / (16 * FREF) - 1) < 1e-4
    assert band == nearest_band(16 * FREF)
    assert st["relocks"] == 0 and st["state"] == LOCKED
    assert bench.count("violations") == 0


@cocotb.test()
async def test_refused_writes(dut):
    """Out-of-range writes (ndiv 21 and 15, windows and target of 0) are refused and flagged."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.wait_locked(), "no lock"
    before = {addr: await bench.read(addr) for addr in (CTRL, CAL_TARGET, FMON_WIN, FMON_THR,
                                                         PMON_WIN)}
    entries = bench.count("lock_entries")
    for addr, value in ((CTRL, (21 << 8) | 1), (CTRL, (15 << 8) | 3), (FMON_WIN, 0),
                        (PMON_WIN, 0), (FMON_THR, 0), (CAL_TARGET, 0), (FMON_WIN, 100)):
        await bench.write(addr, value)
        st = await bench.status()
        assert st["refused"], f"write of {value:#x} to {addr} not flagged"
        await bench.write(STATUS, 1 << 10)
        assert not (await bench.status())["refused"], "refused flag did not clear"
    await bench.run(2048)
    after = {addr: await bench.read(addr) for addr in before}
    st = await bench.status()
    bench.log(f"registers {after}, status {st}")
    assert after == before
    assert st["state"] == LOCKED and bench.count("lock_entries") == entries
    assert bench.count("lol_count") == 0 and int(dut.p.value) == 4

    # check that a write in range is taken and not flagged
    await bench.write(FMON_THR, 3)
    st = await bench.status()
    assert await bench.read(FMON_THR) == 3 and not st["refused"]


@cocotb.test()
async def test_pmon_window_limit(dut):
    """PMON_WIN above 32767, whose sum cannot fit the 16-bit signed PMON_ACC, is refused and
    flagged; a window of 32767 with the loop early every cycle reads +32767 and never wraps."""
    bench = Bench(dut)
    # offset the sampler 60 ps into fb's high time, so that fb is early every cycle
    await bench.start(sampler_offset_ps=60.0)
    assert await bench.wait_locked(), f"no lock, state {bench.state()}"
    await bench.run(2048)
    window = await bench.read(PMON_WIN)
    accumulated = signed16(await bench.read(PMON_ACC))
    bench.log(f"PMON_ACC {accumulated} of {window}")
    assert accumulated == window, "the loop is not early every cycle"

    # write windows whose sum would wrap, each refused with nothing changed
    for value in (40000, 32768, 65535):
        await bench.write(PMON_WIN, value)
        st = await bench.status()
        read = await bench.read(PMON_WIN)
        bench.log(f"PMON_WIN write of {value}: refused {st['refused']}, reads {read}")
        assert st["refused"] and read == window, f"PMON_WIN write of {value}: {st}, reads {read}"
        await bench.write(STATUS, 1 << 10)

    # write the largest window that fits and read its sum over two windows
    await bench.write(PMON_WIN, 32767)
    st = await bench.status()
    assert not st["refused"] and await bench.read(PMON_WIN) == 32767, st
    reads = []
    for _ in range(2 * 32767 // 2048 + 2):
        await bench.run(2048)
        reads.append(signed16(await bench.read(PMON_ACC)))
    st = await bench.status()
    bench.log(f"PMON_ACC every 2048 cycles at a window of 32767: {reads}, status {st}")
    assert st["state"] == LOCKED and bench.count("lol_count") == 0
    assert all(0 < value <= 32767 for value in reads), f"PMON_ACC wrapped: {reads}"
    assert reads[-1] == 32767, f"PMON_ACC {reads[-1]} after two windows of 32767"


async def frequency_step(bench, step):
    """Break the loop, step the ring, and count reference cycles to the monitor's flag."""
    dut = bench.dut
    flags = bench.count("flag_count")
    await FallingEdge(dut.ref_clk)
    start = bench.cycle()
    dut.loop_break.value = 1
    dut.ring_offset.value = step
    await bench.wait_for(lambda: bench.count("flag_count") > flags, 4096, poll=8)
    flagged = bench.count("flag_count") > flags
    cycles = bench.count("flag_cycle") - start if flagged else 4096
    delta = await bench.read(FMON_DELTA)
    dut.loop_break.value = 0
    dut.ring_offset.value = 0.0
    return cycles, delta


@cocotb.test()
async def test_monitor_detects_half_percent(dut):
    """A 0.5 % frequency error after lock is flagged within 1024 reference cycles."""
    bench = Bench(dut)
    await bench.start()
    results = []
    for step in (0.005, -0.005):
        assert await bench.wait_locked(), f"no lock, state {bench.state()}"
        await bench.run(2000)
        cycles, delta = await frequency_step(bench, step)
        bench.log(f"step {step * 100:+.1f} %: flagged after {cycles} cycles, FMON_DELTA {delta}")
        results.append(cycles)
        assert cycles <= 1024 and delta >= 2
    report("detect_cycles", max(results))


@cocotb.test()
async def test_monitor_armed_at_lock(dut):
    """An error present from the lock is flagged within W + 2S + 4 = 644 cycles of arming,
    and not before W + S = 576, where the first comparison falls."""
    bench = Bench(dut)
    await bench.start()
    await RisingEdge(dut.locked)
    dut.loop_break.value = 1
    dut.ring_offset.value = 0.005
    armed = bench.count("cycle")
    await bench.wait_for(lambda: bench.count("flag_count") > 0, 2048, poll=8)
    assert bench.count("flag_count") == 1, "no flag"
    cycles = bench.count("flag_cycle") - armed
    bench.log(f"flagged {cycles} cycles after arming")
    assert 576 <= cycles <= 644


async def each_corner(bench, case, cases, label="N = {}"):
    """Run case(corner, ...) for each (corner, ...) in cases, go on past a failed one, and fail
    at the end naming every one that failed; label names each value after the corner."""
    failed = []
    for corner, *values in cases:
        name = " ".join([corner, *(label.format(value) for value in values)])
        try:
            await case(corner, *values)
            bench.log(f"{name}: passed")
        except (AssertionError, OSError, ValueError) as error:
            failed.append(f"{name}: {error}")
            bench.log(f"{name}: FAILED, {error}")
    assert not failed, "; ".join(failed)


@cocotb.test()
async def test_corners_locked_quiet(dut):
    """A locked loop on each corner's parameters, at N = 16 and N = 20, is never flagged over
    4096 cycles."""
    bench = Bench(dut)

    async def case(corner, ndiv):
        await bench.start(ndiv=ndiv, params=corner_text(corner))
        assert await bench.wait_locked(), \
            f"no lock, state {bench.state()}, status {await bench.status()}"
        await bench.run(4096)
        st = await bench.status()
        bench.log(f"{corner} N = {ndiv}: band {await bench.read(BAND)}, "
                  f"trim {await bench.read(TRIM)}, vi {float(dut.vi.value):.4f} V, "
                  f"FMON_DELTA {await bench.read(FMON_DELTA)}, flags {bench.count('flag_count')}, "
                  f"status {st}")
        assert st["state"] == LOCKED and bench.count("lol_count") == 0, f"status {st}"
        assert bench.count("flag_count") == 0, "flagged"
        assert bench.count("violations") == 0, f"{bench.count('violations')} model violations"

    await each_corner(bench, case, [(corner, ndiv) for corner in CORNERS for ndiv in (16, 20)])


@cocotb.test()
async def test_temperature_drift_60c(dut):
    """On each corner's parameters a die that moves 60 C after lock stays locked, and vi takes up
    the corner's drift inside its window. Every case locks at temp_nom_c, the temperature the
    corner's parameters were measured at, and moves 60 C inside -40 to 125 C: the cold corners
    warm, the hot corners cool, tt does both."""
    bench = Bench(dut)

    async def case(corner, change):
        text = corner_text(corner)
        drift = parameter(text, "drift_ppm_per_c")
        temp_nom = parameter(text, "temp_nom_c")
        assert drift is not None, f"rnm_{corner}.txt gives no drift_ppm_per_c"
        assert temp_nom is not None, f"rnm_{corner}.txt gives no temp_nom_c"
        kvi = parameter(text, "kvi_ghz_per_v", KVI * 1e-9) * 1e9
        window = (parameter(text, "vwlo_v", VWLO), parameter(text, "vwhi_v", VWHI))
        start = temp_nom

        await bench.start(params=text, temp=start)
        assert await bench.wait_locked(), f"no lock at {start:.0f} C, state {bench.state()}"
        await bench.run(4096)
        vi_before = float(dut.vi.value)
        band = await bench.read(BAND)
        first = parameter(text, "band0_ghz", BAND0 * 1e-9)
        f_band = parameter(text, f"band{band}_ghz",
                           first * (1 + parameter(text, "band_step", BAND_STEP)) ** band) * 1e9

        # move the die 60 C in 0.5 C steps over 24000 cycles (96 us), far faster than a die warms
        # or cools
        for step in range(1, 121):
            dut.temp_c.value = start + change * step / 120
            await bench.run(200)
        await bench.run(4096)
        vi_after = float(dut.vi.value)
        expected = -drift * 1e-6 * change * f_band / kvi
        st = await bench.status()
        bench.log(f"{corner}: {start:.0f} -> {start + change:.0f} C, drift {drift} ppm/C, band {band} "
                  f"({f_band * 1e-9:.4f} GHz), vi {vi_before:.4f} -> {vi_after:.4f} V (shift "
                  f"{(vi_after - vi_before) * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV), "
                  f"window {window[0]:.3f}-{window[1]:.3f} V, status {st}")
        assert st["state"] == LOCKED and bench.count("lol_count") == 0, f"lock lost, status {st}"
        assert bench.count("flag_count") == 0, "flagged"
        assert abs((vi_after - vi_before) - expected) < 0.1 * abs(expected), \
            f"vi shift {(vi_after - vi_before) * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV"
        assert window[0] < vi_before < window[1] and window[0] < vi_after < window[1], \
            f"vi {vi_before:.4f} -> {vi_after:.4f} V outside {window[0]:.3f}-{window[1]:.3f} V"
        assert bench.count("violations") == 0, f"{bench.count('violations')} model violations"

    await each_corner(bench, case, [("tt", 60.0), ("tt", -60.0), ("ss_cold", 60.0),
                                    ("ff_cold", 60.0), ("ss_hot", -60.0), ("ff_hot", -60.0)],
                      label="{:+.0f} C")


@cocotb.test()
async def test_vi_window_loss(dut):
    """A ring drifting past what vi can hold (vi at its window edge) drops lock, cause vi."""
    bench = Bench(dut)
    await bench.start()
    assert await bench.wait_locked(), "no lock"
    # slow the ring by up to 5 % over 10000 cycles, so that vi follows it up to 0.115 V above
    # vcm, past the 0.105 V of the window
    for step in range(1, 101):
        dut.ring_offset.value = -0.0005 * step
        await bench.run(100)
        if bench.count("lol_count"):
            break
    await bench.wait_for(lambda: bench.count("lol_count") > 0, 1024, poll=16)
    dut.ring_offset.value = 0.0
    st = await bench.status()
    bench.log(f"status {st}, vi {float(dut.vi.value):.4f} V")
    assert bench.count("lol_count") == 1
    assert st["lol_cause"] == 2 and bench.count("flag_count") == 0
