import numpy as np
import pytest

from measure import rawfile, stress

DRIVER = """
.subckt driver SEL WL VB VSS
* pull-down
Xdown WL down VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 $ wordline low
Xpass WL gate VB
+ VB sky130_fd_pr__pfet_01v8 W=6 L=0.15
cwire WL VSS 2f
.ends driver
.subckt core SEL0 SEL1 WL0 WL1 VB VSS
xrow0 SEL0 WL0 VB VSS driver
xrow1 SEL1 WL1 VB VSS driver
XCboost VB plate sky130_fd_pr__cap_mim_m3_1 W=30 L=18
.ends core
"""

DECK = """* run at tt
.include cells.spice
.include /kit/models.spice
xdut s0 s1 w0 w1 vb 0 core
.control
xnot an instance
.endc
.end
"""


def waves(**named):
    time = np.linspace(0, 1e-9, 11)
    names = ["time", *(f"v({name})" for name in named)]
    columns = [time, *(np.broadcast_to(np.asarray(value, dtype=float), time.shape) for value in named.values())]
    return rawfile.Waves(names, np.column_stack(columns))


def core(tmp_path, text=DRIVER):
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "run.sp").write_text(DECK)
    subckts, top = stress.read_netlist(tmp_path / "run.sp")
    return stress.devices(subckts, top, "xdut")


def test_devices_are_flattened_with_their_nets(tmp_path):
    found = {name: (model, nets) for name, model, nets in core(tmp_path)}
    assert set(found) == {"xdut.xrow0.xdown", "xdut.xrow0.xpass", "xdut.xrow1.xdown", "xdut.xrow1.xpass", "xdut.xcboost"}
    assert found["xdut.xrow1.xdown"] == ("sky130_fd_pr__nfet_01v8", ["w1", "xdut.xrow1.down", "0", "0"])
    assert found["xdut.xrow0.xpass"][1] == ["w0", "xdut.xrow0.gate", "vb", "vb"]
    assert found["xdut.xcboost"][1] == ["vb", "xdut.plate"]


def test_known_largest_voltage(tmp_path):
    found = core(tmp_path)
    # row 1's pull-down gate dips to -0.25 V at 0.5 ns while its wordline is at 1.75 V
    dip = np.where(np.arange(11) == 5, -0.25, 0.0)
    volts, device, when = stress.stress(waves(**{"w0": 0.0, "w1": 1.75, "vb": 1.7, "xdut.plate": 1.2,
                                                 "xdut.xrow0.down": 1.2, "xdut.xrow1.down": dip,
                                                 "xdut.xrow0.gate": 1.7, "xdut.xrow1.gate": 0.0}), found)
    assert volts == pytest.approx(2.0)
    assert device == "xdut.xrow1.xdown"
    assert when == pytest.approx(0.5e-9)


@pytest.mark.parametrize("high", ["w0", "w1"])
def test_largest_of_two_devices(tmp_path, high):
    found = core(tmp_path)
    levels = {"w0": 1.5, "w1": 1.5, "vb": 1.5, "xdut.plate": 1.5, "xdut.xrow0.down": 0.0, "xdut.xrow1.down": 0.0,
              "xdut.xrow0.gate": 1.5, "xdut.xrow1.gate": 1.5}
    levels[high] = 1.9
    volts, device, _ = stress.stress(waves(**levels), found)
    assert volts == pytest.approx(1.9)
    assert device == f"xdut.xrow{high[1]}.xdown"


def test_gate_below_source_counts(tmp_path):
    found = core(tmp_path)
    # a pfet gate under its source and well: |VG - VB| is a terminal pair too
    volts, device, _ = stress.stress(waves(**{"w0": 1.0, "w1": 1.0, "vb": 1.8, "xdut.plate": 1.8,
                                              "xdut.xrow0.down": 1.0, "xdut.xrow1.down": 1.0,
                                              "xdut.xrow0.gate": -0.1, "xdut.xrow1.gate": 1.0}), found)
    assert volts == pytest.approx(1.9)
    assert device == "xdut.xrow0.xpass"


def test_missing_net_fails(tmp_path):
    found = core(tmp_path)
    with pytest.raises(stress.NetlistError, match="xdut.xrow1.gate"):
        stress.stress(waves(**{"w0": 0.0, "w1": 0.0, "vb": 1.2, "xdut.plate": 0.0, "xdut.xrow0.down": 0.0,
                               "xdut.xrow1.down": 0.0, "xdut.xrow0.gate": 0.0}), found)


def test_no_device_fails():
    with pytest.raises(stress.NetlistError):
        stress.stress(waves(vb=1.2), [])


def test_missing_instance_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(DRIVER)
    (tmp_path / "run.sp").write_text(DECK)
    subckts, top = stress.read_netlist(tmp_path / "run.sp")
    with pytest.raises(stress.NetlistError, match="xwl"):
        stress.devices(subckts, top, "xdut.xwl")


def test_port_count_mismatch_fails(tmp_path):
    with pytest.raises(stress.NetlistError, match="ports"):
        core(tmp_path, DRIVER.replace("xrow1 SEL1 WL1 VB VSS driver", "xrow1 SEL1 WL1 VSS driver"))


def test_unclosed_subcircuit_fails(tmp_path):
    with pytest.raises(stress.NetlistError, match="no .ends"):
        core(tmp_path, DRIVER.replace(".ends core", ""))


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(stress.NetlistError, match="cells.spice"):
        stress.read_netlist(tmp_path / "run.sp")


def test_command_prints_the_figure(tmp_path, capsys):
    found = core(tmp_path)
    nets = stress.nets_of(found)
    time = np.linspace(0, 1e-9, 11)
    data = np.column_stack([time] + [np.full_like(time, 1.85 if net == "w0" else 0.0) for net in nets])
    rawfile.write(tmp_path / "core.raw", ["time"] + [f"v({net})" for net in nets], data)
    assert stress.main(["stress", "xdut", "core.raw", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "vmax_v = 1.85\n"


def test_command_without_waves_fails(tmp_path, capsys):
    core(tmp_path)
    assert stress.main(["stress", "xdut", "core.raw", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
