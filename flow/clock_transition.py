# ==============================================================================
# clock_transition.py  Divider output transitions for the logic's clock ports
# ==============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aalspur import flowreport

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI     = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# The project's transistor corners
CORNERS = {
    "slow":    {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": 125},
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 27},
    "fast":    {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "temp": -40},
}

CLOCK_PERIOD = 0.8e-9
CLOCK_EDGE   = 30e-12
WORD_PERIOD  = 16 * CLOCK_PERIOD
WORD_CYCLES  = 3
STEP         = 5e-12

# Port loads of the routed logic, pin and wire, the larger of report_net's
# figures on 6_final.odb with its SPEF at the slow Liberty corner
LOGIC_LOAD = {"ck_par": 28.0e-15, "ck_word": 91.8e-15}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, logic_load):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    stop = WORD_CYCLES * WORD_PERIOD
    divider_state = "\n".join(
        f".ic v(xdiv{index}.slave)={vdd} v(xdiv{index}.slave_b)=0 "
        f"v(xdiv{index}.master)=0 v(xdiv{index}.master_b)={vdd}"
        for index in range(1, 5))
    return f"""* div2 output transitions, corner {corner}
.lib {MODELS / 'cornerMOSlv.lib'} {settings['mos']}
.lib {MODELS / 'cornerRES.lib'} {settings['res']}
.lib {MODELS / 'cornerCAP.lib'} {settings['cap']}
.temp {settings['temp']}
.include {ROOT / 'circuits' / 'div2.spice'}
.include {ROOT / 'circuits' / 'latch_mux.spice'}

vdd       vdd 0 {vdd}
vck       ck  0 pulse(0 {vdd} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})
vckb      ckb 0 pulse({vdd} 0 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})

* Divider chain
xdiv1     ck     ck2     ck2b     vdd 0  div2
xdiv2     ck2    ck4     ck4b     vdd 0  div2
xdiv3     ck4    ck_par  ck_parb  vdd 0  div2
xdiv4     ck_par ck_word ck_wordb vdd 0  div2

* Serialiser stages on each divided clock, data held
xm16_0    vdd 0 ck_parb ck_par s8_0 vdd 0  latch_mux
xm16_1    vdd 0 ck_parb ck_par s8_1 vdd 0  latch_mux
xm16_2    vdd 0 ck_parb ck_par s8_2 vdd 0  latch_mux
xm16_3    vdd 0 ck_parb ck_par s8_3 vdd 0  latch_mux
xm16_4    vdd 0 ck_parb ck_par s8_4 vdd 0  latch_mux
xm16_5    vdd 0 ck_parb ck_par s8_5 vdd 0  latch_mux
xm16_6    vdd 0 ck_parb ck_par s8_6 vdd 0  latch_mux
xm16_7    vdd 0 ck_parb ck_par s8_7 vdd 0  latch_mux
xm8_0     vdd 0 ck4 ck4b s4_0 vdd 0        latch_mux
xm8_1     vdd 0 ck4 ck4b s4_1 vdd 0        latch_mux
xm8_2     vdd 0 ck4 ck4b s4_2 vdd 0        latch_mux
xm8_3     vdd 0 ck4 ck4b s4_3 vdd 0        latch_mux
xm4_0     vdd 0 ck2 ck2b s2_0 vdd 0        latch_mux
xm4_1     vdd 0 ck2 ck2b s2_1 vdd 0        latch_mux

* Wire loads as in the top level
cw_ck2    ck2     0  15f
cw_ck2b   ck2b    0  15f
cw_ck4    ck4     0  20f
cw_ck4b   ck4b    0  20f
cw_ckpar  ck_par  0  40f
cw_ckparb ck_parb 0  30f
cw_ckword ck_word 0  20f

* Clock ports of the routed logic
cl_ckpar  ck_par  0  {logic_load['ck_par']:.4e}
cl_ckword ck_word 0  {logic_load['ck_word']:.4e}

{divider_state}
.save v(ck_par) v(ck_word)
.control
set wr_singlescale
tran {STEP:.1e} {stop:.4e}
wrdata clocks.txt v(ck_par) v(ck_word)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

def simulate(corner, logic_load, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{OSDI / name}'\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    wave = folder / "clocks.txt"
    if wave.exists():
        wave.unlink()
    (folder / "div2.sp").write_text(deck(corner, logic_load))
    with open(folder / "div2.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "div2.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "div2.log").read_text(errors="replace")
    if result.returncode != 0 or any(line.lower().startswith(("error", "fatal")) for line in text.splitlines()):
        raise flowreport.FlowReportError(f"ngspice failed at {corner}, see {folder / 'div2.log'}")
    if not wave.is_file():
        raise flowreport.FlowReportError(f"ngspice wrote no waveform at {corner}")

    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] != 3:
        raise flowreport.FlowReportError(f"{wave} has {data.shape[1]} columns, time and two clocks expected")
    vdd = CORNERS[corner]["vdd"]

    # The first word period is left out while the chain settles from its initial state
    settled = data[data[:, 0] >= WORD_PERIOD]
    figures = {}
    for port, column in (("ck_par", 1), ("ck_word", 2)):
        for rising, edge in ((True, "rise"), (False, "fall")):
            found = flowreport.transitions(settled[:, 0], settled[:, column], vdd, rising)
            if found.size < WORD_CYCLES - 2:
                raise flowreport.FlowReportError(f"{found.size} {edge} edges of {port} at {corner}")
            figures[port, edge] = found.max()
    return figures


def main():
    parser = argparse.ArgumentParser(description="20 to 80 % transitions of ck_par and ck_word")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "clock_transition")
    parser.add_argument("--ck-par-load", type=float, default=LOGIC_LOAD["ck_par"],
                        help="logic's load on ck_par, F")
    parser.add_argument("--ck-word-load", type=float, default=LOGIC_LOAD["ck_word"],
                        help="logic's load on ck_word, F")
    arguments = parser.parse_args()
    logic_load = {"ck_par": arguments.ck_par_load, "ck_word": arguments.ck_word_load}
    if not all(value and value > 0 for value in logic_load.values()):
        raise flowreport.FlowReportError("the logic's port loads must be positive")

    for corner in CORNERS:
        figures = simulate(corner, logic_load, arguments.out / corner)
        for (port, edge), value in figures.items():
            print(f"{corner:<8} {port:<8} {edge:<5} {value * 1e9:.4f} ns")


if __name__ == "__main__":
    try:
        main()
    except (flowreport.FlowReportError, OSError, ValueError) as error:
        print(f"clock_transition failed: {error}", file=sys.stderr)
        sys.exit(1)
