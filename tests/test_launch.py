# ==============================================================================
# test_launch.py  Clock load of the lane's launch flip-flops
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

sys.path.insert(0, str(ROOT / "benches"))
import benchlib


# ------------------------------------------------------------------------------
# ck_par behind a resistive driver, typical models
# ------------------------------------------------------------------------------

def ck_par_wave(folder, load):
    """ck_par through 1.5 kohm and 40 fF of wire into one load, one rise and one fall."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "load.sp"
    deck.write_text(f"""* ck_par load
.lib {MODELS / 'cornerMOSlv.lib'} mos_tt
.include {benchlib.STDCELLS}
.temp 27
.param vdd=1.2
vddl vddl 0 {{vdd}}
vck ck_src 0 pulse(0 {{vdd}} 0.5n 50p 50p 1.5n 4n)
rck ck_src ck_par 1.5k
cw ck_par 0 40f
{load}
.options klu reltol=2e-3
.save v(ck_par)
.control
tran 25p 3.5n
wrdata load.txt v(ck_par)
.endc
.end
""")
    benchlib.run_ngspice(deck, folder)
    data = np.loadtxt(folder / "load.txt")
    return data[:, 0], data[:, 1]


def crossing(t, v, level, rising):
    above = v >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    assert index.size == 1
    k = index[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def kit_flip_flops(count=benchlib.WORD_BITS):
    return "\n".join(f"xff{k} q{k} qb{k} ck_par vddl vddl vddl 0 sg13g2_dfrbp_1" for k in range(count))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("launch")
    return {
        "kit": ck_par_wave(folder / "kit", kit_flip_flops()),
        "replica": ck_par_wave(folder / "replica", benchlib.launch_clock_load()),
        "double": ck_par_wave(folder / "double", benchlib.launch_clock_load(2 * benchlib.WORD_BITS)),
    }


@pytest.mark.parametrize("rising", [True, False])
def test_replica_loads_ck_par_as_the_kit_flip_flops(waves, rising):
    for level, tolerance in ((0.6, 0.5e-12), (0.24, 2e-12), (0.96, 2e-12)):
        kit = crossing(*waves["kit"], level, rising)
        assert crossing(*waves["replica"], level, rising) == pytest.approx(kit, abs=tolerance)


def test_twice_the_replica_is_seen(waves):
    kit = crossing(*waves["kit"], 0.6, True)
    assert crossing(*waves["double"], 0.6, True) - kit > 5e-12
