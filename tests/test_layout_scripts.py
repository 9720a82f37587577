import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))

import netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_netlist_drops_only_caps_of_untouched_nodes():
    lines = (CASES / "netlist_floating.spice").read_text().splitlines()
    kept, count, dropped_ff = netlist.drop_floating(lines)
    names = [line.split()[0] for line in kept if line and line[0] == "C"]
    assert names == ["C0", "C1"]
    assert count == 3
    assert dropped_ff == pytest.approx(0.25 + 1.5 + 2000.0)


def test_netlist_keeps_port_only_nodes():
    lines = [".subckt core a b", "X0 a a b b sg13_lv_nmos w=1u l=1u", "C0 b 0 3f", ".ends"]
    kept, count, dropped_ff = netlist.drop_floating(lines)
    assert count == 0 and dropped_ff == 0.0
    assert "C0 b 0 3f" in kept


@pytest.mark.parametrize("value, femto", [("2.5f", 2.5), ("0.3p", 300.0), ("1e-15", 1.0), ("2n", 2e6)])
def test_netlist_units(value, femto):
    assert netlist.parse_value_ff(value) == pytest.approx(femto)


def test_netlist_refuses_a_garbled_value():
    lines = [".subckt core a", "X0 a a a a sg13_lv_nmos", "C0 a x 3q", ".ends"]
    with pytest.raises(ValueError):
        netlist.drop_floating(lines)


def test_netlist_refuses_a_netlist_without_subcircuit():
    with pytest.raises(ValueError):
        netlist.drop_floating(["X0 a b c d sg13_lv_nmos", "C0 a 0 1f"])


def test_netlist_refuses_a_netlist_without_devices():
    with pytest.raises(ValueError):
        netlist.drop_floating([".subckt core a", "C0 a 0 1f", ".ends"])


def test_netlist_folds_fingers_into_one_device():
    lines = [
        "X0 d g s b sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u M=20",
        "X1 d g s b sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u M=3",
    ]
    folded, count = netlist.fold_fingers(lines)
    assert count == 2
    assert folded[0] == "X0 d g s b sg13_lv_nmos ad=19p pd=107.6u as=19p ps=107.6u w=100u l=0.13u ng=20 m=1"
    assert folded[1] == "X1 d g s b sg13_lv_pmos ad=1.5p pd=9u as=1.8p ps=12u w=6u l=0.13u ng=3 m=1"


def test_netlist_leaves_single_and_fractional_devices():
    lines = [
        "X2 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u M=2.8",
        "X3 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",
        "X4 a b cap_cmim l=25.8u w=25.8u",
    ]
    folded, count = netlist.fold_fingers(lines)
    assert count == 0 and folded == lines


def test_netlist_refuses_a_folded_device_without_areas():
    with pytest.raises(ValueError):
        netlist.fold_fingers(["X0 d g s b sg13_lv_nmos w=5u l=0.13u M=4"])


def test_extblock_covers_the_resistor_and_refuses_a_layout_without_one(tmp_path):
    import klayout.db as db

    import extblock

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 40000))
    top.shapes(layout.layer(128, 0)).insert(db.Box(0, 400, 500, 39600))
    top.shapes(layout.layer(5, 0)).insert(db.Box(3000, 0, 3500, 1000))
    path = tmp_path / "r.gds"
    layout.write(str(path))
    assert extblock.add_extblock(str(path), str(path)) == 1

    result = db.Layout()
    result.read(str(path))
    block = db.Region(result.top_cell().shapes(result.find_layer(111, 0)))
    assert block.bbox() == db.Box(-180, -180, 680, 40180)

    plain = db.Layout()
    plain.create_cell("top").shapes(plain.layer(5, 0)).insert(db.Box(0, 0, 500, 500))
    bare = tmp_path / "bare.gds"
    plain.write(str(bare))
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(bare), str(tmp_path / "out.gds"))
