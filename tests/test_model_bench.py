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
    """Phase of each impulse of one target, in cycles, when the run's period is period."""
    times = spacing * np.arange(count)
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


# steps of a band

def wave(columns):
    from kohtune.waveform import Waveform
    names = tuple(columns)
    return Waveform(None, names, {name: np.asarray(value) for name, value in columns.items()})


def test_operating_point_reads_the_pair_and_its_parameters():
    text = "\n".join(["i_c = 1.9e-3", "i_b = 2e-5", "g_m = 0.067", "g_x = 0.1", "v_emitter = 0.72",
                      *(f"bias_{group} = {1 - 0.1 * k}" for k, group in enumerate(bench.GROUPS)),
                      " rbx 2.5", " re 3.565"])
    op = bench.read_operating_point(text, "op")
    assert op.pair_current == pytest.approx(1.92e-3)
    assert (op.rbx, op.re, op.emitter) == (2.5, 3.565, 0.72)
    assert op.biases[bench.GROUPS[0]] == 1.0
    with pytest.raises(bench.BenchError, match="showmod"):
        bench.read_operating_point(text.replace(" re 3.565", ""), "op")


def sweep_text(points, slope):
    lines = [f"c_{index}_base = {3e-13 + 1e-15 * index}" for index in range(points)]
    middle = 3e-13 + 1e-15 * (points // 2)
    for group in bench.GROUPS:
        lines += [f"c_{group}_{step} = {middle + slope * offset}"
                  for step, offset in enumerate(bench.GATE_OFFSETS)]
    return "\n".join(lines)


def test_sweep_gives_each_group_its_share_against_the_gate_offset():
    sweep = bench.read_sweep(sweep_text(11, 2e-15), 11, "cv")
    assert sweep.base[5] == pytest.approx(3.05e-13)
    groups = sweep.gate_groups(5, {group: 0.1 for group in bench.GROUPS})
    top = groups[bench.GROUPS[0]]
    assert float(top.at(0.0)) == 0.0
    assert float(top.at(0.5)) == pytest.approx(1e-15)
    # a straight C-V averages to itself
    assert top.large_signal() == pytest.approx(0.0, abs=1e-20)


def test_tuning_curve_takes_the_pair_at_every_point():
    tune = tuple(0.1 + 0.13 * k for k in range(11))
    sweep = bench.read_sweep(sweep_text(11, 0.0), 11, "cv")
    groups = sweep.gate_groups(5, {group: 0.1 for group in bench.GROUPS})
    coil = {"l": 0.73e-9, "r": 3.8}
    plain = bench.tuning_curve(sweep, tune, groups, coil, 0.0)
    lowered = bench.tuning_curve(sweep, tune, groups, coil, -1e-14)
    for (vtune, f), (_, g), base in zip(plain, lowered, sweep.base):
        assert f == pytest.approx(bench.model.resonance(0.73e-9, base, 3.8))
        assert g == pytest.approx(bench.model.resonance(0.73e-9, base - 1e-14, 3.8))


def test_impulse_schedule_ends_one_spacing_after_the_last_impulse():
    schedule = bench.impulse_schedule(100e-12, 1e-15)
    assert schedule.times.size == len(bench.TARGETS) * bench.PHASES
    assert schedule.times[0] == pytest.approx(bench.START + schedule.spacing)
    assert schedule.stop == pytest.approx(schedule.times[-1] + schedule.spacing)
    assert np.allclose(np.diff(schedule.times), schedule.spacing)


def test_steady_state_of_a_made_up_reference_run():
    roles = bench.roles(CORE)
    f, amplitude, n = 1e10, 0.2, 0.6
    t = np.arange(0, 10e-9, 0.25e-12)
    x = 2 * np.pi * f * t
    columns = {"time": t, "vd": 2 * amplitude * np.cos(x),
               "v(xvco.tankp)": 1.4 + amplitude * np.cos(x),
               "v(xvco.xcore.emitp)": 0.6 + (1 - n) * amplitude * np.cos(x),
               "@q.xvco.xcore.xq1.qnpn13g2[ic]": 2e-3 * (1 + np.cos(x))}
    columns.update({f"v(xvco.xcore.gatep_{group})": 1.0 + 0.15 * np.cos(x)
                    for group in bench.GROUPS})
    steady = bench.steady_state(wave(columns), t[-1], roles)
    assert steady.frequency == pytest.approx(f, rel=1e-4)
    assert steady.amplitude == pytest.approx(amplitude, rel=1e-3)
    assert steady.n == pytest.approx(n, rel=1e-3)
    assert steady.swing[bench.GROUPS[0]] == pytest.approx(0.15, rel=1e-3)
    # the current peaks with the tank
    assert steady.current(0.0) == pytest.approx(4e-3, rel=1e-2)


def test_push_gain_from_the_spans():
    cycles = bench.PUSH_CYCLES
    spans = {1: cycles / (10e9 - 1e6), -1: cycles / (10e9 + 1e6)}
    assert bench.push_gain(spans, 20e-6) == pytest.approx(-2e6 / 40e-6, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.push_gain({1: 0.0, -1: 1e-9}, 20e-6)


def referral_text(frequencies):
    lines = []
    for where, transfer in (("tank", 50.0), ("emitter", 10.0), ("common", 5.0)):
        for name in frequencies:
            lines += [f"g_{where}_{name} = {transfer}", f"@@ {where} {name}",
                      "onoise_r.xvco.xcoil.r1 = 1.0e-09",
                      "onoise_n.xvco.xcore.xt1.nsg13_lv_nmos = 2.0e-09",
                      "onoise_n.xvco.xcore.xt2.nsg13_lv_nmos = 2.0e-09",
                      "onoise_n.xvco.xcore.xref.nsg13_lv_nmos = 3.0e-09",
                      "onoise_q.xvco.xcore.xq1.qnpn13g2 = 9.0e-09", "@@ end"]
    return "\n".join(lines)


def test_referral_gives_each_role_its_own_sources():
    frequencies = bench.noise_frequencies(1e10)
    densities, sources = bench.referred_densities(referral_text(frequencies), frequencies,
                                                  bench.roles(CORE), "referral")
    # the pair is the model's own term, the coil is the tank's, one tail at the p emitter
    assert densities["tank"]["h1"] == pytest.approx(1e-18 / 50 ** 2)
    assert densities["tail"]["o3"] == pytest.approx(4e-18 / 10 ** 2)
    assert densities["mirror"]["h2"] == pytest.approx(9e-18 / 5 ** 2)
    assert [name for name, _ in sources] == ["r.xvco.xcoil.r1"]


def test_referral_refuses_a_missing_block():
    frequencies = bench.noise_frequencies(1e10)
    text = referral_text(frequencies).replace("@@ common h4", "@@ common h5")
    with pytest.raises(bench.BenchError, match="common h4"):
        bench.referred_densities(text, frequencies, bench.roles(CORE), "referral")


def test_frequency_noise_sums_the_gates_and_leaves_the_bench_out():
    blocks = []
    for index, _ in enumerate(bench.OFFSETS):
        blocks += [f"@@ fm o{index}", "onoise_r.xfilter.rser = 5.0",
                   *(f"onoise_n.xvco.xcore.x{k}.nr1 = 1.0" for k in range(3 * len(bench.GROUPS))),
                   "onoise_n.xvco.xcore.x99.nsg13_lv_nmos = 2.0"]
    density = bench.fm_densities("\n".join(blocks + ["@@ end"]), "fm")
    assert density[bench.OFFSET] == pytest.approx(np.sqrt(3 * len(bench.GROUPS) + 4.0))


def test_core_admittance_of_a_capacitor_and_a_negative_conductance():
    f, c, g = 9.8e9, 3.5e-13, -2e-3
    t = np.arange(0, 3e-9, 0.1e-12)
    vd = 0.4 * np.sin(2 * np.pi * f * t)
    current = g * vd + c * 0.4 * 2 * np.pi * f * np.cos(2 * np.pi * f * t)
    admittance = bench.core_admittance(wave({"time": t, "vd": vd, "id": current}), f)
    assert admittance.real == pytest.approx(g, rel=1e-3)
    assert admittance.imag / (2 * np.pi * f) == pytest.approx(c, rel=1e-3)



# impulses in series with the pair's base and emitter

def test_series_probe_puts_sources_in_series_with_the_p_transistor_only():
    roles = bench.roles(CORE)
    text = bench.series_probe(CORE, roles, [4e-9, 5e-9],
                              {"base": [1e-14, 0.0], "emitter_series": [0.0, -1e-14]})
    lines = text.splitlines()
    assert lines[0].startswith(".subckt vco_core") and lines[-1] == ".ends vco_core"
    assert "XQ1 vdd base_probe emitter_probe vss npn13G2 Nx=8" in lines
    assert "XQ2 vdd tankn emitn vss npn13G2 Nx=8" in lines
    assert any(line.startswith("VPROBEB base_probe tankp pwl(") for line in lines)
    assert any(line.startswith("VPROBEE emitter_probe emitp pwl(") for line in lines)


def test_series_probe_refuses_a_cell_without_its_end_or_with_the_probe_nets():
    roles = bench.roles(CORE)
    areas = {"base": [1e-14], "emitter_series": [0.0]}
    with pytest.raises(bench.BenchError, match=".ends"):
        bench.series_probe(CORE.replace(".ends vco_core", ""), roles, [4e-9], areas)
    with pytest.raises(bench.BenchError, match="already has a net"):
        bench.series_probe(CORE.replace("XB1 outp", "XB1 base_probe"), roles, [4e-9], areas)


def isf_runs(schedule, period, shapes, sizes, stop_short=0.0):
    """A reference cosine and runs whose phase steps by shape(x) * size at each of their impulses,
    with x from the positive peak, as an oscillator with that ISF would."""
    t = np.arange(0, schedule.stop - stop_short, 0.05e-12)
    omega = 2 * np.pi / period
    centres = bench.pulse_centroids(schedule.times)
    runs = {"reference": {"time": t, "vd": np.cos(omega * t)}}
    for kind, targets in (("impulse", bench.TARGETS), ("series", bench.SERIES_TARGETS)):
        phase, steps = np.zeros_like(t), 0.0
        for index, centre in enumerate(centres):
            target = targets[index * len(targets) // len(centres)]
            x = np.mod(omega * centre + steps, 2 * np.pi)
            step = shapes[target](x) * sizes[kind]
            steps += step
            phase += np.where(t >= centre, step, 0.0)
        runs[kind] = {"time": t, "vd": np.cos(omega * t + phase)}
    return {kind: wave(columns) for kind, columns in runs.items()}


SHAPES = {"tank": lambda x: 2e12 * np.sin(x), "emitter": lambda x: 3e11 - 8e11 * np.sin(x),
          "base": lambda x: 5e10 * np.cos(x) + 2e10 * np.sin(2 * x),
          "emitter_series": lambda x: -3e10 * np.sin(x)}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_read_isf_gives_every_target_its_own_known_isf_in_either_sign(sign):
    period = 100e-12
    schedule = bench.impulse_schedule(period, sign * 2e-15)
    schedule = bench.Schedule(schedule.times, schedule.spacing, schedule.stop, schedule.charge,
                              sign * bench.SERIES_AREA)
    sizes = {"impulse": schedule.charge, "series": schedule.area}
    found, _ = bench.read_isf(isf_runs(schedule, period, SHAPES, sizes), schedule)
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    for target, shape in SHAPES.items():
        scale = np.max(np.abs(shape(x)))
        assert np.allclose(found[target](x), shape(x), atol=0.02 * scale), target


def test_read_isf_refuses_a_truncated_or_garbled_series_run():
    period = 100e-12
    schedule = bench.impulse_schedule(period, 2e-15)
    sizes = {"impulse": schedule.charge, "series": schedule.area}
    runs = isf_runs(schedule, period, SHAPES, sizes)
    short = isf_runs(schedule, period, SHAPES, sizes, stop_short=2e-9)
    with pytest.raises(bench.isf.IsfError):
        bench.read_isf({**runs, "series": short["series"]}, schedule)
    garbled = {"time": runs["series"].scale, "vd": runs["series"]["vd"].copy()}
    garbled["vd"][len(garbled["vd"]) // 2] = np.nan
    with pytest.raises(bench.isf.IsfError, match="not finite"):
        bench.read_isf({**runs, "series": wave(garbled)}, schedule)


def test_impulse_deck_starts_off_balance_from_the_operating_point_emitters():
    deck = bench.impulse_deck("t", ["header.spice"], 1.5, 0, 0.75, 0.72, [4e-9],
                              {"tank": [1e-15], "emitter": [0.0]}, 5e-9, ["v(xvco.tankp)"],
                              "run.dat")
    assert ".ic v(xvco.tankp)={rail - 0.05} v(xvco.tankn)={rail - 0.25}" in deck
    assert ".nodeset v(xvco.xcore.emitp)=0.72 v(xvco.xcore.emitn)=0.72" in deck
    assert "IIMPT 0 xvco.tankp pwl(" in deck and "IIMPE 0 xvco.xcore.emitp pwl(" in deck


def test_each_target_takes_its_own_block_of_slots():
    slots = bench.in_turn(("a", "b"), 2.0, 6)
    assert slots == {"a": [2.0, 2.0, 2.0, 0.0, 0.0, 0.0], "b": [0.0, 0.0, 0.0, 2.0, 2.0, 2.0]}


def test_push_deck_feeds_both_emitters_or_both_tank_nodes():
    emitters = bench.current_push_deck("t", ["header.spice"], 1.5, 0, 0.75, 0.72, 2e-5, 9e-9)
    tank = bench.current_push_deck("t", ["header.spice"], 1.5, 0, 0.75, 0.72, -2e-5, 9e-9, "tank")
    assert "IPUSHP 0 xvco.xcore.emitp dc 2e-05" in emitters
    assert "IPUSHN 0 xvco.xcore.emitn dc 2e-05" in emitters
    assert "IPUSHP 0 xvco.tankp dc -2e-05" in tank and "IPUSHN 0 xvco.tankn dc -2e-05" in tank
    with pytest.raises(KeyError):
        bench.current_push_deck("t", ["header.spice"], 1.5, 0, 0.75, 0.72, 2e-5, 9e-9, "base")


def test_push_runs_end_one_period_after_their_measure():
    period = 100e-12
    stop = bench.push_stop(period)
    assert stop == pytest.approx(bench.PUSH_FROM + (bench.PUSH_CYCLES + 2) * period)
    deck = bench.current_push_deck("t", ["header.spice"], 1.5, 0, 0.75, 0.72, 2e-5, stop)
    assert f"tran {bench.PUSH_STEP:.3e} 9.2000e-09 0" in deck
    assert f"rise={bench.PUSH_CYCLES + 1} td={bench.PUSH_FROM:.3e}" in deck


@pytest.mark.parametrize("band, levels", [(0, ("0", "0")), (1, ("1", "0")), (2, ("0", "1"))])
def test_every_band_code_on_the_two_pins_from_ideal_sources(band, levels):
    deck = bench.assembly("t", ["header.spice"], 1.5, band, 0.75, [], "klu")
    assert f"VBAND0 band0 0 {{{levels[0]} * vddd}}" in deck
    assert f"VBAND1 band1 0 {{{levels[1]} * vddd}}" in deck
    assert "VEN en 0 {vddd}" in deck
    assert "logic_driver" not in deck
    assert "XVCO vdd 0 vddd en band0 band1 vtune iref outp outn kohtune_vco" in deck


# varactor groups whose channel follows vtune through another net

FOLLOWER_CORE = """\
.subckt varactor tankp tankn vtune vdd vss
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low
XMFOLLOW vdd vtune vshift vss sg13_lv_nmos w=10u l=0.5u
XRFOLLOW vshift vss vss rhigh w=0.5u l=100u b=0
XMP_TOP1 vshift gatep_top vshift vss sg13_lv_nmos w=12u l=0.25u ng=4
XMN_TOP1 vshift gaten_top vshift vss sg13_lv_nmos w=12u l=0.25u ng=4
XMP_HIGH1 vshift gatep_high vshift vss sg13_lv_nmos w=15u l=0.25u ng=5
XMN_HIGH1 vshift gaten_high vshift vss sg13_lv_nmos w=15u l=0.25u ng=5
XMP_MIDDLE1 vtune gatep_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMN_MIDDLE1 vtune gaten_middle vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMP_LOW1 vtune gatep_low vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
XMN_LOW1 vtune gaten_low vtune vss sg13_lv_nmos w=15u l=0.25u ng=5
.ends varactor
.subckt vco_core tankp tankn vtune vdd vss
XVAR tankp tankn vtune vdd vss
+ gatep_top gaten_top gatep_high gaten_high gatep_middle gaten_middle gatep_low gaten_low varactor
.ends vco_core
"""


def test_channel_nets_found_by_connection():
    channels = bench.channel_nets(FOLLOWER_CORE)
    assert channels == {"top": "xvco.xcore.xvar.vshift", "high": "xvco.xcore.xvar.vshift",
                        "middle": "vtune", "low": "vtune"}
    assert bench.followers(channels) == ["xvco.xcore.xvar.vshift"]


def test_channel_nets_of_a_varactor_all_on_vtune():
    text = FOLLOWER_CORE.replace("vshift gatep_", "vtune gatep_").replace("vshift gaten_",
                                                                           "vtune gaten_")
    text = text.replace("_top vshift", "_top vtune").replace("_high vshift", "_high vtune")
    assert bench.channel_nets(text) == dict.fromkeys(bench.GROUPS, "vtune")
    assert bench.followers(bench.channel_nets(text)) == []


def test_channel_nets_refuse_a_split_or_missing_group():
    split = FOLLOWER_CORE.replace("XMN_TOP1 vshift gaten_top vshift",
                                  "XMN_TOP1 vtune gaten_top vtune")
    with pytest.raises(bench.BenchError, match="top group"):
        bench.channel_nets(split)
    missing = "\n".join(line for line in FOLLOWER_CORE.splitlines() if "_low" not in line
                        or line.startswith("+"))
    with pytest.raises(bench.BenchError, match="group low"):
        bench.channel_nets(missing)


def test_operating_deck_steps_vtune_only_for_follower_nets():
    roles = bench.roles(CORE)
    tune = (0.1, 0.75, 1.4)
    plain = bench.operating_deck("t", ["header.spice"], 1.5, 0, 0.75, roles, tune, [])
    assert "alter vtunesrc" not in plain
    deck = bench.operating_deck("t", ["header.spice"], 1.5, 0, 0.75, roles, tune,
                                ["xvco.xcore.xvar.vshift"])
    lines = deck.splitlines()
    first = lines.index("alter vtunesrc dc = 0.1")
    assert first < lines.index("let channel_0_0 = v(xvco.xcore.xvar.vshift)")
    assert 'echo "channel_0_2 = $&channel_0_2"' in lines
    # the pair's own figures come from the first operating point, at the point's vtune
    assert lines.index("showmod q.xvco.xcore.xq1.qnpn13g2 : rbx re") < first


def test_operating_point_reads_the_follower_at_every_tuning_input():
    text = "\n".join(["i_c = 1.9e-3", "i_b = 2e-5", "g_m = 0.067", "g_x = 0.1", "v_emitter = 0.72",
                      *(f"bias_{group} = 1.0" for group in bench.GROUPS), " rbx 2.5", " re 3.565",
                      "channel_0_0 = 0.01", "channel_0_1 = 0.2", "channel_0_2 = 0.85"])
    op = bench.read_operating_point(text, "op", ["xvco.xcore.xvar.vshift"], 3)
    assert op.channels == {"xvco.xcore.xvar.vshift": (0.01, 0.2, 0.85)}
    with pytest.raises(bench.BenchError, match="channel_0_2"):
        bench.read_operating_point(text.replace("channel_0_2 = 0.85", ""), "op",
                                   ["xvco.xcore.xvar.vshift"], 3)


def bent_groups(swing=0.2):
    """Groups whose share bends with the gate offset, so that the large-signal part moves."""
    offsets = np.array(sorted((*bench.GATE_OFFSETS, 0.0)))
    return {group: bench.model.GateGroup(offsets, 2e-14 * np.tanh(3 * (offsets - 0.1 * k)), swing)
            for k, group in enumerate(bench.GROUPS)}


def test_tuning_curve_moves_each_group_with_its_own_channel():
    tune = tuple(0.1 + 0.13 * k for k in range(11))
    follower = tuple(max(vtune - 0.55, 0.01) for vtune in tune)
    channels = bench.channel_curves(bench.channel_nets(FOLLOWER_CORE),
                                    {"xvco.xcore.xvar.vshift": follower}, tune)
    assert channels["top"] == follower and channels["middle"] == tune
    sweep = bench.read_sweep(sweep_text(11, 0.0), 11, "cv")
    groups = bent_groups()
    coil = {"l": 0.73e-9, "r": 3.8}
    curve = bench.tuning_curve(sweep, tune, groups, coil, -1e-14, channels)
    plain = bench.tuning_curve(sweep, tune, groups, coil, -1e-14)
    for index, (vtune, frequency) in enumerate(curve):
        shift = {"top": follower[5] - follower[index], "high": follower[5] - follower[index],
                 "middle": tune[5] - vtune, "low": tune[5] - vtune}
        expected = bench.model.tuning_frequency(0.73e-9, 3.8, sweep.base[index], groups, shift,
                                                -1e-14)
        assert frequency == pytest.approx(expected, rel=1e-12)
    # the same at mid-tune, and apart where the follower is clamped
    assert curve[5][1] == pytest.approx(plain[5][1], rel=1e-12)
    assert abs(curve[0][1] - plain[0][1]) > 1e-4 * plain[0][1]
    # with every channel on vtune the curve is the old one
    on_vtune = bench.channel_curves(dict.fromkeys(bench.GROUPS, "vtune"), {}, tune)
    assert bench.tuning_curve(sweep, tune, groups, coil, -1e-14, on_vtune) == plain


def test_channel_curves_refuse_a_short_table():
    with pytest.raises(bench.BenchError, match="values for 3"):
        bench.channel_curves({"top": "xvco.xcore.xvar.vshift"},
                             {"xvco.xcore.xvar.vshift": (0.1, 0.2)}, (0.1, 0.75, 1.4))


# the run queue

def test_run_queue_takes_jobs_by_rank_then_in_order():
    import threading
    started, gate = [], threading.Event()
    runs = bench.RunQueue(1)
    try:
        runs.submit(0, gate.wait)
        jobs = [runs.submit(rank, lambda name=name: started.append(name))
                for rank, name in ((3, "impulse"), (4, "push"), (1, "settle"), (3, "series"),
                                   (2, "drive"))]
        gate.set()
        for job in jobs:
            job.result(timeout=10)
    finally:
        runs.shutdown()
    assert started == ["settle", "drive", "impulse", "series", "push"]


def test_run_queue_passes_on_a_failure_and_cancels_what_is_queued():
    import threading
    runs = bench.RunQueue(1)
    with pytest.raises(ZeroDivisionError):
        runs.submit(0, lambda: 1 / 0).result(timeout=10)
    started, gate = threading.Event(), threading.Event()
    running = runs.submit(0, lambda: started.set() or gate.wait())
    queued = runs.submit(2, lambda: "never")
    started.wait(timeout=10)
    threading.Timer(0.2, gate.set).start()
    runs.shutdown(cancel=True)
    assert running.result() is True
    assert queued.cancelled()
    with pytest.raises(bench.BenchError):
        runs.submit(0, lambda: None)


def test_a_failing_band_fails_the_corner_and_stops_the_queue(monkeypatch, tmp_path):
    varactor = FOLLOWER_CORE[:FOLLOWER_CORE.index(".subckt vco_core")]
    core = CORE.replace("XVAR vtune gatep vtune vss sg13_lv_nmos w=36u l=0.25u ng=12",
                        "XVAR tankp tankn vtune vdd vss gatep_top gaten_top gatep_high gaten_high"
                        " gatep_middle gaten_middle gatep_low gaten_low varactor")
    seen = {}

    def band(bench_, point, coil, temp):
        seen[point.band] = bench_.channels
        if point.band == 1:
            raise bench.BenchError("band 1 failed")
        return bench_.pool.submit(0, lambda: point.band).result()

    monkeypatch.setattr(bench, "measure_band", band)
    monkeypatch.setattr(bench, "start_coil", lambda bench_: None)
    with pytest.raises(bench.BenchError, match="band 1 failed"):
        bench.measure_corner(tmp_path, ["header.spice"], varactor + core, 1.5, 27)
    assert set(seen) == set(bench.BANDS)
    assert seen[0]["top"] == "xvco.xcore.xvar.vshift"


def unread_band(number, fm_density):
    """A band whose ISF could not be read: its gate-bias frequency noise alone."""
    return bench.Band(number, {"freq_error_pct": 0.1}, None,
                      {"fm": {offset: fm_density for offset in bench.OFFSETS}}, [], [],
                      None, None, f"band {number}: too slow")


def test_an_unread_band_above_the_limit_gives_a_lower_bound():
    # 20 kHz/rtHz at 1 MHz is -37 dBc/Hz from the gate bias alone
    printed = bench.figures_of([unread_band(0, 2e4)], 300.0)
    assert printed["pn_dbc_hz"] == pytest.approx(10 * np.log10(2e4 ** 2 / 2e12))
    assert printed["pn_lower_bound_bands"] == 1


def test_an_unread_band_within_the_limit_is_undecided():
    # 10 Hz/rtHz at 1 MHz is -103 dBc/Hz, within -98: the other terms could still cross it
    with pytest.raises(bench.BenchError, match="undecided"):
        bench.figures_of([unread_band(2, 10.0)], 300.0)
