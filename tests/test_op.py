"""Tests of the operating-point tables"""

import pytest

from meas import op
from meas.waveform import MeasureError

CG = "m.xdut.xfront.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt"
COPY = "m.xdut.xfront.xmirror.xmcopy.msky130_fd_pr__nfet_01v8"
TAIL = "m.xdut.xamplifier.xmtail.msky130_fd_pr__pfet_01v8"
BIAS = "m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8"
PAIR = "m.xdut.xcomparator.xmpair_p.msky130_fd_pr__nfet_03v3_nvt"
SOURCE = "m.xsummer.xamplifier.xhigh.xmsource.msky130_fd_pr__pfet_01v8"

DECK = """* made-up channel
.subckt conveyor in m gate
.ends conveyor
.subckt fe_core in n gate fo
xconveyor in m gate conveyor
.ends fe_core
.subckt tia x out
.ends tia
.subckt ingtot in out
xfront in n cg follower fe_core
xamplifier n out
+ tia
.ends ingtot
xdut in out ingtot
.control
op
.endc
"""

NETS = {"in": 1.1, "xdut.xfront.m": 0.81, "xdut.cg": 0.53, "xdut.xfront.xconveyor.booster": 0.72,
        "xdut.follower": 0.72, "xdut.n": 0.70}


def nmos(**changes):
    return {"id": 100e-6, "gm": 1.5e-3, "vdsat": 0.1, "vds": 0.35} | changes


def write_mos(path, devices):
    path.write_text("".join(f"@{device}[{name}] = {value:.10e}\n" for device, values in devices.items()
                            for name, value in values.items()))


def write_raw(path, voltages):
    names = [f"v({net})" for net in voltages]
    path.write_text("Title: made up\nPlotname: Operating Point\nFlags: real\n"
                    f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n"
                    + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
                    + "Values:\n 0\t" + "\n\t".join(f"{value:.6e}" for value in voltages.values()) + "\n")


def run_folder(folder, dark_cg=None, nets=NETS):
    (folder / "listing.txt").write_text("".join(f"  {100 + index} : {device} a b c d model l=1 w=2\n"
                                                for index, device in enumerate([CG, COPY, TAIL, BIAS, PAIR, SOURCE])))
    (folder / "run.sp").write_text(DECK)
    devices = {CG: nmos(id=-200e-6, gm=2.2e-3, vdsat=-0.15, vds=-0.29), COPY: nmos(), TAIL: nmos(vds=0.05), BIAS: nmos(),
               PAIR: nmos(id=20e-6, gm=0.44e-3, vdsat=0.05, vds=0.2), SOURCE: nmos(id=-250e-6, vdsat=-0.2, vds=-0.6)}
    write_mos(folder / "mos_idark_0.txt", devices)
    write_mos(folder / "mos_idark_100u.txt", devices | {CG: dark_cg or nmos(id=-300e-6, gm=2.7e-3, vdsat=-0.2, vds=-0.24)})
    write_raw(folder / "op_idark_0.raw", nets)
    write_raw(folder / "op_idark_100u.raw", nets)
    return folder


# One device

def test_nmos_known_answer():
    point = op.operating(COPY, nmos())
    assert point["current"] == pytest.approx(100e-6)
    assert point["gm_id"] == pytest.approx(15)
    assert point["margin"] == pytest.approx(0.25)
    assert point["region"] == "sat moderate"
    assert op.operating(COPY, nmos(vds=0.05))["region"] == "triode moderate"
    assert op.operating(COPY, nmos(gm=2.5e-3))["region"] == "sat weak"
    assert op.operating(COPY, nmos(gm=0.5e-3))["region"] == "sat strong"
    assert op.operating(COPY, nmos(id=1e-12, gm=1e-14))["region"] == "off"
    assert op.operating(COPY, nmos(id=1e-12, gm=1e-14, vds=0.0))["region"] == "capacitor"
    assert op.operating(COPY, nmos(vds=0.0))["region"] == "triode moderate"


def test_pmos_takes_magnitudes():
    negative = op.operating(CG, nmos(id=-100e-6, vdsat=-0.1, vds=-0.35))
    assert negative["current"] == pytest.approx(100e-6)
    assert negative["margin"] == pytest.approx(0.25)
    assert negative["region"] == "sat moderate"
    assert op.operating(CG, nmos(vdsat=0.1, vds=-0.35))["margin"] == pytest.approx(0.25)


