"""Parser of the zero-gate current runs"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "offstate" / "tt_27.txt"
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "study"))

import offstate  # noqa: E402


@pytest.mark.parametrize("damage", [None, "garbled", "missing"])
def test_reads_a_run_and_refuses_a_damaged_one(damage):
    text = CASE.read_text()
    # break one line or drop one value
    if damage == "garbled":
        text = text.replace("zero_lv_nmos_w10_l10 = 2.413101e-09", "zero_lv_nmos_w10_l10 = 2.4131 e-09")
    elif damage == "missing":
        text = text.replace("drive_hv_pmos_w10_l10 = 1.704141e+00\n", "")
    if damage:
        with pytest.raises(ValueError):
            offstate.parse(text)
        return
    values = offstate.parse(text)
    assert len(values) == len(offstate.EXPECTED)
    assert values["zero_lv_nmos_w10_l10"] == pytest.approx(2.413101e-9)
    assert values["drive_hv_pmos_w10_l10"] == pytest.approx(1.704141)


@pytest.mark.parametrize("line, value", [(".param i0_low = 4n\n", 4e-9), (".param i0_low = 2.5n\n", 2.5e-9),
                                         (".param i0_low = 4e-9\n", None), ("", None),
                                         (".param i0_low = 4n\n.param i0_low = 3n\n", None)])
def test_lowest_setting_is_read_in_na_or_refused(line, value):
    text = ".param i0_1mhz = 822n\n" + line
    if value is None:
        with pytest.raises(ValueError):
            offstate.lowest_i0(text)
        return
    assert offstate.lowest_i0(text) == pytest.approx(value)
