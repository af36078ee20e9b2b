import pytest

from kohtune import rf_form
from kohtune.rf_form import RfFormError, bench_deck, expand, log_faults, rf_netlist, schematic_counts

SCHEMATIC = """\
* The cells of bench tuning
.subckt varactor tankp tankn vtune ref vdd vss
XMsink mirror ref sink vss sg13_lv_nmos w=4u l=0.2u
XCP_HIGH tankp gatep_high cap_cmim w=13u l=13u
XMP_HIGH vtune gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18
XMN_HIGH vtune gaten_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18
XMP_LOW vtune gatep_low vtune vss sg13_lv_nmos w=48u l=0.25u
+ ng=16
.ends varactor

.subckt band_switch tankp tankn on onb en vss
XCP tankp swp cap_cmim w=8u l=8u $ 97 fF
XM swp on swn vss sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=0 $ rfmode=0 kept
XMfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u
.ends band_switch

.subckt vco_core tankp tankn ct vtune a_on a_off en_hv en_hvb iref vdd vss
XVAR tankp tankn vtune iref vdd vss varactor
XBAND tankp tankn a_on a_off en_hv vss band_switch
XMtrim vtune en_hv vtune vss sg13_lv_pmos w=1u l=1u
.ends vco_core
"""

EXTRACTED = """\
* vco_core, extracted
.subckt vco_core tankp tankn ct vtune a_on a_off b_on b_off en_hv en_hvb iref vdd vss
X0 vtune xvar_gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18 ad=1.2p
X1 vtune xvar_gaten_high vtune vss sg13_lv_nmos
+ w = 54u l = 0.25u ng = 18
X2 xbanda_swn a_on xbanda_swp vss sg13_lv_nmos w=36u l=0.13u ng=4
X3 xvar_mirror iref xvar_sink vss sg13_lv_nmos w=4u l=0.2u
X4 xbanda_foot en_hv vss vss sg13_lv_nmos w=1u l=0.13u
X5 tankp xvar_gatep_high cap_cmim w=13u l=13u
X6 xbandb_swp b_on xbandb_swn vss sg13_lv_nmos w=36u l=0.13u ng=4
C0 tankp vss 12f
.ends
"""

SCHEMATIC_COUNTS = {"varactor gate": 3, "band switch": 1}
EXTRACTED_COUNTS = {"varactor gate": 2, "band switch": 2}


def changed(before, after):
    return [(old, new) for old, new in zip(before.split("\n"), after.split("\n")) if old != new]


def test_schematic_rewrite_is_known():
    text, chosen = rf_netlist(SCHEMATIC, SCHEMATIC_COUNTS)
    assert [choice.path for choice in chosen] == [
        "xvar_xmp_high", "xvar_xmn_high", "xvar_xmp_low", "xband_xm"]
    assert chosen[-1].nets == ("xband_swp", "a_on", "xband_swn", "vss")
    assert changed(SCHEMATIC, text) == [
        ("XMP_HIGH vtune gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18",
         "XMP_HIGH vtune gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18 rfmode=1"),
        ("XMN_HIGH vtune gaten_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18",
         "XMN_HIGH vtune gaten_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18 rfmode=1"),
        ("+ ng=16", "+ ng=16 rfmode=1"),
        ("XM swp on swn vss sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=0 $ rfmode=0 kept",
         "XM swp on swn vss sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=1 $ rfmode=0 kept"),
    ]
    assert len(text.split("\n")) == len(SCHEMATIC.split("\n"))


def test_extracted_rewrite_is_known():
    text, chosen = rf_netlist(EXTRACTED, EXTRACTED_COUNTS)
    assert [(choice.role, choice.path) for choice in chosen] == [
        ("varactor gate", "x0"), ("varactor gate", "x1"), ("band switch", "x2"),
        ("band switch", "x6")]
    assert changed(EXTRACTED, text) == [
        ("X0 vtune xvar_gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18 ad=1.2p",
         "X0 vtune xvar_gatep_high vtune vss sg13_lv_nmos w=54u l=0.25u ng=18 ad=1.2p rfmode=1"),
        ("+ w = 54u l = 0.25u ng = 18", "+ w = 54u l = 0.25u ng = 18 rfmode=1"),
        ("X2 xbanda_swn a_on xbanda_swp vss sg13_lv_nmos w=36u l=0.13u ng=4",
         "X2 xbanda_swn a_on xbanda_swp vss sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=1"),
        ("X6 xbandb_swp b_on xbandb_swn vss sg13_lv_nmos w=36u l=0.13u ng=4",
         "X6 xbandb_swp b_on xbandb_swn vss sg13_lv_nmos w=36u l=0.13u ng=4 rfmode=1"),
    ]


