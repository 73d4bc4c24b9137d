"""Top-level wire loads"""

import pytest

from meas import wires
from meas.waveform import MeasureError

LEAVES = {"fe_core": "C1 in vss 10f\nC2 n vss 2f\n",
          "test_inject": "C1 in plate 5f\n",
          "pz_filter": "C1 n x 1f\nC2 vcm vss 3f\n",
          "tia": "C1 x vss 1f\nC2 out amp_out 7f\nC3 vcm vss 1f\n",
          "discriminator": "C1 inp vss 2f\n",
          "bias_gen": "C1 vcm vss 4f\n"}


def test_loads_are_the_macro_less_its_leaves():
    macro = "C1 in vss 45f\nC2 n x 1f\nC3 n vss 3.5f\nC4 x vss 2f\nC5 vcm vss 10f\nC6 tia_out vss 6f\nC7 tia_out vdd 0.5f\n"
    loads = wires.wire_loads(macro, LEAVES)
    assert loads["in"] == pytest.approx(30e-15)
    assert loads["n"] == pytest.approx(1.5e-15)
    assert loads["x"] == pytest.approx(1e-15)
    assert loads["vcm"] == pytest.approx(2e-15)
    assert loads["out"] == pytest.approx(4.5e-15)


def test_a_capacitor_within_one_net_loads_nothing():
    macro = "C1 in vss 45f\nC2 n vss 4f\nC3 x vss 3f\nC4 vcm vss 8f\nC5 tia_out tia_out 9f\nC6 tia_out vss 3f\n"
    assert wires.wire_loads(macro, LEAVES)["out"] == pytest.approx(1e-15)


def test_units_and_exponents():
    assert wires.farads("2.5p") == pytest.approx(2.5e-12)
    assert wires.farads("1.5e-15") == pytest.approx(1.5e-15)


def test_a_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        wires.wire_loads("C1 in vss big\n", LEAVES)


def test_a_net_missing_from_the_macro_fails():
    with pytest.raises(MeasureError):
        wires.wire_loads("C1 in vss 45f\n", LEAVES)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        wires.write(tmp_path, tmp_path / "wire_values.inc")


def test_a_stale_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wires, "parameters", lambda folder: ".param wire_in=1.00f")
    include = tmp_path / "wire_values.inc"
    include.write_text("* Top-level wire loads\n.param wire_in=2.00f\n")
    with pytest.raises(MeasureError):
        wires.check(tmp_path, include)
    include.write_text("* Top-level wire loads\n.param wire_in=1.00f\n")
    wires.check(tmp_path, include)
