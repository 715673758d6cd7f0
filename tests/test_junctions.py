import pytest

from layout import junctions


def test_merged_device_counts_its_node_once():
    line = "X74 sw3/D2 ph3 rfa_p vss sg13_lv_nmos ad=0 pd=0 as=8.4404p ps=70.26u w=4u l=0.13u M=4"
    words = dict(word.split("=") for word in junctions.scale_line(line).split() if "=" in word)
    assert float(words["as"]) == pytest.approx(2.1101e-12)
    assert float(words["ps"]) == pytest.approx(17.565e-6)
    assert float(words["ad"]) == 0
    assert words["w"] == "4u" and words["M"] == "4"


def test_device_with_no_diffusion_keeps_the_model_from_filling_it_in():
    line = "X1 a g b vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=0.13u M=2"
    words = dict(word.split("=") for word in junctions.scale_line(line).split() if "=" in word)
    assert 0 < float(words["as"]) < 1e-20


def test_other_lines_pass_unchanged():
    for line in ("C1 a b 3.2f", "X1 a b cap_cmim l=29.5u w=29.5u", ".ends"):
        assert junctions.scale_line(line) == line


def test_unreadable_device_fails():
    with pytest.raises(junctions.JunctionError):
        junctions.scale_line("X1 a g b vss sg13_lv_nmos ad=lots pd=0 as=0 ps=0 w=4u l=0.13u M=2")
    with pytest.raises(junctions.JunctionError):
        junctions.scale_line("X1 a g b vss sg13_lv_nmos pd=0 as=0 ps=0 w=4u l=0.13u")


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.end\n")
    assert junctions.main([str(path)]) == 1


def test_kit_areas_rebuild_the_fingers():
    print("a merged device becomes one device of its fingers, with no junction areas of its own")
    line = "X16 ph1 g vdd vdd sg13_lv_pmos ad=0.3743p pd=2.35u as=0.3743p ps=2.35u w=1.97u l=0.13u M=60"
    words = junctions.kit_line(line).split()
    fields = dict(word.split("=") for word in words if "=" in word)
    assert words[:6] == ["X16", "ph1", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert float(fields["w"]) == pytest.approx(118.2e-6)
    assert fields["ng"] == "60"
    assert not {"ad", "as", "pd", "ps", "M", "m"} & set(fields)


def test_kit_areas_refuse_a_broken_device():
    print("a device with a fractional multiplier or no width must fail")
    with pytest.raises(junctions.JunctionError):
        junctions.kit_line("X1 a g b vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=0.13u M=2.5")
    with pytest.raises(junctions.JunctionError):
        junctions.kit_line("X1 a g b vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 l=0.13u M=2")
