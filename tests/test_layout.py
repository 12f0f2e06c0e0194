import pytest

from buckhold import layout
from buckhold.netlist import NetlistError

HEAD = ".subckt hs_core SET RST SA SB VOA VOB V2A V2B BLK HOLD VDDH VX VSS\n"


def netlist(v2a_vss, v2b_vss):
    return (HEAD
            + f"Cw0 V2A VSS {v2a_vss}\n"
            + f"Cw1 VSS V2B {v2b_vss}\n"
            + "Cw2 V2A VDDH 4e-15\n"
            + "Cw3 SET V2A 1.5f\n"
            + "Cw4 V2A V2B 2e-15\n"
            + ".ends\n")


def test_known_answer(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(netlist("8e-15", "6e-15"))
    found = layout.c_p1(path)
    assert found["c_p1_v2a_ff"] == pytest.approx(9.5)
    assert found["c_p1_v2b_ff"] == pytest.approx(6.0)
    assert found["c_p1_ff"] == pytest.approx(9.5)
    assert found["c_p1_mismatch_ff"] == pytest.approx(3.5)
    assert found["c_v2a_wire_ff"] == pytest.approx(15.5)
    assert found["c_v2b_wire_ff"] == pytest.approx(8.0)


def test_both_orders(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(netlist("2e-15", "12e-15"))
    found = layout.c_p1(path)
    assert found["c_p1_v2a_ff"] == pytest.approx(3.5)
    assert found["c_p1_v2b_ff"] == pytest.approx(12.0)
    assert found["c_p1_ff"] == pytest.approx(12.0)
    assert found["c_p1_mismatch_ff"] == pytest.approx(8.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        layout.c_p1(tmp_path / "none.spice")
    assert layout.main(["cp1", str(tmp_path / "none.spice")]) == 1


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(netlist("lots", "6e-15"))
    with pytest.raises(NetlistError):
        layout.c_p1(path)
    path.write_text("Cw0 V2A VSS 1e-15\n")
    with pytest.raises(NetlistError, match="V2A and V2B"):
        layout.c_p1(path)
