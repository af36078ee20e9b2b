import numpy as np
import pytest

from kohtune import model_bench as bench

NOISE_BLOCK = """\
@@ tank h1
frequency = 1.0e10
onoise_spectrum = 3.0e-09
onoise_r.xvco.xcoil.r1 = 1.4e-09
onoise_r.xvco.xcoil.r1_thermal = 1.4e-09
onoise_n.xvco.xcore.x8.nsg13_lv_nmos = 1.2e-09
onoise_n.xvco.xcore.x8.nsg13_lv_nmos_idid = 1.0e-09
onoise_n.xvco.xcore.x8.nsg13_lv_nmos_flicker = 0.0e+00
onoise_n.xvco.xcore.x85.nr1 = 5.0e-10
onoise_n.xvco.xcore.x85.nr1_body thermal noise = 4.9e-10
onoise_rcm = 1.0e-12
@@ end
@@ tank h2
onoise_r.xvco.xcoil.r1 = 2.0e-09
@@ end
"""

CORE = """\
.subckt vco_core tankp tankn ct vtune band_on band_off en_hv en_hvb iref outp outn vdd vss
XQ1 vdd tankp emitp vss npn13G2 Nx=8
XQ2 vdd tankn emitn vss npn13G2 Nx=8
XT1 emitp gate vss vss sg13_lv_nmos w=245u l=0.2u ng=35
XT2 emitn gate vss vss sg13_lv_nmos w=245u l=0.2u ng=35
XB1 outp gate vss vss sg13_lv_nmos w=140u l=0.2u ng=20
XREF ref ref vss vss sg13_lv_nmos w=28u l=0.2u ng=4
XSW ref en_hv gate vss sg13_lv_nmos w=8u l=0.13u ng=2
XLIFT iref ref vss rppd w=2u l=9.35u b=0
XVAR vtune gatep vtune vss sg13_lv_nmos w=36u l=0.25u ng=12
.ends vco_core
"""


def test_values_reads_each_name_once():
    assert bench.values("a = 1.5\nb = -2e-3\n", ["a", "b"], "run") == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "no value for b"),
    ("a = 1\na = 2\nb = 3\n", "more than once"),
    ("a = 1\nb = nan\n", "not finite"),
    ("a = 1\nb = 3x\n", "not a number"),
])
def test_values_refuses_missing_repeated_and_garbled_output(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.values(text, ["a", "b"], "run")


def test_blocks_split_on_markers_and_refuse_a_repeat():
    parts = bench.blocks(NOISE_BLOCK, "run")
    assert set(parts) == {"tank h1", "tank h2"}
    with pytest.raises(bench.BenchError, match="twice"):
        bench.blocks(NOISE_BLOCK + "@@ tank h1\n", "run")


def test_device_noise_keeps_device_totals_only():
    noise = bench.device_noise(bench.blocks(NOISE_BLOCK, "run")["tank h1"], "run")
    assert noise == {"r.xvco.xcoil.r1": 1.4e-09, "n.xvco.xcore.x8.nsg13_lv_nmos": 1.2e-09,
                     "n.xvco.xcore.x85.nr1": 5.0e-10, "rcm": 1.0e-12}


def test_device_noise_refuses_an_empty_or_garbled_block():
    with pytest.raises(bench.BenchError, match="no sources"):
        bench.device_noise("frequency = 1e10\n", "run")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.device_noise("onoise_r.xvco.xcoil.r1 = lots\n", "run")


def test_instance_paths_of_noise_sources():
    assert bench.instance_of("n.xvco.xcore.x8.nsg13_lv_nmos") == "xvco.xcore.x8"
    assert bench.instance_of("q.xvco.xcore.xpair.xq1.qnpn13g2") == "xvco.xcore.xpair.xq1"
    assert bench.instance_of("r.xvco.xcoil.r1") == "xvco.xcoil"
    assert bench.instance_of("rcm") == "rcm"


def test_roles_by_connection():
    roles = bench.roles(CORE)
    assert roles.pair == "xvco.xcore.xq1"
    assert roles.tail == ["xvco.xcore.xt1", "xvco.xcore.xt2"]
    assert roles.tail_p == ["xvco.xcore.xt1"]
    assert roles.mirror == ["xvco.xcore.xlift", "xvco.xcore.xref", "xvco.xcore.xsw"]
    assert roles.role("xvco.xcore.xq2") == "pair"
    assert roles.role("xvco.xcore.xb1") == "tank"
    assert roles.role("xvco.xcore.xvar") == "tank"
    assert roles.role("xiref.xmdiode") == "mirror"
    assert roles.role("xfilter.rser") == "left out"
    assert roles.role("rcm") == "left out"


def test_roles_refuse_a_core_without_its_pair():
    with pytest.raises(bench.BenchError, match="pair transistors"):
        bench.roles(CORE.replace("XQ2 vdd tankn emitn", "XQ2 vdd tankn vss"))


def test_fundamental_of_a_known_sine():
    t = np.linspace(0, 3e-9, 30001)
    v = 0.7 + 0.2 * np.cos(2 * np.pi * 1e10 * t + 0.3)
    value = bench.fundamental(t, v, 0.5e-9, 3e-9, 1e10)
    assert abs(value) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=2e-3)


def family_phases(spacing, period, count):
    """Phase of each impulse of one family, in cycles, when the run's period is period."""
    times = 2 * spacing * np.arange(count)
    return np.sort(np.mod(times / period, 1.0))


@pytest.mark.parametrize("drift", [0.0, 0.0014, -0.0014, 0.003])
def test_each_family_spreads_around_the_cycle_when_the_period_drifts(drift):
    period = 102e-12
    spacing = bench.impulse_spacing(period)
    phases = family_phases(spacing, period * (1 + drift), bench.PHASES)
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1.0])))
    # the extraction refuses a gap of half a cycle; keep well clear of it
    assert gaps.max() < 0.25


def test_without_drift_every_phase_is_visited_once():
    period = 95e-12
    phases = family_phases(bench.impulse_spacing(period), period, bench.PHASES)
    assert np.allclose(np.diff(phases), 1.0 / bench.PHASES, atol=1e-9)


def test_a_stride_sharing_a_factor_with_the_phases_is_refused():
    with pytest.raises(bench.BenchError):
        bench.impulse_spacing(100e-12, phases=12, stride=4)
