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
