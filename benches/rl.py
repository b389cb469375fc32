# ==============================================================================
# rl.py  Differential return loss at the pads
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib

from aalspur import pad, presets

PACKAGE   = Path("rtl") / "presets_pkg.sv"
LENGTH    = 24
REFERENCE = 100.0
BAND      = (10e6, 1.25e9)


def deck(env, preset):
    # The cells from dly_replica to bias hold no clock path, so no DCC code applies.
    controls = dict(benchlib.transmitter_controls(preset), pd=0)
    levels = benchlib.static_levels(controls.items())
    return f"""{benchlib.deck_head(env, 'rl')}

* Transmitter biased with a steady one
vser      sersrc 0 {{vdd}}
rser      sersrc serin 50
xbuf      serial serin vdd 0 sg13g2_buf_4
{levels}

xtx serial e1 e0 l1 l0 pe1 pe0 pd txp txn vdd 0 tx
cpad_txp  txp  0 {benchlib.PAD_CAP}
cpad_txn  txn  0 {benchlib.PAD_CAP}

* Unit differential current into the pads
iprobe    txn txp dc 0 ac 1

.control
ac dec 40 {BAND[0]} {BAND[1]}
wrdata zdiff.txt real(v(txp)-v(txn)) imag(v(txp)-v(txn))
.endc
.end
"""


def main():
    env = benchlib.environment()
    folder = env["dir"]
    preset = presets.read_package(env["root"] / PACKAGE)[LENGTH]
    deck_file = folder / "rl_run.sp"
    deck_file.write_text(deck(env, preset))
    benchlib.run_ngspice(deck_file, folder)
    frequency, impedance = pad.read_impedance(folder / "zdiff.txt")
    loss, frequency, low = pad.worst_return_loss(frequency, impedance, BAND, REFERENCE)
    print(f"pe_cur = {preset['pe_cur']}")
    print(f"early = {preset['early']}")
    print(f"late = {preset['late']}")
    print(f"return_loss_db = {loss:.2f}")
    print(f"return_loss_worst_ghz = {frequency / 1e9:.3f}")
    print(f"zdiff_low_ohm = {low:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
