# ==============================================================================
# logic.py  Lane logic on Icarus: cocotb cases and duty search
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_results, get_runner

from aalspur import prbs
from aalspur.detector import CODES, Detector, check_table

ROOT            = Path(__file__).resolve().parent.parent
RTL             = ROOT / "rtl"
TOP             = "aalspur_logic"
REQUEST_VAR     = "AALSPUR_LOGIC_REQUEST"
TIMESCALE       = ("1ns", "1ps")
SEED            = 1

# Clocks and analog delays, ns
PAR_NS          = 6.4
WORD_NS         = 12.8
TREE_NS         = 0.5        # ck_word behind ck_par
CMP_NS          = 1.0        # comparator and SR latch
TAU_NS          = 150.0

# Register map
CONTROL         = 0x0
PRESETS         = 0x1
BIAS_WAIT       = 0x2
CMFB_WAIT       = 0x3
SETTLE_WAIT     = 0x4
DUTY_LIMIT      = 0x5
STATUS          = 0x8
FLIPS           = 0x9
ERRORS          = 0xA
LOSSES          = 0xB

# Sequencer states
OFF, BIAS, CMFB, DUTY, PRESET, SEND = range(6)
STATE_NAMES     = ("OFF", "BIAS", "CMFB", "DUTY", "PRESET", "SEND")

# Register defaults and bench counts, in ck_word cycles or words
RESET_CODE        = 16
SETTLE_CYCLES     = 96
HUNT_WORDS        = 64
READ_WORDS        = 12
RESET_SYNC_CYCLES = 2          # word-clock edges from rst_n high to release
PIPELINE_CYCLES   = 4          # control register, sequencer, word register, gearbox
SEQUENCE_CYCLES   = 8000       # reset to SEND, the longest duty search included


class LogicError(RuntimeError):
    pass


# ==============================================================================
# Host side: build and run on Icarus
# ==============================================================================

def sources():
    packages = sorted(RTL.glob("*_pkg.sv"))
    modules = sorted(path for path in RTL.glob("*.sv") if path not in packages)
    if not modules:
        raise LogicError(f"no SystemVerilog modules in {RTL}")
    return packages + modules


def presets(package_file=None):
    """Preset constants of the generated package, by name."""
    text = Path(package_file or RTL / "presets_pkg.sv").read_text()
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+logic\s*\[1:0\]\s*(\w+)\s*=\s*2'd(\d)\s*;", text)}
    names = [f"{field}_{length}" for length in (24, 8) for field in ("PE_CUR", "EARLY", "LATE")]
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("presets package lacks " + ", ".join(missing))
    return found


def output_ports(top_file=None):
    """Output ports of the top module with their widths, from its header."""
    text = Path(top_file or RTL / f"{TOP}.sv").read_text()
    header = text.split(");", 1)[0]
    ports = {}
    for match in re.finditer(r"output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header):
        high, low, name = match.groups()
        ports[name] = abs(int(high) - int(low)) + 1 if high is not None else 1
    if not ports:
        raise LogicError("no output ports found in the top module")
    return ports


def _runner(workdir):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicError("Icarus Verilog (iverilog, vvp) is not on the path")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                     timescale=TIMESCALE, always=True, log_file=workdir / "build.log")
    except Exception as error:
        raise LogicError(f"Icarus build failed, see {workdir / 'build.log'}: {error}") from error
    return runner


