# ==============================================================================
# flow.py  Lane logic through the stock OpenROAD flow
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aalspur import flowreport, jobs

PLATFORM = "ihp-sg13g2"
DESIGN   = "aalspur_logic"
CLOCKS   = ("ck_par", "ck_word")
LIBERTY  = {
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise flowreport.FlowReportError(f"{command[0]} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise flowreport.FlowReportError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    threads = flowreport.thread_count(os.environ.get("FLOW_CORES"))
    jobs.hold_cores(threads)
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Synthesis to the routed and filled database
    run([str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log",
        dict(os.environ, FLOW_CORES=str(threads)))

    # Clock transitions as the flow's repair steps read them
    handed = results / "6_final.sdc"
    if not handed.is_file():
        raise flowreport.FlowReportError(f"{handed} is missing")
    edges = {port: flowreport.handed_transitions(handed.read_text(), port) for port in CLOCKS}

    # Each corner timed with its own Liberty alone
    figures = {}
    antennas = []
    for corner, liberty in LIBERTY.items():
        text = sta(flow_home, results, corner, liberty, work)
        antennas.append(flowreport.antenna_violations(text))
        width, height = flowreport.die_size(text)
        if corner == "typical":
            figures["power_typical_mw"] = flowreport.total_power(text) * 1e3
        else:
            figures[f"setup_slack_{corner}_ns"] = flowreport.worst_slack(text, "max")
            figures[f"hold_slack_{corner}_ns"] = flowreport.worst_slack(text, "min")

    area, utilisation = flowreport.design_area((logs / "6_report.log").read_text())
    print(f"flow_threads = {threads}")
    print(f"block_width_um = {width:.2f}")
    print(f"block_height_um = {height:.2f}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"utilisation_pct = {utilisation:.0f}")
    print(f"route_violations = {flowreport.route_violations(logs / '5_2_route.json')}")
    print(f"antenna_violations = {max(antennas)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for port, (longest, shortest) in edges.items():
        print(f"{port}_transition_max_ns = {longest:.3f}")
        print(f"{port}_transition_min_ns = {shortest:.3f}")


def sta(flow_home, results, corner, liberty, work):
    env = dict(os.environ,
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
               FLOW_CORNER=corner,
               FLOW_LIBERTY=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty))
    for key in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not Path(env[key]).is_file():
            raise flowreport.FlowReportError(f"{env[key]} is missing")
    return run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
               work / f"sta_{corner}.log", env)


if __name__ == "__main__":
    try:
        main()
        print(f"bench_cpu_s = {jobs.process_cpu():.1f}")
    except (flowreport.FlowReportError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
