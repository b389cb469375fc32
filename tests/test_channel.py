# ==============================================================================
# test_channel.py  Ladder channel loss, crosstalk and pulse response
# ==============================================================================

import numpy as np
import pytest
import skrf

from aalspur import channel


# ==============================================================================
# Fixtures
# ==============================================================================

@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


@pytest.fixture(scope="module")
def netlists(workdir):
    paths = {}
    for length in channel.LENGTHS:
        path = workdir / f"ch{length:g}.spice"
        assert channel.main(["write", "--length", f"{length:g}", "--out", str(path)]) == 0
        paths[length] = path
    return paths


@pytest.fixture(scope="module")
def ac_results(netlists, workdir):
    return {length: channel.measure_ac(path, channel.subcircuit_name(length), workdir / f"ac{length:g}")
            for length, path in netlists.items()}


# Each aggressor's coupled line gets half of the pair's drive, so 2 mS from
# that line alone injects what 1 mS from the pair would.
KNOWN_SUBCIRCUIT = """\
.subckt ch24 vip vin vop von a1in a1on a2ip a2op
rvp  vip  vop  50
rvn  vin  von  50
ra1n a1in a1on 50
ra2p a2ip a2op 50
g1   0    vop  0    a1in 2m
g2   0    von  a2ip 0    6m
.ends ch24
"""


# ==============================================================================
# Measurement with known answers
# ==============================================================================

def test_measure_ac_known_network(tmp_path):
    path = tmp_path / "known.spice"
    path.write_text(KNOWN_SUBCIRCUIT)
    values = channel.measure_ac(path, "ch24", tmp_path)

    # 50 ohm series per line between 50 ohm ends gives SDD21 = 2/3. An injected
    # current of gm times 2/3 V into 33.3 ohm gives FEXT = 44.4 gm.
    assert values["sdd21_db"] == pytest.approx(20 * np.log10(2 / 3), abs=0.01)
    assert values["fext1_db"] == pytest.approx(20 * np.log10(44.444e-3), abs=0.01)
    assert values["fext2_db"] == pytest.approx(20 * np.log10(133.33e-3), abs=0.01)


def test_fft_pulse_response_known_channels():
    f = channel.fft_frequencies()
    t, through = channel.fft_pulse_response(np.ones(len(f)))
    assert np.max(np.abs(through - channel.pulse_source() / 2)) < 1e-9

    delay = 1e-9
    t, delayed = channel.fft_pulse_response(np.exp(-2j * np.pi * f * delay))
    shift = int(round(delay / channel.FFT_STEP))
    assert np.max(np.abs(delayed - np.roll(channel.pulse_source(), shift) / 2)) < 1e-9


# ==============================================================================
# Ladder loss and crosstalk in ngspice
# ==============================================================================

def test_sdd21_24_inch(ac_results):
    assert ac_results[24.0]["sdd21_db"] == pytest.approx(-14.0, abs=0.2)


@pytest.mark.parametrize("key", ["fext1_db", "fext2_db"])
def test_far_end_crosstalk_24_inch(ac_results, key):
    assert ac_results[24.0][key] == pytest.approx(-30.0, abs=1.0)


def test_8_inch_has_less_loss(ac_results):
    short, long = ac_results[8.0]["sdd21_db"], ac_results[24.0]["sdd21_db"]
    assert short > long + 6.0
    assert -7.0 < short < -3.0


# ==============================================================================
# Outer aggressor lines
# ==============================================================================

def test_outer_aggressor_lines_have_no_coupling_terms():
    series, shunt = channel.segment_matrices(channel.design(24.0), np.array([channel.F_SPEC]))
    outer = [index for index, line in enumerate(channel.LINES) if line not in channel.LADDER_LINES]
    assert [channel.LINES[index] for index in outer] == ["a1p", "a2n"]
    for index in outer:
        for matrix in (series[0], shunt[0]):
            assert np.count_nonzero(np.delete(matrix[index], index)) == 0
            assert np.count_nonzero(np.delete(matrix[:, index], index)) == 0


def test_ladder_ports_leave_out_the_outer_lines():
    assert channel.ports() == ("vip", "vin", "vop", "von", "a1in", "a1on", "a2ip", "a2op")
    assert channel.ports(channel.LINES) == channel.PORTS
    with pytest.raises(channel.ChannelError, match="both lines"):
        channel.netlist(24.0, ("vp", "vn", "a2p"))


@pytest.mark.parametrize("frequency", [channel.F_SPEC, 2.5e9])
def test_outer_lines_leave_the_far_end_unchanged(netlists, workdir, frequency):
    full = workdir / "ch24_six_lines.spice"
    if not full.exists():
        channel.write_netlist(24.0, full, channel.LINES)
    six = channel.measure_ac(full, "ch24", workdir / f"six{frequency:g}", frequency, channel.LINES)
    four = channel.measure_ac(netlists[24.0], "ch24", workdir / f"four{frequency:g}", frequency)
    for key in ("sdd21_db", "fext1_db", "fext2_db"):
        assert four[key] == pytest.approx(six[key], abs=1e-4)


