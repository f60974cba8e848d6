from pathlib import Path

import pytest

from aglet import cdl

CASE = Path(__file__).parent / "cases" / "two_inverters.cdl"


def test_reads_ports_devices_and_continuation_lines():
    ports, devices = cdl.read(CASE, "chain")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(d.name, d.width, d.length) for d in devices][1] == ("XN1", 0.42, 0.15)


def test_gate_area_sums_every_gate_on_the_net():
    _, devices = cdl.read(CASE, "chain")
    assert cdl.gate_area(devices, "A") == pytest.approx((0.64 + 0.42) * 0.15)
    assert cdl.gate_area(devices, "mid") == pytest.approx((1.0 + 0.65) * 0.15)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no complete .SUBCKT nokit_inv"):
        cdl.read(CASE, "nokit_inv")


def test_garbled_device_fails(tmp_path):
    broken = tmp_path / "broken.cdl"
    broken.write_text(CASE.read_text().replace("W=0.65 L=0.15", "W=0.65"))
    with pytest.raises(ValueError, match="cannot read device line"):
        cdl.read(broken, "chain")


def test_truncated_file_fails(tmp_path):
    broken = tmp_path / "cut.cdl"
    broken.write_text(CASE.read_text().replace(".ENDS", ""))
    with pytest.raises(ValueError, match="no complete"):
        cdl.read(broken, "chain")