def test_extracted_rewrite_keeps_the_post_layout_form():
    reduced = EXTRACTED.replace("w=36u l=0.13u ng=4\n", "w=36u l=0.13u ng=4 pre_layout=0\n")
    text, _ = rf_netlist(reduced, EXTRACTED_COUNTS)
    switches = [line for line in text.split("\n") if line.startswith(("X2 ", "X6 "))]
    assert switches and all(line.endswith("ng=4 pre_layout=0 rfmode=1") for line in switches)


def test_rewrite_is_idempotent():
    once, _ = rf_netlist(EXTRACTED, EXTRACTED_COUNTS)
    twice, _ = rf_netlist(once, EXTRACTED_COUNTS)
    assert twice == once


def test_project_schematic_pairs_its_gates_and_has_two_switches():
    counts = schematic_counts()
    assert counts["varactor gate"] >= 6 and counts["varactor gate"] % 2 == 0
    assert counts["band switch"] == 2


def test_schematic_counts_are_the_default(tmp_path, monkeypatch):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "vco_core.spice").write_text(SCHEMATIC)
    monkeypatch.setattr(rf_form, "ROOT", tmp_path)
    assert schematic_counts() == SCHEMATIC_COUNTS
    assert len(rf_netlist(SCHEMATIC)[1]) == 4
    with pytest.raises(RfFormError, match="found 2 varactor gate devices"):
        rf_netlist(EXTRACTED)


def test_a_core_without_a_switch_is_refused(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "vco_core.spice").write_text(SCHEMATIC.replace("XBAND ", "* XBAND "))
    with pytest.raises(RfFormError, match="is not the core"):
        schematic_counts(tmp_path)


@pytest.mark.parametrize("text, counts, message", [
    (SCHEMATIC, {"varactor gate": 6, "band switch": 1}, "found 3 varactor gate devices"),
    (SCHEMATIC, {"varactor gate": 3, "band switch": 2}, "found 1 band switch devices"),
    (SCHEMATIC.replace("vtune vss sg13_lv_nmos", "vtunex vss sg13_lv_nmos"), SCHEMATIC_COUNTS,
     r"found 0 varactor gate devices \(none\)"),
    ("", SCHEMATIC_COUNTS, "found 0"),
])
def test_wrong_counts_fail(text, counts, message):
    with pytest.raises(RfFormError, match=message):
        rf_netlist(text, counts)


