"""Noise share tests"""

import pytest

from measure.noise import NoiseError, block_share, read_totals


def test_share_of_known_totals(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text("\n".join([
        "onoise_total = 3.0e-05",
        "onoise_total_n.xdut.xfeedback.xr1.nr1 = 9.9e-05",
        "onoise_total_n.xdut.xfeedback.xr1.nr1_body 1/f noise = 0.6e-05",
        "onoise_total_n.xdut.xfeedback.xr1.nr1_body thermal noise = 0.8e-05",
        "onoise_total_n.xdut.xfeedback.xr2.nr1 = 9.9e-05",
        "onoise_total_n.xdut.xfeedback.xr2.nr1_body thermal noise = 1.0e-05",
        "onoise_total_n.xdut.xota.xm1.nsg13_lv_pmos = 9.9e-05",
        "onoise_total_n.xdut.xota.xm1.nsg13_lv_pmos_flicker = 2.0e-05",
        "onoise_total_n.xdut.xreplica.xmr0u0a.nsg13_lv_nmos = 9.9e-05",
        "onoise_total_n.xdut.xreplica.xmr0u0a.nsg13_lv_nmos_idid = 0.3e-05",
        "onoise_total_n.xdut.xreplica.xmr0u0a.nsg13_lv_nmos_flicker = 0.4e-05",
        "onoise_total_n.xdut.xreplica.xmr0u0b.nsg13_lv_nmos = 9.9e-05",
        "onoise_total_n.xdut.xreplica.xmr0u0b.nsg13_lv_nmos_flicker = 0.5e-05",
        "onoise_total_n.xdut.xdump.xm1.nsg13_lv_nmos = 9.9e-05",
        "onoise_total_n.xdut.xdump.xm1.nsg13_lv_nmos_flicker = 1.58113883e-05",
    ]) + "\n")
    totals = read_totals(path)
    share, rms = block_share(totals, "xfeedback")
    assert share == pytest.approx(200 / 9)
    assert rms == pytest.approx(2 ** 0.5 * 1e-5)
    share, rms = block_share(totals, "xreplica")
    assert share == pytest.approx(50 / 9)
    assert rms == pytest.approx(0.5 ** 0.5 * 1e-5)


def test_generators_short_of_the_total_fail():
    totals = {"onoise_total": 3e-5, "onoise_total_n.xdut.xfeedback.xr1.nr1": 3e-5,
              "onoise_total_n.xdut.xfeedback.xr1.nr1_body thermal noise": 1.5e-5}
    with pytest.raises(NoiseError):
        block_share(totals, "xfeedback")


def test_missing_total_fails():
    with pytest.raises(NoiseError):
        block_share({"onoise_total_n.xdut.xfeedback.xr1.nr1": 1e-5}, "xfeedback")


def test_missing_block_fails():
    with pytest.raises(NoiseError):
        block_share({"onoise_total": 1e-5}, "xfeedback")
    with pytest.raises(NoiseError):
        block_share({"onoise_total": 1e-5, "onoise_total_n.xdut.xfeedback.xr1.nr1": 1e-5,
                     "onoise_total_n.xdut.xfeedback.xr1.nr1_body thermal noise": 1e-5}, "xreplica")


def test_garbled_total_fails(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text("onoise_total = lots\n")
    with pytest.raises(NoiseError):
        read_totals(path)
