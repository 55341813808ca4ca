from pathlib import Path

import pytest

from meas.noise import contributors, read_summary
from meas.wrdata import MeasError

CASES = Path(__file__).resolve().parent / "cases"


def test_device_totals_ranked_largest_first():
    ranked = contributors(read_summary(CASES / "noise_summary.txt"))
    assert ranked == [
        ("xdut.xf4.xcell2.xm1", pytest.approx(4.0e-4)),
        ("xdut.xf2.xcell1.xmpia", pytest.approx(3.0e-4)),
        ("xdut.xr1a", pytest.approx(1.0e-4)),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_does_not_follow_the_listing_order(order):
    values = {"onoise_total": 1e-3,
              "onoise_total_n.xa.nsg13_hv_nmos": 2e-4,
              "onoise_total_n.xb.nsg13_hv_nmos": 5e-4}
    values = dict(list(values.items())[::order])
    assert [device for device, _ in contributors(values)] == ["xb", "xa"]


def test_a_part_never_replaces_its_device_total():
    values = {"onoise_total": 1e-3,
              "onoise_total_n.xa.nsg13_hv_nmos_flicker": 9e-4,
              "onoise_total_n.xa.nsg13_hv_nmos": 1e-4}
    assert contributors(values) == [("xa", 1e-4)]


@pytest.mark.parametrize("case", ["missing.txt", "noise_garbled.txt", "noise_negative.txt", "noise_no_total.txt",
                                  "empty.dat"])
def test_bad_summary_fails(case):
    with pytest.raises(MeasError):
        read_summary(CASES / case)


def test_summary_without_devices_fails():
    with pytest.raises(MeasError):
        contributors({"onoise_total": 1e-3, "inoise_total": 2e-3})