@pytest.mark.parametrize("text, message", [
    (".subckt a d g\nXM d g d 0 sg13_lv_nmos\n", "has no .ends"),
    (".ends\n", "outside a subcircuit"),
    ("+ w=1u\n", "continues nothing"),
    (".subckt a d g\n.subckt b d\n.ends\n.ends\n", "inside a"),
    (".subckt\n.ends\n", "without a name"),
    (SCHEMATIC.replace("XVAR tankp tankn vtune iref", "XVAR tankp tankn vtune"), "which has 6 ports"),
    (SCHEMATIC.replace("gatep_high vtune vss sg13", "gatep_high vtune sg13"), "not drain, gate"),
    (SCHEMATIC.replace("XMfoot foot en vss vss sg13_lv_nmos", "XMfoot"), "no nodes"),
    (SCHEMATIC.replace("ng=4 rfmode=0", "ng=4 rfmode=0 rfmode=0"), "rfmode 2 times"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(RfFormError, match=message):
        rf_netlist(text, SCHEMATIC_COUNTS)


def test_shared_subcircuit_with_one_use_on_vtune_fails():
    spare = "XSPARE tankp tankn en_hv iref vdd vss varactor"
    text = SCHEMATIC.replace("XBAND ", f"{spare}\nXBAND ")
    with pytest.raises(RfFormError, match="is used as"):
        rf_netlist(text, SCHEMATIC_COUNTS)


def test_second_definition_is_left_alone():
    again = ".subckt varactor tankp tankn vtune ref vdd vss\nXMP vtune g vtune vss sg13_lv_nmos\n"
    text = SCHEMATIC + again + ".ends\n"
    rewritten, _ = rf_netlist(text, SCHEMATIC_COUNTS)
    assert rewritten.endswith("XMP vtune g vtune vss sg13_lv_nmos\n.ends\n")


def test_deck_is_assembled_as_signoff_does(tmp_path):
    (tmp_path / "tb").mkdir()
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "top.spice").write_text(".subckt top a b\nR1 a b 1k\n.ends top\n")
    (tmp_path / "tb" / "fixture.sp").write_text("VLOAD load 0 {vdd}\n")
    (tmp_path / "tb" / "deck.sp").write_text(
        "Title of the deck\n.include netlist/top.spice\n.include fixture.sp\nX1 in out top\n"
        ".ic v(in)=1\n* $ROOT/data\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/x.lib mos_tt\n.temp 27\n.param vdd=1.5\n.param vddd=1.2\n")
    deck = bench_deck("tb/deck.sp", header, tmp_path / "cells_rf.spice", tmp_path)
    assert deck.endswith(".end\n")
    assert [line for line in deck.split("\n") if line] == [
        "Title of the deck (RF form)",
        f'.include "{header}"',
        f'.include "{tmp_path / "cells_rf.spice"}"',
        ".subckt top a b", "R1 a b 1k", ".ends top",
        "VLOAD load 0 {vdd}",
        "X1 in out top", ".ic v(in)=1", f"* {tmp_path}/data",
        ".param vdd=1.5", ".param vddd=1.2",
        ".param " + " ".join(f"signoff_spare{number}=0" for number in range(100)),
        ".end",
    ]


def test_deck_with_its_own_models_or_a_missing_file_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.lib /kit/cornerMOSlv.lib mos_tt\n.end\n")
    with pytest.raises(RfFormError, match="no models of its own"):
        expand(tmp_path / "deck.sp", tmp_path)
    (tmp_path / "deck.sp").write_text("Title\n.include absent.spice\n.end\n")
    with pytest.raises(RfFormError, match="no file absent.spice"):
        expand(tmp_path / "deck.sp", tmp_path)


LOG = """\
Circuit: Kohtune tuning point (RF form)
period = 4.0e-09 targ= 1.1e-08 trig= 7e-09
f_ghz = 9.20
swing_mv = 300
"""
LOGS = {"rf_f_min_ghz.sp": LOG, "rf_f_max_ghz.sp": LOG.replace("f_ghz = 9.20", "f_ghz = 10.80")}


@pytest.mark.parametrize("text, fault", [
    (LOG, None),
    (LOG + "meas tran period trig vout val=0 rise=1 failed!\n", "measure period failed"),
    ("Error: measure  period  :  out of interval\n" + LOG, "measure period failed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" + LOG, "Timestep too small"),
    ("Error: no such vector vout\n" + LOG, "no such vector"),
])
def test_log_faults(text, fault):
    faults = log_faults(text)
    assert (faults == []) if fault is None else any(fault in one for one in faults)


def signoff_folder(tmp_path, monkeypatch, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


def test_main_prints_both_edges(tmp_path, monkeypatch, capsys):
    signoff_folder(tmp_path, monkeypatch, EXTRACTED)
    monkeypatch.setattr(rf_form, "run_ngspice", lambda folder, deck, log: (0, LOGS[deck]))
    assert rf_form.main(["--varactor-gates", "2"]) == 0
    printed = capsys.readouterr().out
    assert "f_min_ghz = 9.2\n" in printed
    assert "f_max_ghz = 10.8\n" in printed
    assert "rf_varactor_gates = 2\n" in printed
    assert "rf_band_switches = 2\n" in printed
    assert "rfmode=1" in (tmp_path / "cells_rf.spice").read_text()
    low = (tmp_path / "rf_f_min_ghz.sp").read_text()
    assert ".param band_sel=0\n.param tune_sel=0.0\n" in low
    assert ".param band_sel=2\n.param tune_sel=1.0\n" in (tmp_path / "rf_f_max_ghz.sp").read_text()


@pytest.mark.parametrize("netlist, logs, counts", [
    (EXTRACTED, LOGS, []),
    (EXTRACTED, LOGS, ["--varactor-gates", "2", "--band-switches", "0"]),
    (EXTRACTED, {**LOGS, "rf_f_max_ghz.sp": LOG + "meas tran period failed!\n"},
     ["--varactor-gates", "2"]),
    (EXTRACTED, {**LOGS, "rf_f_min_ghz.sp": LOG.replace("f_ghz = 9.20\n", "")},
     ["--varactor-gates", "2"]),
    (EXTRACTED, {**LOGS, "rf_f_min_ghz.sp": LOG + "f_ghz = 9.3\n"}, ["--varactor-gates", "2"]),
    (EXTRACTED, {**LOGS, "rf_f_min_ghz.sp": LOG.replace("9.20", "nine")}, ["--varactor-gates", "2"]),
    (EXTRACTED, {"rf_f_min_ghz.sp": LOGS["rf_f_max_ghz.sp"], "rf_f_max_ghz.sp": LOG},
     ["--varactor-gates", "2"]),
])
def test_main_fails_on_a_bad_netlist_or_run(tmp_path, monkeypatch, netlist, logs, counts):
    signoff_folder(tmp_path, monkeypatch, netlist)
    monkeypatch.setattr(rf_form, "run_ngspice", lambda folder, deck, name: (0, logs[deck]))
    assert rf_form.main(counts) == 1


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("DIR", "NETLIST", "HEADER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert rf_form.main([]) == 1
