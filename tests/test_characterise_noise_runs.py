import pathlib

import numpy as np
import pytest

from berylpll import spice
from berylpll.characterise import noise_runs

CASES = pathlib.Path(__file__).parent / "cases"


def test_device_noise_splits_flicker():
    raw = noise_runs.read_raw(CASES / "noise_devices.raw")
    assert raw["frequency"] == pytest.approx([1e4, 1e5])
    devices = noise_runs.device_noise(raw)
    assert set(devices) == {
        "m.xbias.xm30.msky130_fd_pr__nfet_01v8",
        "m.xv2i.xm45.msky130_fd_pr__nfet_01v8",
        "r.xbias.xr2.rsky130_fd_pr__res_high_po",
    }
    flicker, rest = devices["m.xbias.xm30.msky130_fd_pr__nfet_01v8"]
    # the file holds root densities (V/rtHz); the parts add in power
    assert flicker == pytest.approx([16e-14, 0.25e-14])
    assert rest == pytest.approx([25e-14 - 16e-14, 1.69e-14 - 0.25e-14])
    flicker, rest = devices["r.xbias.xr2.rsky130_fd_pr__res_high_po"]
    assert flicker == pytest.approx([0.0, 0.0])
    assert rest == pytest.approx([1e-14, 1e-14])


def test_groups_by_instance():
    devices = noise_runs.device_noise(noise_runs.read_raw(CASES / "noise_devices.raw"))
    sums = noise_runs.grouped(devices, {"bias": "xbias", "v2i": "xv2i"})
    assert sums["bias"] == pytest.approx([25e-14 + 1e-14, 1.69e-14 + 1e-14])
    assert sums["v2i"] == pytest.approx([4e-14, 1e-14])
    # a group without a device, and devices without a group
    with pytest.raises(spice.SimulationError, match="names no device of pump"):
        noise_runs.grouped(devices, {"bias": "xbias", "v2i": "xv2i", "pump": "xcp"})
    with pytest.raises(spice.SimulationError, match="xv2i.xm45"):
        noise_runs.grouped(devices, {"bias": "xbias"})


def test_instance_of_a_device():
    assert noise_runs.instance("m.xbias.xm30.msky130_fd_pr__nfet_01v8") == "xbias"
    assert noise_runs.instance("q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40") == "xbias"
    assert noise_runs.instance("rring") == "rring"
    assert noise_runs.instance("r.xrestore3.r1") == "xrestore3"


def test_a_stray_device_fails_the_sums():
    # written by ngspice from noise_stray_device.sp: two 1k + 2k halves in series into rstray of 3k
    raw = noise_runs.read_raw(CASES / "noise_stray_device.raw")
    devices = noise_runs.device_noise(raw)
    assert set(devices) == {"r.xbias.r1", "r.xbias.r2", "r.xv2i.r1", "r.xv2i.r2", "rstray"}
    with pytest.raises(spice.SimulationError, match="rstray falls in none of the groups bias, v2i"):
        noise_runs.grouped(devices, {"bias": "xbias", "v2i": "xv2i"})
    sums = noise_runs.grouped(devices, {"bias": "xbias", "v2i": "xv2i", "load": "rstray"})
    # rstray's current noise 4kT/3k into 3k parallel to 6k, at 27 C
    four_kt = 4 * 1.380649e-23 * 300.15
    assert sums["load"] == pytest.approx(four_kt / 3e3 * 2e3 ** 2, rel=1e-3)
    # a resistor of the chain reaches the output through the divider 3k/9k
    assert sums["bias"] == pytest.approx(four_kt * 3e3 * (3e3 / 9e3) ** 2, rel=1e-3)
    assert sum(sums.values()) == pytest.approx(raw["onoise_spectrum"] ** 2, rel=1e-6)


def test_resistors_and_bipolars_in_ngspice_names():
    # ngspice writes onoise_r.NAME_thermal and onoise_q.NAME_ic beside onoise.m.NAME.id
    devices = noise_runs.device_noise(noise_runs.read_raw(CASES / "noise_devices_ngspice.raw"))
    assert set(devices) == {
        "m.xbias.xm30.msky130_fd_pr__nfet_01v8",
        "r.xv2i.xr1.rbody",
        "q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
        "rring",
    }
    flicker, rest = devices["r.xv2i.xr1.rbody"]
    assert flicker == pytest.approx([0.0, 0.0])
    assert rest == pytest.approx([9e-14, 9e-14])
    flicker, rest = devices["q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"]
    assert flicker == pytest.approx([1e-14, 1e-14])
    assert rest == pytest.approx([3e-14, 3e-14])
    # the bench's own ring resistor must have a group of its own
    with pytest.raises(spice.SimulationError, match="rring"):
        noise_runs.grouped(devices, {"bias": "xbias", "v2i": "xv2i"})
    sums = noise_runs.grouped(devices, {"bias": "xbias", "v2i": "xv2i", "ring stand-in": "rring"})
    assert sums["bias"] == pytest.approx([16e-14 + 4e-14, 1e-14 + 4e-14])
    assert sums["v2i"] == pytest.approx([9e-14, 9e-14])


def test_devices_must_add_up(tmp_path):
    text = (CASES / "noise_devices_ngspice.raw").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.replace("\t5.477226e-07", "\t4.0e-07"))
    with pytest.raises(spice.SimulationError):
        noise_runs.device_noise(noise_runs.read_raw(short))
    orphan = tmp_path / "orphan.raw"
    orphan.write_text(text.replace("onoise_r.xv2i.xr1.rbody_1overf", "onoise_r.xv2i.xr2.rbody_1overf"))
    with pytest.raises(spice.SimulationError):
        noise_runs.device_noise(noise_runs.read_raw(orphan))


def test_bad_rawfiles(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise_runs.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_devices.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.index("Values:")])
    with pytest.raises(spice.SimulationError):
        noise_runs.read_raw(cut)
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(spice.SimulationError):
        noise_runs.read_raw(short)
    with pytest.raises(spice.SimulationError):
        noise_runs.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
