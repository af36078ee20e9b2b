import math
import re

import pytest

from kohtune import tuning_gain
from kohtune.spice import SpiceError
from kohtune.tuning_gain import (
    GainError, band_gain, check_resistor_noise, frequency, frequency_noise, gate_gains, main,
    phase_noise_dbc_hz, push_rails, pushing, read_values, resistor_noise, step_gains,
    tuning_inputs, worst_band,
)


# Figure math

def test_tuning_inputs_span_the_rail_less_100_mv():
    tune = tuning_inputs(1.5)
    assert len(tune) == 11
    assert tune[0] == pytest.approx(0.1)
    assert tune[1] == pytest.approx(0.23)
    assert tune[-1] == pytest.approx(1.4)


def test_frequency_from_the_counted_span():
    assert frequency(4e-9, 40) == pytest.approx(10e9)
    with pytest.raises(GainError):
        frequency(0.0, 40)


def test_step_gains_keep_their_sign():
    gains = step_gains([0.1, 0.2, 0.4], [9.0e9, 9.1e9, 8.9e9])
    assert gains == pytest.approx([1e9, -1e9])


def test_band_gain_of_a_known_curve():
    # steps of 0.1, 0.4 and 0.15 GHz over 0.1, 0.2 and 0.1 V
    result = band_gain([0.1, 0.2, 0.4, 0.5], [9.0e9, 9.1e9, 9.5e9, 9.65e9])
    assert result.peak == pytest.approx(2e9)
    assert result.average == pytest.approx(1.625e9)
    assert result.ratio == pytest.approx(2 / 1.625)
    assert result.steep_vtune == pytest.approx(0.3)
    assert result.floor == pytest.approx(1 / 1.625)


def test_floor_of_a_curve_that_goes_flat():
    # 1 GHz/V with one flat step over the top of the input
    result = band_gain([0.1, 0.5, 0.9, 1.3], [9.0e9, 9.4e9, 9.8e9, 9.8e9])
    assert result.floor == pytest.approx(0.0)
    assert result.ratio == pytest.approx(1.5)


def test_floor_of_a_curve_that_folds_back_is_negative():
    result = band_gain([0.0, 1.0, 2.0, 3.0], [9.0e9, 9.5e9, 9.4e9, 9.9e9])
    assert result.floor == pytest.approx(-0.1 / 0.3)


def test_steepest_step_is_the_highest_gain_not_the_largest_change():
    result = band_gain([0.0, 1.0, 2.0, 3.0], [9.0e9, 9.5e9, 8.7e9, 9.3e9])
    assert result.peak == pytest.approx(0.6e9)
    assert result.steep_vtune == pytest.approx(2.5)


def test_band_that_falls_with_vtune_fails():
    with pytest.raises(GainError, match="does not rise"):
        band_gain([0.1, 0.5, 0.9], [10.0e9, 9.8e9, 9.5e9])


def test_unequal_lengths_fail():
    with pytest.raises(GainError):
        step_gains([0.1, 0.2, 0.3], [9e9, 9.1e9])


@pytest.mark.parametrize("vdd, rails", [
    (1.40, (1.40, 1.45)),
    (1.50, (1.50, 1.55)),
    (1.55, (1.55, 1.60)),
    (1.60, (1.55, 1.60)),
])
def test_push_rails_stay_at_or_under_1v60(vdd, rails):
    assert push_rails(vdd) == pytest.approx(rails)


def test_pushing_of_a_known_pair_in_either_order():
    assert pushing(10.000e9, 9.995e9) == pytest.approx(100e6)
    assert pushing(9.995e9, 10.000e9) == pytest.approx(100e6)
    assert pushing(10.0e9, 10.01e9, step=0.025) == pytest.approx(400e6)


