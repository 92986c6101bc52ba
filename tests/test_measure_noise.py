import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.noise import device_noise, flicker_share, shares  # noqa: E402

# two transistors, an rppd and a plain resistor, with 3, 4, 1 and 2 (x 1e-12 V^2) from their sources;
# ngspice's own device lines read high, as they do with the kit's compiled models
LISTING = """\
inoise_total = 2.000000e-04
inoise_total_n.xa.xm1.nsg13_lv_pmos = 9.000000e-06
onoise_total = 3.162278e-06
onoise_total_n.xa.xm1.nsg13_lv_pmos = 2.000000e-06
onoise_total_n.xa.xm1.nsg13_lv_pmos_flicker = 0.000000e+00
onoise_total_n.xa.xm1.nsg13_lv_pmos_flicker = 1.000000e-06
onoise_total_n.xa.xm1.nsg13_lv_pmos_idid = 1.414214e-06
onoise_total_n.xb.xm1.nsg13_lv_nmos = 3.000000e-06
onoise_total_n.xb.xm1.nsg13_lv_nmos_flicker = 2.000000e-06
onoise_total_n.xa.xr.nr1 = 1.500000e-06
onoise_total_n.xa.xr.nr1_body thermal noise = 1.000000e-06
onoise_total_n.xa.xr.nr1_end 1 resistance thermal noise = 0.000000e+00
onoise_total_rload = 1.414214e-06
"""


def test_device_powers():
    total, powers = device_noise(LISTING)
    assert total == pytest.approx(3.162278e-06)
    assert powers == pytest.approx({"xa.xm1.nsg13_lv_pmos": 3e-12, "xb.xm1.nsg13_lv_nmos": 4e-12,
                                    "xa.xr.nr1": 1e-12, "rload": 2e-12}, rel=1e-6)


def test_shares_add_up():
    total, powers = device_noise(LISTING)

    def by_cell(device):
        return device.split(".")[0] if "." in device else "rest"

    found = shares(powers, total, by_cell, ("xa", "xb", "rest"))
    assert found == pytest.approx({"xa": 40.0, "xb": 40.0, "rest": 20.0}, abs=1e-3)
    found = shares(powers, total, by_cell, ("rest", "xb", "xa", "other"))
    assert found == pytest.approx({"rest": 20.0, "xb": 40.0, "xa": 40.0, "other": 0.0}, abs=1e-3)


def test_shares_that_do_not_add_up():
    total, powers = device_noise(LISTING)
    del powers["rload"]
    with pytest.raises(MeasureError, match="add up to 80.00%"):
        shares(powers, total, lambda device: "all", ("all",))
    powers["rload"] = 2.1e-12
    assert shares(powers, total, lambda device: "all", ("all",))["all"] == pytest.approx(101.0, abs=1e-3)
    powers["rload"] = 2.2e-12
    with pytest.raises(MeasureError, match="add up to 102.00%"):
        shares(powers, total, lambda device: "all", ("all",))


def test_unknown_group():
    total, powers = device_noise(LISTING)
    with pytest.raises(MeasureError, match="falls in 'xa'"):
        shares(powers, total, lambda device: device.split(".")[0], ("xb", "rload"))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("onoise_total = 3.162278e-06\n", ""), "onoise_total printed 0 times"),
    (lambda text: text + "onoise_total = 1e-6\n", "onoise_total printed 2 times"),
    (lambda text: text.replace("idid = 1.414214e-06", "idid = garbage"), "not 'name = rms volts'"),
    (lambda text: text.replace("idid = 1.414214e-06", "idid = nan"), "not 'name = rms volts'"),
    (lambda text: text.replace("idid = 1.414214e-06", "idid 1.414214e-06"), "not 'name = rms volts'"),
    (lambda text: text.replace("idid = 1.414214e-06", "idid = -1.414214e-06"), "not 'name = rms volts'"),
    (lambda text: "onoise_total = 1e-6\n", "no device lines"),
    (lambda text: "", "printed 0 times"),
])
def test_garbled_listing(garble, message):
    with pytest.raises(MeasureError, match=message):
        device_noise(garble(LISTING))


def test_zero_total():
    with pytest.raises(MeasureError, match="not positive"):
        shares({"rload": 1e-12}, 0.0, lambda device: "all", ("all",))


# 1/f share

def test_flicker_share_of_the_listing():
    # 1 and 2 (x 1e-6 V rms) of _flicker sources against 3.162278e-6 V rms: 5 of 10 x 1e-12 V^2
    assert flicker_share(LISTING) == pytest.approx(50.0, rel=1e-5)


def test_flicker_share_counts_only_flicker_sources():
    thermal_only = LISTING.replace("_flicker = 2.000000e-06", "_idid = 2.000000e-06")
    assert flicker_share(thermal_only) == pytest.approx(10.0, rel=1e-5)


def test_no_flicker_source_fails():
    with pytest.raises(MeasureError, match="no 1/f"):
        flicker_share(LISTING.replace("_flicker", "_idid"))


def test_garbled_flicker_line_fails():
    with pytest.raises(MeasureError, match="not 'name = rms volts'"):
        flicker_share(LISTING.replace("pmos_flicker = 1.000000e-06", "pmos_flicker = one"))
