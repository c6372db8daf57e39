import pytest

from pickup import magic
from pickup.magic import Device, DeviceError


@pytest.mark.parametrize("model, width, length, fingers, reason", [
    ("nokit", 2, 1, 1, "model 'nokit' is not allowed"),
    ("sky130_fd_pr__nfet_01v8", 2, 1, 1, "is not allowed"),
    ("nfet_01v8_lvt", 2, 0.345, 1, "L = 0.345 um is under"),
    ("pfet_01v8", 0.415, 1, 1, "W = 0.415 um a finger is under"),
    ("nfet_01v8", 2, 1, 0, "0 fingers"),
    ("pfet_01v8_lvt", 2.0001, 1, 1, "not on the 5 nm grid"),
])
def test_refused(model, width, length, fingers, reason):
    with pytest.raises(DeviceError, match=reason):
        Device(model, width, length, fingers)


def test_limits_themselves_allowed():
    device = Device("pfet_01v8", 0.42, 0.35, 2)
    assert device.name == "pfet_01v8_w0p42_l0p35_nf2"


def test_refused_before_magic_runs(tmp_path):
    with pytest.raises(DeviceError):
        magic.generate([Device("nfet_01v8", 1, 0.3)], tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeviceError, match="is missing"):
        magic.generate([Device("nfet_01v8", 1, 0.5)], tmp_path)


def test_one_script_each_device_once(tmp_path):
    device = Device("nfet_01v8_lvt", 0.5, 0.5, 2)
    script = magic.script([device], tmp_path)
    assert script.count("_draw") == 1 and "guard 0" in script and script.rstrip().endswith("quit -noprompt")
    paths = magic.generate([device, Device("nfet_01v8_lvt", 0.5, 0.5, 2)], tmp_path)
    assert list(paths) == [device]
    written = paths[device].stat().st_mtime_ns
    magic.generate([device], tmp_path)
    assert paths[device].stat().st_mtime_ns == written


@pytest.mark.parametrize("device", [Device("pfet_01v8_lvt", 2, 1, 6), Device("nfet_01v8", 0.42, 0.35, 3)])
def test_geometry(devices, device):
    path = magic.generate([device], devices)[device]
    shape = magic.geometry(path, device)
    assert len(shape.contacts) == device.fingers + 1 and len(shape.gates) == device.fingers
    assert all(gate.y0 >= shape.diffusion.y1 for gate in shape.gates)
    assert shape.diffusion.height == round(device.width * 1000)


def test_geometry_of_another_device_fails(devices):
    drawn = Device("nfet_01v8_lvt", 1, 0.5, 2)
    path = magic.generate([drawn], devices)[drawn]
    with pytest.raises(DeviceError, match="drew 3 contacts and 2 gate pads, expected 4 and 3"):
        magic.geometry(path, Device("nfet_01v8_lvt", 1, 0.5, 3))