def test_phase_noise_of_a_known_frequency_noise():
    # 10 Hz/rtHz is 100 / (2 * 1e12) at 1 MHz
    assert phase_noise_dbc_hz(10.0) == pytest.approx(-103.0103, abs=1e-4)
    assert phase_noise_dbc_hz(20.0) == pytest.approx(-96.9897, abs=1e-4)
    assert phase_noise_dbc_hz(10.0, offset=2e6) == pytest.approx(-109.0309, abs=1e-4)


def test_worst_band_of_the_floor_is_the_smallest():
    values = {0: 0.8, 1: 0.25, 2: 0.6}
    assert worst_band(values) == 0.8
    assert worst_band(values, min) == 0.25
    with pytest.raises(GainError):
        worst_band({}, min)


def test_phase_noise_without_a_density_fails():
    with pytest.raises(GainError):
        phase_noise_dbc_hz(0.0)


def test_gate_gains_separate_groups_that_share_the_string():
    # each run moves its own tap by 20 mV and the other one by 5 mV
    base = {"top": 1.0, "low": 0.6}
    gains = {"top": -1e9, "low": -0.25e9}
    runs = []
    for moved in base:
        shift = {group: 0.020 if group == moved else 0.005 for group in base}
        change = sum(gains[group] * shift[group] for group in base)
        runs.append((10e9 + change, {group: base[group] + shift[group] for group in base}))
    result = gate_gains(10e9, base, runs)
    assert result["top"] == pytest.approx(-1e9)
    assert result["low"] == pytest.approx(-0.25e9)


def test_gate_gains_of_an_unmoved_bias_fail():
    base = {"top": 1.0, "low": 0.6}
    runs = [(10e9, dict(base)), (10e9, {"top": 1.0, "low": 0.62})]
    with pytest.raises(GainError, match="less than 0.1 mV"):
        gate_gains(10e9, base, runs)


def test_gate_gains_need_one_run_a_group():
    with pytest.raises(GainError, match="1 moved runs for 2 gate groups"):
        gate_gains(10e9, {"top": 1.0, "low": 0.6}, [(10e9, {"top": 1.02, "low": 0.6})])


def test_frequency_noise_weights_each_gate_by_half_its_gain():
    lines, node = frequency_noise({"top": -2e9, "high": 1e9, "middle": 0.5e9, "low": 0.0})
    assert node == "fsum_n_low"
    assert "Ep_top fsum_p_top 0 xvco.xcore.gatep_top 0 -1e+09" in lines
    assert "En_top fsum_n_top fsum_p_top xvco.xcore.gaten_top 0 -1e+09" in lines
    assert "Ep_middle fsum_p_middle fsum_n_high xvco.xcore.gatep_middle 0 250000000" in lines


# Parsing of ngspice output

TRANSIENT_LOG = """\
No. of Data Rows : 12065
span                =  3.888500e-09 targ=  1.096851e-08 trig=  7.080007e-09
span_s = 3.888500000000000e-09
Note: Simulation executed from .control section
"""


def test_read_values_takes_the_printed_line_not_the_measure():
    assert read_values(TRANSIENT_LOG, ["span_s"]) == {"span_s": pytest.approx(3.8885e-9)}


