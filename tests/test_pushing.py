import pytest

from maklink import pushing

NETLIST = """* test input: a VCO with one device of each group and one the groups do not name
.subckt vco vdd vss vctrl band0 band1 band2 band3 out outb
Ncontrol1 rail vctrl control_mid vdd pmos_slvt nfin=48 l=20n  $ 48 fins: vdd in a comment
Nfloor1 rail vss floor_mid vdd pmos_lvt nfin=170 l=20n
Na1p1 a1 b4 a1_pmid vdd pmos_lvt nfin=200 l=20n
Na1n1 a1 b4 a1_nmid vss nmos_lvt nfin=150 l=20n
Nband0_sp switch0 band0_b vdd vdd pmos_rvt nfin=4 l=20n
Na1_load vdd a1 vdd vdd pmos_lvt nfin=240 l=20n
Na1_cap0 vdd a1_cap0 vdd vdd pmos_lvt nfin=104 l=20n
Na1_tail a1_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Nkick a1 start vdd vdd pmos_lvt nfin=2 l=20n
Cw_vdd_mid vdd_mid vss 1f
.ends vco
"""


def test_every_vdd_moves_to_its_group():
    text, members = pushing.split_netlist(NETLIST)
    assert members == {"control": ["Ncontrol1"], "floor": ["Nfloor1"], "ring": ["Na1p1"], "band": ["Nband0_sp"],
                       "load": ["Na1_load"], "bank": ["Na1_cap0"], "output": ["Na1_tail"], "other": ["Nkick"]}
    lines = text.splitlines()
    assert lines[1] == (".subckt vco_split vdd vss vctrl band0 band1 band2 band3 out outb vdd_control vdd_floor "
                        "vdd_ring vdd_band vdd_load vdd_bank vdd_output vdd_other")
    assert "Na1_load vdd_load a1 vdd_load vdd_load pmos_lvt nfin=240 l=20n" in lines
    assert "Ncontrol1 rail vctrl control_mid vdd_control pmos_slvt nfin=48 l=20n  $ 48 fins: vdd in a comment" in lines
    assert "Na1n1 a1 b4 a1_nmid vss nmos_lvt nfin=150 l=20n" in lines
    assert "Cw_vdd_mid vdd_mid vss 1f" in lines
    body = [line.split("$")[0].split() for line in lines[2:-1] if not line.startswith("*")]
    assert not any("vdd" in words for words in body)


def test_a_group_with_no_device_fails():
    with pytest.raises(pushing.PushingError, match="floor"):
        pushing.split_netlist(NETLIST.replace("Nfloor1", "Nfloor_gone"))
    with pytest.raises(pushing.PushingError, match="subckt"):
        pushing.split_netlist(NETLIST.replace(".ends vco", ""))


def test_the_deck_feeds_each_group_from_its_own_source():
    deck = ("title\nvdd_source vdd 0 {vdd}\nXvco vdd vss vctrl band0 band1 band2 band3 out outb start vco\n"
            ".control\nwrdata duty_band5.dat v(out) v(outb)\n.endc\n.end\n")
    moved = pushing.split_deck(deck, "/x/vco_split.sp", {"control": 0.7, "floor": 0.707})
    assert "wrdata duty_band5.dat v(out) v(outb) i(vgroup_control) i(vgroup_floor)\n" in moved
    assert "Xvco vdd vss vctrl band0 band1 band2 band3 out outb start vdd_control vdd_floor vco_split\n" in moved
    assert ".include /x/vco_split.sp\nvdd_source vdd 0 {vdd}\nvgroup_control vdd_control 0 0.70000\n" \
           "vgroup_floor vdd_floor 0 0.70700\n" in moved
    with pytest.raises(pushing.PushingError, match="Xvco"):
        pushing.split_deck(deck.replace("Xvco", "Xring"), "/x/vco_split.sp", {"control": 0.7})