def simulate(workdir, testcase, request):
    """Build the RTL, run one cocotb test on it and return what it wrote."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = _runner(workdir)
    log = workdir / f"{testcase}.log"

    request = dict(request, out=str(workdir / f"{testcase}.json"))
    request_file = workdir / f"{testcase}.request.json"
    request_file.write_text(json.dumps(request))
    out = Path(request["out"])
    if out.exists():
        out.unlink()

    try:
        runner.test(test_module="aalspur.logic", hdl_toplevel=TOP, testcase=testcase,
                    build_dir=workdir / "sim_build", test_dir=workdir,
                    results_xml=str(workdir / f"{testcase}.xml"), seed=SEED,
                    extra_env={REQUEST_VAR: str(request_file)}, timescale=TIMESCALE,
                    log_file=log)
    except Exception as error:
        raise LogicError(f"simulation {testcase} failed, see {log}: {error}") from error
    if not out.is_file():
        raise LogicError(f"simulation {testcase} wrote no results, see {log}")
    _, failed = get_results(workdir / f"{testcase}.xml")
    if failed:
        raise LogicError(f"cocotb test {testcase} raised, see {log}")
    results = json.loads(out.read_text())
    cases = request.get("cases")
    if cases is not None and len(results.get("cases", [])) != len(cases):
        raise LogicError(f"simulation {testcase} returned {len(results.get('cases', []))} "
                         f"of {len(cases)} cases, see {log}")
    return results


def search_code(code_table_ps, offset_mv, duty, tau_ns, workdir, settle_cycles=None):
    """DUTY search of the RTL around the detector model, from reset to SEND."""
    case = duty_case("search", code_table_ps, offset_mv, duty, tau_ns, settle_cycles=settle_cycles)
    raw = simulate(workdir, "run_cases", {"cases": [case]})["cases"][0]
    if not raw.get("reached_send"):
        raise LogicError(f"sequence did not reach SEND, it stopped in {raw.get('state_name')}")
    return {
        "code":           raw["code"],
        "straight":       raw["straight"],
        "swapped":        raw["swapped"],
        "timeout":        raw["timeout"],
        "straight_found": raw["straight_found"],
        "swapped_found":  raw["swapped_found"],
        "trace":          raw["trace"],
    }


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def duty_case(name, code_table_ps, offset_mv, duty, tau_ns=TAU_NS, settle_cycles=None):
    table = check_table(code_table_ps, rising=False)
    return {"kind": "duty", "name": name, "table": [float(value) for value in table],
            "offset_mv": float(offset_mv), "duty": float(duty), "tau_ns": float(tau_ns),
            "settle_cycles": settle_cycles}


def tie_case(name, code_table_ps, duty, code, swap, tau_ns=TAU_NS, settle_cycles=None):
    """Duty case whose pass meets an exact tie at a code.

    The offset puts the comparator's threshold on the code's settled level,
    so each decision there follows the filter's residual from the code
    before. A code that the search reaches from below and checks from above,
    such as 14, then gets two answers.
    """
    level = Detector(code_table_ps, 0.0, duty, tau_ns).settled_mv(code)
    return duty_case(name, code_table_ps, level if swap else -level, duty, tau_ns,
                     settle_cycles=settle_cycles)


# ==============================================================================
# Judges
# ==============================================================================

def judge_duty(case, raw):
    """Reasons why a duty case failed, empty when it passed."""
    detector = Detector(case["table"], case["offset_mv"], case["duty"], case["tau_ns"])
    _, straight_bracket = detector.flip_code(False)
    _, swapped_bracket = detector.flip_code(True)
    reasons = []
    if not raw.get("reached_send"):
        return [f"stopped in {raw.get('state_name')}, never reached SEND"]
    if raw["dcc_out"] != raw["code"]:
        reasons.append(f"dcc output {raw['dcc_out']} is not the kept code {raw['code']}")

    if straight_bracket and swapped_bracket:
        if raw["timeout"]:
            reasons.append("time-out flagged on a reachable duty")
        if not (raw["straight_found"] and raw["swapped_found"]):
            reasons.append("a flip code was not bracketed")
        settle = case.get("settle_cycles") or SETTLE_CYCLES
        margin = detector.residual_mv(settle * WORD_NS)
        for name, swap in (("straight", False), ("swapped", True)):
            allowed = detector.flip_codes(swap, margin)
            if raw[name] not in allowed:
                reasons.append(f"{name} flip {raw[name]}, model floor {' or '.join(map(str, allowed))}")
        if not detector.within_one_step(raw["code"]):
            reasons.append(f"kept code {raw['code']} more than one step from the balance "
                           f"at {detector.balance():.2f}")
    else:
        if not raw["timeout"]:
            reasons.append("no bracket, but no time-out flagged")
        if raw["code"] != detector.kept_code():
            reasons.append(f"kept code {raw['code']}, best code {detector.kept_code()}")
    return reasons


def halves_to_bits(halves):
    """Serial order of the gearbox output, bit 0 of each half first."""
    return [(int(half) >> bit) & 1 for half in halves for bit in range(16)]


def word_order_errors(halves, words):
    """Places where the gearbox output leaves the order low half, high half
    of consecutive words, counted from the first low half of any word."""
    lows = {word & 0xFFFF: index for index, word in enumerate(words)}
    start = next((place for place, half in enumerate(halves) if half in lows), None)
    if start is None:
        raise ValueError("no word's low half ever appears at the gearbox output")
    first = lows[halves[start]]
    errors = []
    for step, half in enumerate(halves[start:]):
        index = first + step // 2
        if index >= len(words):
            break
        expected = words[index] & 0xFFFF if step % 2 == 0 else words[index] >> 16
        if half != expected:
            errors.append(start + step)
    return errors


def judge_send(case, raw):
    halves = raw["halves"]
    start = next((place for place, half in enumerate(halves) if half), None)
    if start is None:
        return ["the gearbox output never left zero"]
    if len(halves) - start < 2 * case["words"]:
        return [f"only {len(halves) - start} halves sent, {2 * case['words']} needed"]

    if case["data"] == "user":
        try:
            errors = word_order_errors(halves, raw["user_words"])
        except ValueError as error:
            return [str(error)]
        return [f"mixed or misordered halves at {errors[:4]}"] if errors else []

    order = 7 if case["data"] == "prbs7" else 15
    sent = halves_to_bits(halves[start:])
    expected = prbs.bits(order, len(sent)).tolist()
    if sent != expected:
        wrong = next(index for index, (a, b) in enumerate(zip(sent, expected)) if a != b)
        return [f"PRBS{order} differs from the reference at bit {wrong}"]
    return []


def judge_checker(case, raw):
    words = case["words"]
    stream = case["stream"]
    reasons = []
    if stream in ("prbs7", "prbs15"):
        if not raw["locked"]:
            reasons.append("no lock on a clean PRBS")
        if raw["errors"] != case.get("injected", 0):
            reasons.append(f"{raw['errors']} errors, {case.get('injected', 0)} injected")
        if raw["lock_lost"]:
            reasons.append(f"lock lost {raw['lock_lost']} times")
    elif stream == "lock_then_dead":
        if raw["lock_lost"] < 1:
            reasons.append("lock not lost when the stream died")
        if raw["errors"] < 1:
            reasons.append("a dead stream after lock read error-free")
    else:
        if raw["locked"]:
            reasons.append(f"locked on a {stream} stream")
        if raw["errors"] < words // HUNT_WORDS:
            reasons.append(f"{raw['errors']} errors in {words} words without lock")
    return reasons


def judge_control(case, raw):
    reasons = []
    if not raw.get("reached_send"):
        reasons.append(f"stopped in {raw.get('state_name')} after {case['action']}")
    if case["action"] == "power_down":
        if raw["state_while"] != OFF:
            reasons.append(f"state {STATE_NAMES[raw['state_while']]} while powered down")
        if not raw["pd_while"]:
            reasons.append("pd low while powered down")
        if raw["cmp_clk_pulses_while"]:
            reasons.append("comparator clocked while powered down")
        if raw["d_nonzero_while"]:
            reasons.append("data sent while powered down")
    else:
        if not raw["flags_cleared"]:
            reasons.append("flags not cleared by the restart")
        if raw["state_after"] not in (BIAS, CMFB):
            reasons.append(f"state {STATE_NAMES[raw['state_after']]} right after the restart")
    if raw.get("code") is not None and raw["code"] != case["expected_code"]:
        reasons.append(f"kept code {raw['code']} after the {case['action']}, "
                       f"{case['expected_code']} expected")
    if case.get("phase") == "send" and raw.get("send_errors"):
        reasons.append(raw["send_errors"])
    return reasons


def judge_override(case, raw):
    reasons = []
    if not raw.get("reached_send"):
        reasons.append(f"stopped in {raw.get('state_name')}")
    if raw["dcc_out"] != case["code"]:
        reasons.append(f"dcc {raw['dcc_out']} with override code {case['code']}")
    if raw["cmp_clk_pulses"]:
        reasons.append(f"{raw['cmp_clk_pulses']} comparator decisions with the override on")
    return reasons


def judge_channel(case, raw):
    expected = case["presets"]
    got = {"pe_cur": raw["pe_cur"], "early": raw["early"], "late": raw["late"]}
    return [] if got == expected else [f"outputs {got}, presets {expected}"]


JUDGES = {
    "duty":     judge_duty,
    "send":     judge_send,
    "checker":  judge_checker,
    "control":  judge_control,
    "override": judge_override,
    "channel":  judge_channel,
}


def judge(case, raw):
    if raw.get("name") != case["name"]:
        raise LogicError(f"results out of step: {raw.get('name')} for case {case['name']}")
    return JUDGES[case["kind"]](case, raw)


def unknown_bits(values):
    """Unknown output bits over every sample: {port: count} from binary strings."""
    counts = {}
    for port, samples in values.items():
        if not samples:
            raise ValueError(f"output {port} was never sampled")
        width = len(samples[0])
        bad = set()
        for sample in samples:
            if len(sample) != width:
                raise ValueError(f"output {port} changed width")
            bad.update(place for place, char in enumerate(sample) if char not in "01")
        counts[port] = len(bad)
    return counts


# ==============================================================================
# Simulator side: cocotb driver of the top module
# ==============================================================================

def _now():
    return float(get_sim_time(unit="ns"))


def _int(handle):
    value = handle.value
    if not value.is_resolvable:
        raise LogicError(f"{handle._name} is unknown: {value}")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Lane:
    def __init__(self, dut):
        self.dut = dut
        self.clocks = []
        self.detector = None
        self.trace = []
        self.cmp_clk_pulses = 0
        self.tasks = []
        self.halves = []

    async def start_clocks(self, tree_ns=TREE_NS):
        for clock in self.clocks:
            clock.stop()
        await Timer(1, unit="ns")
        par = Clock(self.dut.ck_par, PAR_NS, unit="ns")
        word = Clock(self.dut.ck_word, WORD_NS, unit="ns")
        par.start(start_high=True)
        await Timer(tree_ns, unit="ns")
        word.start(start_high=True)
        self.clocks = [par, word]

    def quiet_inputs(self):
        dut = self.dut
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        dut.user_word.value = 0
        dut.rx_word.value = 0
        dut.cmp_out.value = 0

    async def reset(self):
        self.stop_tasks()
        self.quiet_inputs()
        self.dut.rst_n.value = 0
        for _ in range(3):
            await FallingEdge(self.dut.ck_word)
        self.trace = []
        self.cmp_clk_pulses = 0
        self.tasks.append(cocotb.start_soon(self._count_cmp_clk()))
        if self.detector is not None:
            self.detector.start(_int(self.dut.dcc), _now())
            self.trace.append(["code", _now(), _int(self.dut.dcc)])
            self.tasks.append(cocotb.start_soon(self._follow_code()))
            self.tasks.append(cocotb.start_soon(self._answer()))
        self.dut.rst_n.value = 1

        # Registers take writes once the reset synchroniser lets go
        for _ in range(RESET_SYNC_CYCLES + 1):
            await FallingEdge(self.dut.ck_word)

    def stop_tasks(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # Register port
    async def write(self, address, value):
        await FallingEdge(self.dut.ck_word)
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = value
        self.dut.reg_write.value = 1
        await FallingEdge(self.dut.ck_word)
        self.dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.ck_word)
        self.dut.reg_address.value = address
        await RisingEdge(self.dut.ck_word)
        await FallingEdge(self.dut.ck_word)
        return _int(self.dut.reg_read_data)

    async def status(self):
        word = await self.read(STATUS)
        flips = await self.read(FLIPS)
        return {
            "state":          word & 0x7,
            "timeout":        (word >> 3) & 1,
            "straight_found": (word >> 4) & 1,
            "swapped_found":  (word >> 5) & 1,
            "locked":         (word >> 6) & 1,
            "code":           (word >> 8) & 0x1F,
            "straight":       flips & 0x1F,
            "swapped":        (flips >> 8) & 0x1F,
        }

    async def wait_state(self, wanted, cycles=SEQUENCE_CYCLES, every=16):
        waited = 0
        while waited < cycles:
            state = (await self.read(STATUS)) & 0x7
            if state == wanted:
                return True
            for _ in range(every):
                await RisingEdge(self.dut.ck_word)
            waited += every + 2
        return False

    async def short_waits(self):
        await self.write(BIAS_WAIT, 4)
        await self.write(CMFB_WAIT, 4)

    # Duty loop around the detector model
    async def _follow_code(self):
        while True:
            await ValueChange(self.dut.dcc)
            if not self.dut.dcc.value.is_resolvable:
                raise LogicError(f"dcc went unknown at {_now()} ns")
            code = _int(self.dut.dcc)
            self.detector.set_code(code, _now())
            self.trace.append(["code", _now(), code])

    async def _answer(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            time = _now()
            swap = _int(self.dut.swap)
            decision = self.detector.decide(time, swap)
            self.trace.append(["decide", time, self.detector.code, swap, decision,
                               self.detector.vdiff_mv(time)])
            await Timer(CMP_NS, unit="ns")
            self.dut.cmp_out.value = decision

    async def _count_cmp_clk(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            self.cmp_clk_pulses += 1

    async def capture_halves(self, count):
        self.halves = []
        for _ in range(count):
            await FallingEdge(self.dut.ck_par)
            self.halves.append(_int(self.dut.d))
        return self.halves


# ------------------------------------------------------------------------------
# Case runners
# ------------------------------------------------------------------------------

async def _run_duty(lane, case):
    lane.detector = Detector(case["table"], case["offset_mv"], case["duty"], case["tau_ns"])
    await lane.reset()
    if case.get("settle_cycles") is not None:
        await lane.write(SETTLE_WAIT, int(case["settle_cycles"]))
    reached = await lane.wait_state(SEND)
    status = await lane.status()
    lane.stop_tasks()
    return dict(status, name=case["name"], reached_send=reached,
                state_name=STATE_NAMES[status["state"]] if status["state"] < 6 else "?",
                dcc_out=_int(lane.dut.dcc), trace=lane.trace,
                decisions=sum(1 for event in lane.trace if event[0] == "decide"))


async def _user_words(lane, words):
    for word in words:
        await RisingEdge(lane.dut.ck_word)
        await Timer(2, unit="ns")
        lane.dut.user_word.value = word


async def _run_send(lane, case):
    lane.detector = None
    await lane.start_clocks(case.get("tree_ns", TREE_NS))
    await lane.reset()
    await lane.short_waits()
    select = {"prbs7": 0, "prbs15": 1, "user": 2}[case["data"]]
    await lane.write(CONTROL, (select << 2) | (1 << 4) | (RESET_CODE << 5) | (1 << 15))
    words = []
    feeder = None
    if case["data"] == "user":
        words = [(index + 1) | ((0xC000 | (index + 1)) << 16) for index in range(case["words"] + 40)]
        feeder = cocotb.start_soon(_user_words(lane, words))
    halves = await lane.capture_halves(2 * case["words"] + 60)
    reached = await lane.wait_state(SEND, cycles=200, every=1)
    if feeder is not None:
        feeder.cancel()
    await lane.start_clocks(TREE_NS)
    return {"name": case["name"], "reached_send": reached, "halves": halves, "user_words": words}


def _stream(case):
    count = case["words"]
    kind = case["stream"]
    if kind == "stuck0":
        return [0] * count
    if kind == "stuck1":
        return [0xFFFFFFFF] * count
    order = 15 if kind == "prbs15" else 7
    words = [int(word) for word in prbs.words(prbs.bits(order, 32 * count), 32)]
    if kind == "inverted7":
        words = [word ^ 0xFFFFFFFF for word in words]
    if kind == "lock_then_dead":
        words = words[:100] + [0] * (count - 100)
    for index, bit in case.get("flips", []):
        words[index] ^= 1 << bit
    return words


async def _run_checker(lane, case):
    lane.detector = None
    await lane.reset()
    select = 1 if case["stream"] == "prbs15" else 0
    await lane.write(CONTROL, (select << 2) | (1 << 4) | (RESET_CODE << 5) | (1 << 14))
    # The stream runs on while the counters are read, so the reads see the
    # state after exactly the listed words.
    stream = _stream(dict(case, words=case["words"] + READ_WORDS))
    feeder = cocotb.start_soon(_rx_words(lane, stream))
    for _ in range(case["words"]):
        await FallingEdge(lane.dut.ck_word)
    locked = (await lane.read(STATUS) >> 6) & 1
    errors = await lane.read(ERRORS)
    lost = await lane.read(LOSSES)
    feeder.cancel()
    return {"name": case["name"], "locked": locked, "errors": errors, "lock_lost": lost}


async def _rx_words(lane, words):
    for word in words:
        await FallingEdge(lane.dut.ck_word)
        lane.dut.rx_word.value = word


async def _run_control(lane, case):
    lane.detector = Detector(case["table"], case["offset_mv"], case["duty"], case["tau_ns"])
    await lane.reset()
    result = {"name": case["name"]}
    phase = case["phase"]
    reached = await lane.wait_state(DUTY if phase == "duty" else SEND)
    if not reached:
        lane.stop_tasks()
        return dict(result, reached_send=False, state_name=f"never reached {phase}")
    for _ in range(case.get("into_cycles", 0)):
        await RisingEdge(lane.dut.ck_word)

    if case["action"] == "power_down":
        await lane.write(CONTROL, 1)
        for _ in range(PIPELINE_CYCLES):
            await RisingEdge(lane.dut.ck_word)
        pulses = lane.cmp_clk_pulses
        nonzero = 0
        pd = 1
        for _ in range(100):
            await FallingEdge(lane.dut.ck_par)
            nonzero += _int(lane.dut.d) != 0
            pd &= _int(lane.dut.pd)
        result.update(state_while=(await lane.read(STATUS)) & 0x7, pd_while=pd,
                      cmp_clk_pulses_while=lane.cmp_clk_pulses - pulses, d_nonzero_while=nonzero)
        await lane.write(CONTROL, 0)
    else:
        await lane.write(CONTROL, 1 << 15)
        status = await lane.status()
        result.update(state_after=status["state"],
                      flags_cleared=not (status["timeout"] or status["straight_found"]
                                         or status["swapped_found"]))

    if phase == "send":
        await lane.wait_state(DUTY)
        capture = cocotb.start_soon(lane.capture_halves(2 * SEQUENCE_CYCLES))
    reached = await lane.wait_state(SEND)
    status = await lane.status()
    result.update(reached_send=reached, code=status["code"],
                  state_name=STATE_NAMES[status["state"]] if status["state"] < 6 else "?")
    if phase == "send":
        for _ in range(40):
            await FallingEdge(lane.dut.ck_par)
        capture.cancel()
        halves = lane.halves
        start = next((place for place, half in enumerate(halves) if half), None)
        sent = halves_to_bits(halves[start:]) if start is not None else []
        if not sent or sent != prbs.bits(7, len(sent)).tolist():
            result["send_errors"] = "PRBS7 not restarted from its seed"
    lane.stop_tasks()
    return result


async def _run_override(lane, case):
    lane.detector = None
    await lane.reset()
    await lane.write(CONTROL, (1 << 4) | (case["code"] << 5))
    reached = await lane.wait_state(SEND)
    status = await lane.status()
    return {"name": case["name"], "reached_send": reached, "dcc_out": _int(lane.dut.dcc),
            "cmp_clk_pulses": lane.cmp_clk_pulses,
            "state_name": STATE_NAMES[status["state"]] if status["state"] < 6 else "?"}


async def _run_channel(lane, case):
    lane.detector = None
    await lane.reset()
    await lane.short_waits()
    await lane.write(CONTROL, (case["channel_8"] << 1) | (1 << 4) | (RESET_CODE << 5) | (1 << 15))
    reached = await lane.wait_state(SEND, cycles=400, every=4)
    return {"name": case["name"], "reached_send": reached, "pe_cur": _int(lane.dut.pe_cur),
            "early": _int(lane.dut.early), "late": _int(lane.dut.late)}


RUNNERS = {
    "duty":     _run_duty,
    "send":     _run_send,
    "checker":  _run_checker,
    "control":  _run_control,
    "override": _run_override,
    "channel":  _run_channel,
}


def _request():
    path = os.environ.get(REQUEST_VAR)
    if not path:
        raise LogicError(f"{REQUEST_VAR} is not set")
    return json.loads(Path(path).read_text())


@cocotb.test()
async def run_cases(dut):
    request = _request()
    lane = Lane(dut)
    await lane.start_clocks(TREE_NS)
    results = []
    try:
        for case in request["cases"]:
            results.append(await RUNNERS[case["kind"]](lane, case))
    finally:
        lane.stop_tasks()
        Path(request["out"]).write_text(json.dumps({"cases": results}))


@cocotb.test()
async def reset_outputs(dut):
    """Outputs in reset before the clocks start, then on every ck_par edge."""
    request = _request()
    ports = output_ports()
    lane = Lane(dut)
    values = {port: [] for port in ports}
    missing = [port for port in ports if not hasattr(dut, port)]

    def record():
        for port in ports:
            if port not in missing:
                values[port].append(str(getattr(dut, port).value))

    async def sample(cycles):
        for _ in range(cycles):
            await FallingEdge(dut.ck_par)
            record()

    # First sample before any clock edge, so a flop without its reset shows
    lane.quiet_inputs()
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    record()
    await lane.start_clocks(TREE_NS)
    await sample(8)
    dut.rst_n.value = 1
    await sample(request.get("cycles", 400))
    Path(request["out"]).write_text(json.dumps({"ports": ports, "missing": missing,
                                                "values": values}))


# ==============================================================================
# Training trace plot
# ==============================================================================

def plot_trace(out, workdir, table_file, duty=0.46, offset_mv=10.0, tau_ns=TAU_NS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from aalspur.detector import read_table

    table = read_table(table_file)
    result = search_code(table, offset_mv, duty, tau_ns, workdir)
    codes = [(event[1], event[2]) for event in result["trace"] if event[0] == "code"]
    decisions = [event for event in result["trace"] if event[0] == "decide"]
    if not codes or not decisions:
        raise LogicError("the search left no code changes or decisions to plot")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.4),
                                         gridspec_kw={"height_ratios": [2, 1]})
    times = [time / 1000.0 for time, _ in codes]
    end = decisions[-1][1] / 1000.0 + 1.0
    top.step(times + [end], [code for _, code in codes] + [codes[-1][1]], where="post",
             color="tab:blue", label="dcc[4:0]")
    top.axhline(result["code"], color="tab:green", linestyle="--", linewidth=0.8,
                label=f"kept code {result['code']}")
    top.set_ylabel("DCC code")
    top.set_ylim(-1, CODES)
    top.legend(loc="lower right", fontsize=8)

    for swap, colour, label in ((0, "tab:orange", "straight"), (1, "tab:purple", "swapped")):
        picked = [event for event in decisions if event[3] == swap]
        first = picked[0][1] / 1000.0 - SETTLE_CYCLES * WORD_NS / 1000.0
        for axis in (top, bottom):
            axis.axvspan(first, picked[-1][1] / 1000.0, color=colour, alpha=0.08)
        bottom.plot([event[1] / 1000.0 for event in picked], [event[4] for event in picked],
                    "o", color=colour, markersize=4, label=label)
    bottom.set_yticks([0, 1])
    bottom.set_ylim(-0.3, 1.3)
    bottom.set_ylabel("cmp_out")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(loc="center right", fontsize=8)

    figure.suptitle(f"DUTY search, RTL on Icarus around the detector model\n"
                    f"{duty * 100:.0f} % clock, {offset_mv:+.0f} mV offset, tau {tau_ns:.0f} ns, "
                    f"flips {result['straight']} and {result['swapped']}", fontsize=9)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalspur.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    plot = commands.add_parser("plot", help="training trace of the DUTY search")
    plot.add_argument("--out", default="doc/img/training_trace.png")
    plot.add_argument("--work", default="build/logic/trace")
    plot.add_argument("--table", default=str(ROOT / "tests/cases/logic/dcc_plan.txt"))
    args = parser.parse_args(argv)

    result = plot_trace(args.out, args.work, args.table)
    print(f"kept code {result['code']}, flips {result['straight']} and {result['swapped']}, "
          f"time-out {result['timeout']}: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
