import pytest

from allstow.deck import DeckError, restore_top, subcircuits, top_netlist, without
from allstow.loop import top_ports

XSCHEM_TOP = """** sch_path: /x/allstow_pll.sch
**.subckt allstow_pll vdd vss ref
*+ clk_out late
*.ipin ref
xvco vdd vss a b vco
xbuf a ref vdd vss sg13g2_buf_1
**.ends

* expanding   symbol:  vco.sym # of pins=4
.subckt vco vdd vss outp outn
XM1 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

.end
"""


def test_top_cell_is_restored_with_its_continuation():
    text = restore_top(XSCHEM_TOP)
    assert ".subckt allstow_pll vdd vss ref\n+ clk_out late" in text
    assert top_ports(text) == ["vdd", "vss", "ref", "clk_out", "late"]
    assert subcircuits(text) == ["allstow_pll", "vco"]


def test_leaf_definitions_are_taken_out(tmp_path):
    path = tmp_path / "allstow_pll.spice"
    path.write_text(XSCHEM_TOP)
    text = top_netlist(path, ["vco"])
    assert subcircuits(text) == ["allstow_pll"]
    assert "xvco vdd vss a b vco" in text
    assert ".end\n" not in text + "\n" or text.count(".end\n") == 0


def test_missing_leaf_or_file_fails(tmp_path):
    path = tmp_path / "allstow_pll.spice"
    path.write_text(XSCHEM_TOP)
    with pytest.raises(DeckError, match="divider"):
        top_netlist(path, ["vco", "divider"])
    with pytest.raises(DeckError, match="make netlists"):
        top_netlist(tmp_path / "absent.spice", ["vco"])


def test_unterminated_subcircuit_fails():
    with pytest.raises(DeckError):
        without(".subckt vco a b\nm1 a b\n", ["vco"])
