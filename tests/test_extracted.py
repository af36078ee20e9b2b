import pytest

from kohtune.extracted import ReductionError, main, reduce, schematic_fingers, value

NETLIST = """\
* vco_core, extracted by Magic
.subckt vco_core tankp emitp vtune gate vss
X0 emitp gate vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=7u l=0.2u pre_layout=0
X1 vss gate emitp vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=7u l=0.2u pre_layout=0
X2 vtune xvar_gatep vtune vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.25u
X3 vtune xvar_gatep vtune vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.25u
X4 emitp gate vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=7u l=0.5u
X5 tankp xvar_gatep cap_cmim l=10u w=10u
C0 tankp vss 12.9f
C1 emitp vss 3.66e-14
C2 net_1 net_2 5e-17
C3 net_2 vss 9e-17
.ends vco_core
* other cells stay as they are
.subckt vco_buffer a b
X9 a b vss vss sg13_lv_nmos w=1u l=0.13u
C9 a vss 1e-18
.ends vco_buffer
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_spice_numbers():
    assert value("12.9f") == pytest.approx(12.9e-15)
    assert value("3.66e-14") == pytest.approx(36.6e-15)
    assert value("0.72912m") == pytest.approx(0.72912e-3)
    assert value("2MEG") == pytest.approx(2e6)
    with pytest.raises(ReductionError):
        value("12.9ff")


def test_parallel_fingers_merge_with_their_areas_in_the_right_place():
    text, _ = reduce(NETLIST)
    lines = devices(text)
    tail = [line for line in lines if line.startswith("X0 ")]
    # X1 has drain and source the other way round, so its as joins X0's ad
    assert tail == ["X0 emitp gate vss vss sg13_lv_nmos w=14u l=0.2u ng=2 "
                    "ad=6e-12 as=5e-12 pd=1.4e-05 ps=1.4e-05 pre_layout=0"]
    assert "X2 vtune xvar_gatep vtune vss sg13_lv_nmos w=6u l=0.25u ng=2" in text
    assert not any(line.startswith(("X1 ", "X3 ")) for line in lines)


def test_other_lengths_and_cells_are_left_alone():
    text, _ = reduce(NETLIST)
    assert any(line.startswith("X4 emitp gate vss vss sg13_lv_nmos") and "l=0.5u" in line
               for line in devices(text))
    assert "X5 tankp xvar_gatep cap_cmim l=10u w=10u" in text
    assert "X9 a b vss vss sg13_lv_nmos w=1u l=0.13u" in text
    assert "C9 a vss 1e-18" in text


def test_capacitors_under_a_tenth_of_a_femtofarad_go():
    text, share = reduce(NETLIST)
    assert "C0 tankp vss 12.9f" in text and "C1 emitp vss 3.66e-14" in text
    assert "C2 " not in text and "C3 " not in text
    assert share == pytest.approx(0.14e-15 / (12.9e-15 + 36.6e-15 + 0.14e-15))
    assert text.startswith("* reduced by kohtune.extracted: 5 transistor fingers merged into "
                           "3 devices")


def test_too_much_small_capacitance_fails():
    crowded = NETLIST.replace("C0 tankp vss 12.9f", "C0 tankp vss 0.01f")
    crowded = crowded.replace("C1 emitp vss 3.66e-14", "C1 emitp vss 5f")
    with pytest.raises(ReductionError, match="more than the 1%"):
        reduce(crowded)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("vco_core", "other_core"), "no subcircuit vco_core"),
    (NETLIST.replace("X0 emitp gate vss vss sg13_lv_nmos", "X0 emitp gate vss sg13_lv_nmos"),
     "cannot read transistor"),
    (NETLIST.replace("C0 tankp vss 12.9f", "C0 tankp vss"), "cannot read capacitor"),
    (NETLIST.replace("C1 emitp vss 3.66e-14", "C1 emitp vss big"), "not a SPICE number"),
    ("".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("C")),
     "holds no capacitors"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ReductionError, match=message):
        reduce(text)


def test_main_writes_the_reduced_netlist(tmp_path, capsys):
    source = tmp_path / "vco_core.spice"
    source.write_text(NETLIST)
    target = tmp_path / "out" / "vco_core_reduced.spice"
    assert main([str(source), str(target)]) == 0
    assert "X0 emitp gate vss vss sg13_lv_nmos w=14u" in target.read_text()
    assert "5 transistor fingers merged" in capsys.readouterr().out


def test_main_fails_without_the_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing.spice" in capsys.readouterr().err


# A varactor group drawn as two PCells of three fingers, its gate an internal net of a subcircuit
SCHEMATIC = """\
.subckt vco_core tankp emitp vtune gate vss
XVAR vtune vss varactor
XM1 emitp gate vss vss sg13_lv_nmos w=14u l=0.2u ng=2
XM4 emitp gate vss vss sg13_lv_nmos w=7u l=0.5u
.ends vco_core
.subckt varactor vtune vss
XMP1 vtune gatep vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
XMP2 vtune gatep vtune vss sg13_lv_nmos w=9u l=0.25u ng=3
.ends varactor
"""

SPLIT = """\
* vco_core, extracted by Magic
.subckt vco_core tankp emitp vtune gate vss
X0 emitp gate vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=7u l=0.2u
X1 vss gate emitp vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=7u l=0.2u
""" + "".join(f"X{2 + i} vtune xvar_gatep vtune vss sg13_lv_nmos ad={i + 1}p pd=3u as=0 ps=0 w=3u l=0.25u\n"
              for i in range(6)) + """\
