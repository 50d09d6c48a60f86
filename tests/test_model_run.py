import pytest

from model.fit import FitError
from model.run import RunError, inline, mismatch_header, node_names, offset_sigma, probe_names, subckts

NETLIST = """.subckt column a b vss
X1 xcell3_a xcell3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt other c
.ends
"""


def test_probe_of_a_drawn_cell_takes_its_extracted_name():
    nodes = node_names(NETLIST)
    text = ".ic v(xdut.xarray.xcol0.xcell3.a)=0 v(xcol.xcell3.b)={vdd} v(xcol.rbl)=1"
    assert probe_names(text, nodes) == ".ic v(xdut.xarray.xcol0.xcell3_a)=0 v(xcol.xcell3_b)={vdd} v(xcol.rbl)=1"


def test_probe_inside_the_drawn_three_column_piece_takes_its_flat_name():
    netlist = ".subckt column3 q0 vss\nX1 xcol1_xcell0_a xcol1_xcell0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    text = ".ic v(xcol.xcol1.xcell0.a)=0 v(xcol.xcol1.rbl)=1"
    assert probe_names(text, node_names(netlist)) == ".ic v(xcol.xcol1_xcell0_a)=0 v(xcol.xcol1.rbl)=1"


def test_probe_takes_the_outermost_drawn_name_when_the_netlist_holds_both():
    netlist = NETLIST + ".subckt array vss\nX2 xcol0_xcell3_a xcol0_xcell3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    text = "v(xdut.xarray.xcol0.xcell3.a)"
    assert probe_names(text, node_names(netlist)) == "v(xdut.xarray.xcol0_xcell3_a)"


def test_probe_left_alone_where_the_netlist_has_no_such_node():
    assert probe_names("v(xcol.xcell9.a)", node_names(NETLIST)) == "v(xcol.xcell9.a)"


def test_inline_drops_a_file_that_the_netlist_holds(tmp_path):
    (tmp_path / "column.spice").write_text(".subckt column a b vss\n.ends\n")
    (tmp_path / "wires.spice").write_text(".subckt wire n f\nr1 n f 1\n.ends\n")
    (tmp_path / "fixture.spice").write_text(".include column.spice\n.include wires.spice\nv1 a 0 1\n")
    (tmp_path / "deck.sp").write_text("title\n.include fixture.spice\n.end\n")
    text = inline(tmp_path / "deck.sp", subckts(NETLIST))
    assert ".subckt wire n f" in text
    assert ".subckt column" not in text
    assert "column.spice: from the netlist of this run" in text
    assert text.splitlines()[0] == "title"


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(RunError, match="nowhere.spice"):
        inline(tmp_path / "deck.sp", set())


# SENSE AMPLIFIER OFFSET
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models_fet.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
"""


def test_mismatch_header_switches_mismatch_on_and_sets_the_seed():
    text = mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7 klu\n" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
    HEADER + ".param MC_MM_SWITCH=0\n",
    HEADER.replace(".option seed=1 klu\n", ".option klu\n"),
    HEADER + ".option seed=2\n",
])
def test_mismatch_header_needs_one_switch_and_one_seed(header):
    with pytest.raises(RunError):
        mismatch_header(header, 3)


def offset_log(value):
    return f"q_up = 3.3e-08\nrbl_up = 1.7588\noffset_mv = {value}\nhysteresis_mv = 1.05\n"


def test_offset_sigma_is_the_sample_sigma():
    # 1, 2, 3, 4 mV: sample sigma 1.291, population sigma 1.118
    assert offset_sigma([offset_log(value) for value in (1, 2, 3, 4)]) == pytest.approx(1.2910, abs=1e-4)
    assert offset_sigma([offset_log(value) for value in (-4, 4)]) == pytest.approx(5.6569, abs=1e-4)
    assert offset_sigma([offset_log(value) for value in (10, -10, 0, 0)]) == pytest.approx(8.1650, abs=1e-4)


def test_offset_sigma_fails_on_a_missing_or_garbled_run():
    good = [offset_log(value) for value in (1, 2, 3)]
    with pytest.raises(FitError, match="run 2"):
        offset_sigma([good[0], "q_up = 3.3e-08\n", good[2]])
    with pytest.raises(FitError, match="offset_mv"):
        offset_sigma(good + [offset_log("nan")])
    with pytest.raises(FitError):
        offset_sigma(good[:1])
