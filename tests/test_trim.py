"""Trim procedure on simulator logs with known answers."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def outputs(**values):
    return {code[1:]: value for code, value in values.items()}


# reading the log
def test_reads_every_code():
    found = trim.read_outputs((CASES / "trim_log.txt").read_text())
    assert found == {"00": 1.2231, "01": 1.2484, "10": 1.1729, "11": 1.1978}


def test_garbled_value_fails():
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.read_outputs((CASES / "trim_log_garbled.txt").read_text())


def test_missing_code_fails():
    text = (CASES / "trim_log.txt").read_text().replace("vout_code_10 = 1.1729\n", "")
    with pytest.raises(trim.TrimError, match="no output for code 10"):
        trim.read_outputs(text)


def test_empty_log_fails():
    with pytest.raises(trim.TrimError):
        trim.read_outputs("")


def test_output_out_of_range_fails():
    text = (CASES / "trim_log.txt").read_text().replace("1.2484", "-0.0001")
    with pytest.raises(trim.TrimError, match="out of range"):
        trim.read_outputs(text)


# picking the code
def test_picks_the_nearest_code():
    code, before, after = trim.pick(trim.read_outputs((CASES / "trim_log.txt").read_text()))
    assert code == "11"
    assert before == pytest.approx(23.1)
    assert after == pytest.approx(-2.2)


@pytest.mark.parametrize("low, high, expected", [(1.19, 1.215, "01"), (1.215, 1.19, "10")])
def test_picks_in_both_orders(low, high, expected):
    # the code 01 and 10 outputs swapped: the pick follows the values, not the order
    code, _, after = trim.pick(outputs(c00=1.25, c01=low, c10=high, c11=1.23))
    assert code == expected
    assert after == pytest.approx(-10.0)


def test_output_above_and_below_by_the_same_amount():
    # a sign slip would pick the code above 1.2 V every time
    code, before, after = trim.pick(outputs(c00=1.1, c01=1.3, c10=1.195, c11=1.21))
    assert code == "10"
    assert before == pytest.approx(-100.0)
    assert after == pytest.approx(-5.0)


# shipped code
def test_reads_the_shipped_code(tmp_path):
    path = tmp_path / "trim.sp"
    path.write_text("* code\n.param trim1_bit=1 trim0_bit=0\n")
    assert trim.shipped_code(path) == "10"


def test_shipped_file_without_code_fails(tmp_path):
    path = tmp_path / "trim.sp"
    path.write_text("* code\n.param trim_bits=2\n")
    with pytest.raises(trim.TrimError):
        trim.shipped_code(path)


def test_project_ships_a_code():
    assert trim.shipped_code() in trim.CODES
