import pytest

from model.run import RunError, inline, node_names, probe_names, subckts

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
