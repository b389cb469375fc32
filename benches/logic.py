# ==============================================================================
# logic.py  Lane logic cases around the detector model, reset test
# ==============================================================================

import os
import sys
from pathlib import Path

# This copy's package and RTL first, also inside the simulator, so that a
# patched copy of the project is the one simulated.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aalspur import jobs, logic
from aalspur.detector import Detector, read_table

CASES_DIR = ROOT / "tests" / "cases" / "logic"
TABLES = {
    "plan":   read_table(CASES_DIR / "dcc_plan.txt"),
    "uneven": read_table(CASES_DIR / "dcc_uneven.txt"),
}
UNREACHABLE_DUTY = 0.35

# ------------------------------------------------------------------------------
# Duty search: table, input duty, comparator offset in mV
# ------------------------------------------------------------------------------

DUTY_CASES = [
    ("plan",   0.50,    0.0),
    ("plan",   0.46,    0.0),
    ("plan",   0.40,    0.0),
    ("plan",   0.60,    0.0),
    ("plan",   0.46,   10.0),
    ("plan",   0.46,  -10.0),
    ("plan",   0.46,   20.0),
    ("plan",   0.46,  -25.0),
    ("plan",   0.50,   10.0),
    ("plan",   0.462,  11.0),
    ("plan",   0.462, -11.0),
    ("plan",   0.35,    0.0),
    ("plan",   0.35,   10.0),
    ("plan",   0.65,    0.0),
    ("uneven", 0.50,    0.0),
    ("uneven", 0.46,    0.0),
    ("uneven", 0.40,    0.0),
    ("uneven", 0.60,    0.0),
    ("uneven", 0.46,   20.0),
    ("uneven", 0.46,  -25.0),
    ("uneven", 0.50,  -25.0),
    ("uneven", 0.35,    0.0),
]

# Exact ties at a code that the search reaches from below and checks from
# above: table, input duty, code, swapped pass
TIE_CASES = [
    ("plan",   0.50,   14,  False),
    ("plan",   0.50,   14,  True),
    ("uneven", 0.46,   22,  False),
]

# ------------------------------------------------------------------------------
# Checker streams and sent data
# ------------------------------------------------------------------------------

CHECKER_CASES = [
    {"stream": "prbs7",          "words": 200},
    {"stream": "prbs15",         "words": 200},
    {"stream": "prbs7",          "words": 200, "flips": [[50, 3], [90, 31], [150, 0]], "injected": 3,
     "name": "checker_prbs7_three_errors"},
    {"stream": "stuck0",         "words": 200},
    {"stream": "stuck1",         "words": 200},
    {"stream": "inverted7",      "words": 200},
    {"stream": "lock_then_dead", "words": 200},
]

SEND_CASES = [
    {"data": "prbs7",  "words": 64},
    {"data": "prbs15", "words": 64},
    {"data": "user",   "words": 48, "tree_ns": 0.2},
    {"data": "user",   "words": 48, "tree_ns": 1.6},
    {"data": "user",   "words": 48, "tree_ns": 3.0},
]

CONTROL_CASES = [
    {"action": "power_down", "phase": "duty", "into_cycles": 300},
    {"action": "restart",    "phase": "duty", "into_cycles": 500},
    {"action": "power_down", "phase": "send"},
    {"action": "restart",    "phase": "send"},
]


def duty_name(table, duty, offset):
    sign = "p" if offset >= 0 else "m"
    return f"duty_{table}_{duty * 100:g}pct_{sign}{abs(offset):g}mv".replace(".", "p")


def cases():
    listed = []
    for table, duty, offset in DUTY_CASES:
        listed.append(logic.duty_case(duty_name(table, duty, offset), TABLES[table], offset, duty))
    for table, duty, code, swap in TIE_CASES:
        name = f"duty_{table}_{duty * 100:g}pct_tie_{'swapped' if swap else 'straight'}_{code}"
        listed.append(logic.tie_case(name, TABLES[table], duty, code, swap))

    for case in CHECKER_CASES:
        listed.append(dict(case, kind="checker", name=case.get("name", f"checker_{case['stream']}")))

    for case in SEND_CASES:
        name = f"send_{case['data']}" + (f"_tree_{case['tree_ns']:g}ns".replace(".", "p")
                                         if "tree_ns" in case else "")
        listed.append(dict(case, kind="send", name=name))

    detector = Detector(TABLES["plan"], 10.0, 0.46, logic.TAU_NS)
    for case in CONTROL_CASES:
        listed.append(dict(case, kind="control", name=f"{case['action']}_in_{case['phase']}",
                           table=list(TABLES["plan"]), offset_mv=10.0, duty=0.46,
                           tau_ns=logic.TAU_NS, expected_code=detector.kept_code()))

    listed.append({"kind": "override", "name": "duty_override_code_9", "code": 9})
    found = logic.presets()
    for channel_8, length in ((0, 24), (1, 8)):
        listed.append({"kind": "channel", "name": f"presets_{length}_inch", "channel_8": channel_8,
                       "presets": {"pe_cur": found[f"PE_CUR_{length}"],
                                   "early": found[f"EARLY_{length}"],
                                   "late": found[f"LATE_{length}"]}})
    return listed


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench")).resolve()
    listed = cases()

    try:
        results = logic.simulate(workdir, "run_cases", {"cases": listed})["cases"]
        reset = logic.simulate(workdir, "reset_outputs", {"cycles": 400})
    except logic.LogicError as error:
        print(f"logic simulation could not run: {error}", file=sys.stderr)
        return 1

    failures = 0
    flagged = []
    for case, raw in zip(listed, results):
        reasons = logic.judge(case, raw)
        failures += bool(reasons)
        if case["kind"] == "duty" and case["duty"] == UNREACHABLE_DUTY:
            flagged.append(bool(raw.get("timeout")))
        detail = "; ".join(reasons) if reasons else "pass"
        if case["kind"] == "duty":
            detail += (f" (kept {raw['code']}, straight {raw['straight']}, swapped {raw['swapped']}, "
                       f"time-out {raw['timeout']})")
        print(f"case {case['name']}: {detail}")

    unknown = logic.unknown_bits(reset["values"])
    widths = reset["ports"]
    for port in reset["missing"]:
        unknown[port] = widths[port]
    for port, count in unknown.items():
        if count:
            print(f"reset: {count} of {widths[port]} bits of {port} unknown")
    if not flagged:
        print("no case at 35 % duty was run", file=sys.stderr)
        return 1

    print(f"cases run: {len(listed)}, reset test outputs: {len(widths)} ports, "
          f"{sum(widths.values())} bits over {len(next(iter(reset['values'].values())))} samples")
    print(f"failures = {failures}")
    print(f"timeout_flagged = {int(all(flagged))}")
    print(f"reset_unknown_outputs = {sum(unknown.values())}")
    return 0


if __name__ == "__main__":
    jobs.hold_own_core()
    status = main()
    print(f"bench_cpu_s = {jobs.process_cpu():.1f}")
    sys.exit(status)