X8 emitp gate vss vss sg13_lv_nmos w=7u l=0.5u
C0 tankp vss 12.9f
.ends vco_core
"""


def test_schematic_instances_are_read_with_extracted_net_names():
    fingers = schematic_fingers(SCHEMATIC)
    assert fingers[(frozenset({"vtune"}), "xvar_gatep", "vss", "sg13_lv_nmos", 0.25e-6)] == [3, 3]
    assert fingers[(frozenset({"emitp", "vss"}), "gate", "vss", "sg13_lv_nmos", 0.2e-6)] == [2]


def test_fingers_merge_only_within_one_schematic_instance():
    text, _ = reduce(SPLIT, schematic=schematic_fingers(SCHEMATIC))
    group = [line for line in devices(text) if "xvar_gatep" in line]
    # six fingers, two PCells: the first three fingers met make one device, the next three the other
    assert group == ["X2 vtune xvar_gatep vtune vss sg13_lv_nmos w=9u l=0.25u ng=3 "
                     "ad=6e-12 as=0 pd=9e-06 ps=0",
                     "X5 vtune xvar_gatep vtune vss sg13_lv_nmos w=9u l=0.25u ng=3 "
                     "ad=1.5e-11 as=0 pd=9e-06 ps=0"]
    assert any(line.startswith("X0 emitp gate vss vss sg13_lv_nmos w=14u l=0.2u ng=2 ")
               for line in devices(text))
    assert "9 transistor fingers merged into 4 devices" in text


def test_without_the_schematic_a_group_is_one_device():
    text, _ = reduce(SPLIT)
    assert [line.split()[0] for line in devices(text) if "xvar_gatep" in line] == ["X2"]


def test_fingers_that_the_schematic_does_not_hold_fail():
    short = SCHEMATIC.replace("XMP2 vtune gatep vtune vss sg13_lv_nmos w=9u l=0.25u ng=3",
                              "XMP2 vtune gatep vtune vss sg13_lv_nmos w=6u l=0.25u ng=2")
    with pytest.raises(ReductionError, match="6 fingers on vtune with gate xvar_gatep in the layout, "
                                             "5 in the schematic"):
        reduce(SPLIT, schematic=schematic_fingers(short))


def test_main_reads_the_schematic(tmp_path, capsys):
    source, schematic = tmp_path / "vco_core.spice", tmp_path / "schematic.spice"
    source.write_text(SPLIT)
    schematic.write_text(SCHEMATIC)
    target = tmp_path / "vco_core_reduced.spice"
    assert main([str(source), str(target), "--schematic", str(schematic)]) == 0
    assert sum("xvar_gatep" in line for line in devices(target.read_text())) == 2
    assert "merged into 4 devices" in capsys.readouterr().out


# Only the sizes and areas are summed: the kit's post-layout form and anything else that the
# extraction wrote must reach every merged device unchanged
SIZES = {"w", "l", "ng", "ad", "as", "pd", "ps"}


def others(line):
    return {field for field in line.split() if "=" in field and field.split("=")[0] not in SIZES}


@pytest.mark.parametrize("text, schematic", [
    (NETLIST, None),
    (SPLIT.replace("l=0.2u\n", "l=0.2u pre_layout=0\n").replace("l=0.25u\n", "l=0.25u pre_layout=0\n"),
     SCHEMATIC),
])
def test_merged_devices_keep_the_extracted_parameters(text, schematic):
    fingers = {line.split()[0]: others(line) for line in devices(text)}
    reduced, _ = reduce(text, schematic=schematic and schematic_fingers(schematic))
    merged = devices(reduced)
    assert merged
    for line in merged:
        assert others(line) == fingers[line.split()[0]], line
    assert sum("pre_layout=0" in line for line in merged) == (1 if schematic is None else 3)


def test_fingers_that_differ_in_another_parameter_fail():
    mixed = NETLIST.replace("w=7u l=0.2u pre_layout=0\nX1", "w=7u l=0.2u pre_layout=1\nX1")
    with pytest.raises(ReductionError, match="pre_layout"):
        reduce(mixed)