def test_ladder_matches_network(ac_results):
    for length in channel.LENGTHS:
        s = channel.network(length, [channel.F_SPEC]).s
        assert ac_results[length]["sdd21_db"] == pytest.approx(channel.db(channel.sdd21(s))[0], abs=0.02)
        assert ac_results[length]["fext1_db"] == pytest.approx(channel.db(channel.fext(s, 1))[0], abs=0.02)


def line_media_sdd21(length, f):
    """SDD21 of the victim pair as scikit-rf distributed lines with the ladder's RLGC.

    Each victim line couples only to its own aggressor line, so the pair's
    SDD21 equals one line's S21 between 50 ohm ports, which is the mean of
    the even and odd modes of that line and its aggressor.
    """
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    r, l, g, c = channel.line_rlgc(length, f)
    mutual_l, mutual_c = channel.line_coupling(length)
    lumped = skrf.media.DefinedGammaZ0(frequency=frequency, z0_port=50.0, z0=50.0)
    via_c = lumped.shunt_capacitor(channel.VIA_CAPACITANCE)
    via_l = lumped.inductor(channel.VIA_INDUCTANCE)
    through = []
    for sign in (+1, -1):
        mode = skrf.media.DistributedCircuit(frequency=frequency, z0_port=50.0, R=r, L=l + sign * mutual_l,
                                             G=g, C=c - sign * mutual_c)
        line = mode.line(length * 0.0254, unit="m")
        through.append((via_c ** via_l ** line ** via_l ** via_c).s[:, 1, 0])
    return (through[0] + through[1]) / 2


def line_media_pulse(length):
    f = channel.fft_frequencies()
    band = f <= channel.FFT_BAND
    # The lowest bin stands in for DC, where L and C per metre are undefined.
    f_eval = f[band].copy()
    f_eval[0] = 1e3
    response = np.zeros(len(f), dtype=complex)
    response[band] = line_media_sdd21(length, f_eval)
    return channel.fft_pulse_response(response)


def test_line_constants_give_the_design_impedance_and_delay():
    f = np.array([channel.F_SPEC])
    r, l, g, c = channel.line_rlgc(24.0, f)
    delay_per_metre = np.sqrt(channel.EPSILON_REFERENCE) / 299792458.0
    assert np.sqrt(l / c)[0] == pytest.approx(channel.LINE_IMPEDANCE, rel=0.01)
    assert np.sqrt(l * c)[0] == pytest.approx(delay_per_metre, rel=0.01)
    r_dc, _, g_dc, _ = channel.line_rlgc(24.0, np.array([1e3]))
    assert r_dc[0] == pytest.approx(channel.R_DC_PER_INCH / 0.0254, rel=0.01)
    assert g_dc[0] < 1e-6 * g[0]


def test_pulse_response_matches_line_media(netlists, workdir):
    t_spice, v_spice = channel.pulse_response_spice(netlists[24.0], "ch24", workdir / "pulse")
    t, v = line_media_pulse(24.0)
    window = t <= t_spice[-1]
    spice = np.interp(t[window], t_spice, v_spice)
    peak = v.max()
    error = np.abs(spice - v[window])

    # The ladder's 0.25-inch sections add phase above 1 GHz (9 degrees at
    # 1.25 GHz, 73 at 2.5 GHz) that the distributed line does not have, which
    # leaves about 8 % of the peak, mostly in the first precursor.
    assert 0.15 < peak < 0.25
    assert spice.max() == pytest.approx(peak, rel=0.03)
    assert t[window][np.argmax(spice)] == pytest.approx(t[np.argmax(v)], abs=20e-12)
    assert error.max() < 0.10 * peak


# ==============================================================================
# Malformed input
# ==============================================================================

@pytest.mark.parametrize("length, message", [
    ("-24", "must be positive"),
    ("abc", "not a number"),
    ("12", "not one of the channels"),
])
def test_malformed_length(tmp_path, capsys, length, message):
    with pytest.raises(SystemExit) as stop:
        channel.main(["write", "--length", length, "--out", str(tmp_path / "x.spice")])
    assert stop.value.code != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "x.spice").exists()


def test_unwritable_output(tmp_path, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    assert channel.main(["write", "--length", "24", "--out", str(blocker / "ch24.spice")]) != 0
    assert "cannot write" in capsys.readouterr().err


def test_missing_netlist(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert channel.main(["measure", "--netlist", str(missing), "--length", "24",
                         "--workdir", str(tmp_path)]) != 0
    assert "does not exist" in capsys.readouterr().err


def test_netlist_without_subcircuit(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(KNOWN_SUBCIRCUIT.replace("ch24", "ch8"))
    with pytest.raises(channel.ChannelError, match="no subcircuit ch24"):
        channel.measure_ac(path, "ch24", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(KNOWN_SUBCIRCUIT.replace("rvp  vip  vop  50", "rvp  vip  vop  fifty ohm"))
    with pytest.raises(channel.ChannelError):
        channel.measure_ac(path, "ch24", tmp_path)
