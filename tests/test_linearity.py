import numpy as np
import pytest

from addicyc import linearity
from addicyc.reading import MeasurementError

LSB = 0.5 / 1024


def quantise(vin):
    return np.clip(np.floor((vin - 0.3) / LSB + 0.25), 0, 1023).astype(int)


def from_hits(hits):
    return np.repeat(np.arange(1024), hits)


def hits_with(changes, width=8):
    hits = np.full(1024, width)
    for code, count in changes.items():
        hits[code] = count
    return hits


# HISTOGRAM
def test_ramp_covers_the_range_with_eight_inputs_a_code():
    vin = linearity.ramp()
    assert vin.size == 1026 * 8
    assert vin[0] < 0.3 and vin[-1] > 0.8
    assert np.bincount(quantise(vin), minlength=1024)[1:1023].tolist() == [8] * 1022


def test_ideal_quantiser_has_no_error():
    codes, dnl, inl = linearity.linearity(quantise(linearity.ramp()))
    assert codes[0] == 1 and codes[-1] == 1022
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_wide_code_and_missing_neighbour():
    # Code 300 takes code 301's inputs: its top transition moves up 1 LSB.
    codes, dnl, inl = linearity.linearity(from_hits(hits_with({300: 16, 301: 0})))
    assert dnl[codes == 300][0] == pytest.approx(1.0)
    assert dnl[codes == 301][0] == pytest.approx(-1.0)
    assert inl[codes == 300][0] == pytest.approx(1.0)
    assert inl[codes == 299][0] == pytest.approx(0.0, abs=1e-12)
    assert inl[codes == 301][0] == pytest.approx(0.0, abs=1e-12)
    found = dict(linearity.figures(dnl, inl))
    assert found["missing_codes"] == 1
    assert found["dnl_max_lsb"] == pytest.approx(1.0)
    assert found["dnl_min_lsb"] == pytest.approx(-1.0)


def test_narrow_code_gives_negative_error():
    # Half a code moves from 500 to 501: DNL -0.5 then +0.5, INL -0.5 at 500.
    codes, dnl, inl = linearity.linearity(from_hits(hits_with({500: 4, 501: 12})))
    assert dnl[codes == 500][0] == pytest.approx(-0.5)
    assert dnl[codes == 501][0] == pytest.approx(0.5)
    assert inl[codes == 500][0] == pytest.approx(-0.5)
    found = dict(linearity.figures(dnl, inl))
    assert found["inl_min_lsb"] == pytest.approx(-0.5)
    assert found["inl_max_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert found["missing_codes"] == 0


def test_extremes_in_either_order():
    first = linearity.figures(*linearity.linearity(from_hits(hits_with({100: 12, 900: 2})))[1:])
    second = linearity.figures(*linearity.linearity(from_hits(hits_with({100: 2, 900: 12})))[1:])
    mean = (8 * 1022 + 4 - 6) / 1022
    for found in (dict(first), dict(second)):
        assert found["dnl_max_lsb"] == pytest.approx(12 / mean - 1)
        assert found["dnl_min_lsb"] == pytest.approx(2 / mean - 1)
    assert dict(first)["inl_max_lsb"] > 0.4 and dict(second)["inl_min_lsb"] < -0.7


def test_gain_error_is_not_nonlinearity():
    # A 2 % gain error widens every code alike and leaves the endpoint INL at zero.
    vin = linearity.ramp(32)
    codes, dnl, inl = linearity.linearity(quantise(0.55 + (vin - 0.55) * 1.02))
    assert np.max(np.abs(inl)) < 0.05


def test_bowed_transfer_reads_its_bow():
    # A parabola of 2 LSB at mid-scale from its ends reads as INL of about -2 there.
    vin = linearity.ramp(32)
    bow = 2 * LSB * (1 - ((vin - 0.55) / 0.25) ** 2)
    codes, dnl, inl = linearity.linearity(quantise(vin + bow))
    assert inl[codes == 512][0] == pytest.approx(-2.0, abs=0.1)


def test_bad_codes_fail():
    with pytest.raises(MeasurementError):
        linearity.linearity([])
    with pytest.raises(MeasurementError):
        linearity.linearity(from_hits(hits_with({1023: 0})))
    with pytest.raises(MeasurementError):
        linearity.linearity(from_hits(hits_with({0: 0})))
    with pytest.raises(MeasurementError):
        linearity.linearity(np.append(from_hits(hits_with({})), 1024))
    with pytest.raises(MeasurementError):
        linearity.linearity(np.array([0.0, 1.5, 1023.0]))


# FILES
def test_parameters_must_all_parse(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("vcm 0.55\n\nstage1.tau 23.4\n")
    assert linearity.read_parameters(path) == {"vcm": 0.55, "stage1.tau": 23.4}
    for text in ("vcm\n", "vcm 0.55 1\n", "vcm x\n", "vcm 0.55\nvcm 0.56\n", ""):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            linearity.read_parameters(path)
    with pytest.raises(MeasurementError):
        linearity.read_parameters(tmp_path / "missing.params")


def test_missing_parameters_file_fails_the_command(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "missing.params"), str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert linearity.main([str(tmp_path)]) == 2


def test_table_has_a_header_and_a_row_a_code(tmp_path):
    codes, dnl, inl = linearity.linearity(from_hits(hits_with({300: 16, 301: 0})))
    path = tmp_path / "linearity.dat"
    linearity.write_table(path, codes, dnl, inl)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["code", "dnl", "inl"]
    assert len(lines) == 1023
    assert lines[300].split() == ["300", "1.000000", "1.000000"]