@pytest.mark.parametrize("text, message", [
    ("", "no value for span_s"),
    (TRANSIENT_LOG.replace("span_s = 3.888500000000000e-09", "span_s = nan"), "not finite"),
    (TRANSIENT_LOG.replace("span_s = 3.888500000000000e-09", "span_s = 3.8x"), "not a number"),
    (TRANSIENT_LOG + "span_s = 3.9e-09\n", "more than once"),
    (TRANSIENT_LOG.replace("span_s =", "span_s:"), "no value for span_s"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(GainError, match=message):
        read_values(text, ["span_s"], "sweep_b0_00.sp")


NOISE_LOG = """\
frequency_noise = 5.0e+00
onoise_spectrum = 5.0e+00
onoise_n.xvco.xcore.xrfp_top.nr1 = 2.1e+00
onoise_n.xvco.xcore.xrfn_top.nr1 = 2.1e+00
onoise_n.xvco.xcore.xrf_top.nr1 = 0.0e+00
onoise_n.xvco.xcore.xmirror.xmref.nsg13_lv_nmos = 1.0e-02
"""


def test_resistor_noise_reads_the_poly_bodies_only():
    found = resistor_noise(NOISE_LOG)
    assert found == {"xvco.xcore.xrfp_top.nr1": 2.1, "xvco.xcore.xrfn_top.nr1": 2.1,
                     "xvco.xcore.xrf_top.nr1": 0.0}


def test_silent_poly_resistors_fail():
    with pytest.raises(GainError, match="only 2 poly resistors add noise"):
        check_resistor_noise(resistor_noise(NOISE_LOG), 3)
    check_resistor_noise(resistor_noise(NOISE_LOG), 2)


def test_garbled_resistor_noise_fails():
    with pytest.raises(GainError, match="not a number"):
        resistor_noise("onoise_n.x.xrf_top.nr1 = lots\n")


# The bench against a stand-in for ngspice

GATE_GAINS = {"top": -0.4e9, "high": -1.2e9, "middle": -0.8e9, "low": -0.2e9}
BIAS = {"top": 1.15, "high": 0.99, "middle": 0.83, "low": 0.66}
BIAS_SHIFT = 0.02
EXTRA_SLOPE = {0: 0.9e9, 1: 1.4e9, 2: 0.4e9}
FLAT_SLOPE = {0: 0.0, 1: 0.0, 2: -0.45e9}
PUSH_SLOPE = {0: -200e6, 1: 300e6, 2: -250e6}


def synthetic_frequency(band, vtune, rail, moved=None):
    """0.6 GHz/V with a steeper step from 0.75 to 0.88 V, a flatter one from 1.14 to 1.27 V,
    a linear supply term and gate gains."""
    return (9.0e9 + 0.5e9 * band + 0.6e9 * vtune
            + EXTRA_SLOPE[band] * min(max(vtune - 0.75, 0.0), 0.13)
            + FLAT_SLOPE[band] * min(max(vtune - 1.14, 0.0), 0.13)
            + PUSH_SLOPE[band] * (rail - 1.5)
            + (sum(GATE_GAINS[group] * (BIAS_SHIFT if group == moved else BIAS_SHIFT / 4)
                   for group in GATE_GAINS) if moved else 0.0))


def deck_value(pattern, text):
    return float(re.search(pattern, text, re.MULTILINE).group(1))


def synthetic_noise(text):
    """Each gate gets 3 nV/rtHz of its own, so the weighted sum is known in closed form."""
    weights = [float(value) for value in re.findall(r"^E[pn]_\w+ .* 0 (\S+)$", text, re.M)]
    density = math.sqrt(sum((weight * 3e-9) ** 2 for weight in weights))
    return density, len(weights)


class FakeSpice:
    def __init__(self, broken=None, silent=None, failing=None):
        self.decks = {}
        self.broken = broken
        self.silent = silent
        self.failing = failing

    def __call__(self, folder, name, text, timeout=3600):
        self.decks[name] = text
        if name == self.failing:
            raise SpiceError(f"{name}.sp: ngspice exited with 1")
        if name == self.broken:
            return "Error: no such vector span\n"
        rail = deck_value(r"^\.param rail = (\S+)$", text)
        band = sum(int(deck_value(rf"^VBAND{bit}SRC band{bit}_src 0 \{{(\d) \* vddd\}}$", text))
                   << bit for bit in (0, 1))
        vtune = deck_value(r"^VTUNESRC vtune_src 0 dc (\S+)", text)
        if name.startswith("noise"):
            density, gates = synthetic_noise(text)
            lines = [f"frequency_noise = {density:.15e}", f"onoise_spectrum = {density:.15e}"]
            for group in BIAS:
                for resistor in (f"xrfp_{group}", f"xrfn_{group}", f"xrf_{group}"):
                    value = 0.0 if resistor == self.silent else 1.5
                    lines.append(f"onoise_n.xvco.xcore.{resistor}.nr1 = {value:.15e}")
            return "\n".join(lines) + "\n"
        moved = re.search(r"^IINJECT 0 xvco\.xcore\.quiet_(\w+) dc", text, re.M)
        moved = moved.group(1) if moved else None
        cycles = int(deck_value(r"targ vout val=0 rise=(\d+)", text)) - 1
        span = cycles / synthetic_frequency(band, vtune, rail, moved)
        lines = [f"span = {span:.6e} targ= 1e-08 trig= 7e-09", f"span_s = {span:.15e}"]
        if name.startswith("gain"):
            for group, value in BIAS.items():
                shift = BIAS_SHIFT if group == moved else BIAS_SHIFT / 4 if moved else 0.0
                lines.append(f"bias_{group} = {value + shift:.15e}")
        return "\n".join(lines) + "\n"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_VDD", "1.5")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(tuning_gain, "write_spiceinit", lambda folder: None)

    def run(fake):
        monkeypatch.setattr(tuning_gain, "run_deck", fake)
        return main([])

    return run


def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_bench_figures_of_a_known_macro(signoff_run, capsys):
    fake = FakeSpice()
    assert signoff_run(fake) == 0
    values = printed(capsys.readouterr().out)

    assert values["f_b0_00"] == pytest.approx(9.06, abs=1e-5)
    assert values["f_b1_10"] == pytest.approx(9.5 + 0.84 + 0.182, abs=1e-5)
    assert values["gain_peak_ghz_v_b0"] == pytest.approx(1.5, rel=1e-4)
    assert values["gain_peak_ghz_v_b1"] == pytest.approx(2.0, rel=1e-4)
    assert values["gain_average_ghz_v_b0"] == pytest.approx(0.69, rel=1e-4)
    assert values["gain_average_ghz_v_b1"] == pytest.approx(0.74, rel=1e-4)
    assert values["gain_ratio_b0"] == pytest.approx(1.5 / 0.69, rel=1e-4)
    assert values["gain_ratio"] == pytest.approx(2.0 / 0.74, rel=1e-4)
    assert values["f_b2_10"] == pytest.approx(10.0 + 0.84 + 0.052 - 0.0585, abs=1e-5)
    assert values["gain_average_ghz_v_b2"] == pytest.approx(0.595, rel=1e-4)
    assert values["gain_ratio_b2"] == pytest.approx(1.0 / 0.595, rel=1e-4)
    assert values["gain_floor_b0"] == pytest.approx(0.6 / 0.69, rel=1e-4)
    assert values["gain_floor_b1"] == pytest.approx(0.6 / 0.74, rel=1e-4)
    assert values["gain_floor_b2"] == pytest.approx(0.15 / 0.595, rel=1e-4)
    assert values["gain_floor"] == pytest.approx(0.15 / 0.595, rel=1e-4)
    assert values["steep_vtune_v_b2"] == pytest.approx(0.815)
    assert values["steep_vtune_v_b0"] == pytest.approx(0.815)
    assert values["pushing_mhz_v_b0"] == pytest.approx(200, rel=1e-3)
    assert values["pushing_mhz_v_b1"] == pytest.approx(300, rel=1e-3)
    assert values["pushing_mhz_v_b2"] == pytest.approx(250, rel=1e-3)
    assert values["pushing_mhz_v"] == pytest.approx(300, rel=1e-3)
    assert values["gate_gain_ghz_v_high_b1"] == pytest.approx(-1.2, rel=1e-4)
    assert values["gate_gain_ghz_v_low_b0"] == pytest.approx(-0.2, rel=1e-3)
    # half of 0.4, 1.2, 0.8 and 0.2 GHz/V on each of two gates, 3 nV/rtHz apiece
    density = 3e-9 * 1e9 * math.sqrt(2 * (0.2 ** 2 + 0.6 ** 2 + 0.4 ** 2 + 0.1 ** 2))
    assert values["frequency_noise_hz_b0"] == pytest.approx(density, rel=1e-3)
    assert values["bias_noise_dbc_hz_b0"] == pytest.approx(
        10 * math.log10(density ** 2 / 2e12), abs=2e-3)
    # 3.2 Hz/rtHz in every band
    assert values["bias_noise_dbc_hz"] == pytest.approx(-112.90, abs=0.01)


def test_bench_decks_follow_the_tuning_point_bench(signoff_run, capsys):
    fake = FakeSpice()
    assert signoff_run(fake) == 0
    # the pushing pair's run at the corner's own rail is the gain's base run
    assert len(fake.decks) == 33 + 3 + 15 + 3
    assert "push_b1_1500mv" not in fake.decks
    sweep = fake.decks["sweep_b0_05"]
    assert sweep.splitlines()[1] == ".include header.spice"
    assert sweep.splitlines()[2].endswith("cells.spice")
    assert "tran 1p 12n 0 1p" in sweep
    assert "rise=1 td=7n targ vout val=0 rise=41 td=7n" in sweep
    assert ".ic v(xvco.tankp)={rail - 0.05} v(xvco.tankn)={rail - 0.25}" in sweep
    assert "VTUNESRC vtune_src 0 dc 0.75\n" in sweep
    assert "VBAND0SRC band0_src 0 {0 * vddd}" in sweep
    assert "VBAND1SRC band1_src 0 {0 * vddd}" in sweep
    high = fake.decks["sweep_b2_05"]
    assert "VBAND0SRC band0_src 0 {0 * vddd}" in high
    assert "VBAND1SRC band1_src 0 {1 * vddd}" in high
    assert "VBAND0SRC band0_src 0 {1 * vddd}" in fake.decks["sweep_b1_05"]
    assert ".param rail = 1.55" in fake.decks["push_b1_1550mv"]
    assert "rise=51 td=7n" in fake.decks["push_b1_1550mv"]
    assert "IINJECT 0 xvco.xcore.quiet_middle dc 5e-09" in fake.decks["gain_b1_middle"]
    assert "IINJECT" not in fake.decks["gain_b1_base"]
    noise = fake.decks["noise_b1"]
    assert "VTUNESRC vtune_src 0 dc 0.815 ac 1" in noise
    assert re.search(r"^En_low fsum_n_low fsum_p_low xvco.xcore.gaten_low 0 -1", noise, re.M)
    assert "sparse" in noise


def test_pushing_pair_steps_down_at_the_top_of_the_rail(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    fake = FakeSpice()
    assert signoff_run(fake) == 0
    for band in (0, 1, 2):
        assert {name for name in fake.decks if name.startswith(f"push_b{band}")} == {
            f"push_b{band}_1550mv"}
        assert ".param rail = 1.55" in fake.decks[f"push_b{band}_1550mv"]
        assert ".param rail = 1.6" in fake.decks[f"gain_b{band}_base"]


@pytest.mark.parametrize("fake, message", [
    (FakeSpice(broken="sweep_b1_03"), "sweep_b1_03.sp: no value for span_s"),
    (FakeSpice(broken="sweep_b2_10"), "sweep_b2_10.sp: no value for span_s"),
    (FakeSpice(failing="gain_b2_low"), "gain_b2_low.sp: ngspice exited"),
    (FakeSpice(broken="push_b0_1550mv"), "push_b0_1550mv.sp: no value for span_s"),
    (FakeSpice(failing="noise_b1"), "noise_b1.sp: ngspice exited"),
    (FakeSpice(broken="gain_b0_top"), "gain_b0_top.sp: no value for span_s"),
    (FakeSpice(silent="xrfn_middle"), "only 11 poly resistors add noise"),
])
def test_failed_simulation_fails_the_bench(signoff_run, capsys, fake, message):
    assert signoff_run(fake) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_bench_outside_signoff_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