def test_device_without_a_parameter_fails():
    with pytest.raises(MeasureError):
        op.operating(COPY, {"id": 1e-4, "gm": 1e-3, "vds": 0.3})


# Simulator outputs

def test_garbled_or_missing_outputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        op.read_mos(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(f"@{COPY}[gm] = 1e-3\nError: no such device\n")
    with pytest.raises(MeasureError):
        op.read_mos(garbled)
    garbled.write_text(f"@{COPY}[gm] = nan\n")
    with pytest.raises(MeasureError):
        op.read_mos(garbled)
    with pytest.raises(MeasureError):
        op.mos_names("  12 : r.xdut.r1 a b 1k\n")
    write_raw(tmp_path / "op.raw", {"in": 1.1, "out": 0.5})
    assert op.read_raw(tmp_path / "op.raw") == {"v(in)": 1.1, "v(out)": 0.5}
    (tmp_path / "op.raw").write_text((tmp_path / "op.raw").read_text().replace("No. Variables: 2", "No. Variables: 3"))
    with pytest.raises(MeasureError):
        op.read_raw(tmp_path / "op.raw")


# Netlist hierarchy

def test_nets_follow_ports_up_and_stay_inside_otherwise():
    scopes = op.instance_scopes(*op.hierarchy(op.netlist_lines(DECK)))
    assert op.flat_net(scopes, "xfront", "in") == "in"
    assert op.flat_net(scopes, "xfront", "gate") == "xdut.cg"
    assert op.flat_net(scopes, "xfront", "m") == "xdut.xfront.m"
    assert op.flat_net(scopes, "xfront.xconveyor", "gate") == "xdut.cg"
    assert op.flat_net(scopes, "xfront.xconveyor", "booster") == "xdut.xfront.xconveyor.booster"
    assert op.flat_net(scopes, "xamplifier", "x") == "xdut.n"
    with pytest.raises(MeasureError):
        op.flat_net(scopes, "xmissing", "in")


def test_instance_with_wrong_node_count_fails():
    with pytest.raises(MeasureError):
        op.instance_scopes(*op.hierarchy(op.netlist_lines(DECK.replace("xdut in out ingtot", "xdut in ingtot"))))


# Whole bench

def test_tables_of_a_made_up_run(tmp_path, monkeypatch, printed):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    op.post(run_folder(tmp_path))
    found = printed()
    table = (tmp_path / "op_table.txt").read_text()
    cg = next(line for line in table.splitlines() if line.startswith("xconveyor.xmcg "))
    assert cg.split() == ["xconveyor.xmcg", "pfet_01v8_lvt", "200", "11", "140", "sat", "moderate",
                          "300", "9", "40", "sat", "strong"]
    assert "xmtail" in table and "triode" in table and "xmref" not in table
    assert next(line for line in table.splitlines() if line.startswith("common-gate gate")).split()[-3:] == ["xdut.cg", "0.5300", "0.5300"]
    assert (found["front_end_mos"], found["tia_mos"], found["discriminator_mos"], found["sum_amp_mos"]) == (2, 1, 1, 1)
    pair = next(line for line in table.splitlines() if line.startswith("xmpair_p "))
    assert pair.split()[:7] == ["xmpair_p", "nfet_03v3_nvt", "20", "22", "150", "sat", "weak"]


def test_made_up_run_with_a_gap_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    folder = run_folder(tmp_path)
    (folder / "mos_idark_100u.txt").write_text("".join(line for line in (folder / "mos_idark_100u.txt").read_text().splitlines(True)
                                                      if "xmcopy" not in line))
    with pytest.raises(MeasureError):
        op.post(folder)
    folder = run_folder(tmp_path, nets={net: value for net, value in NETS.items() if net != "xdut.follower"})
    with pytest.raises(MeasureError):
        op.post(folder)
    run_folder(tmp_path)
    (folder / "op_idark_0.raw").unlink()
    with pytest.raises(MeasureError):
        op.post(folder)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(MeasureError):
        op.post(run_folder(tmp_path))
