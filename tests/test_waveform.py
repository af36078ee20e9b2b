import numpy as np
import pytest

from kohtune.waveform import WaveformError, read_wrdata

# header and rows as ngspice writes them with wr_singlescale and wr_vecnames
GOOD = """\
 time            v(tankp)        v(tankn) 
 2.00000000e-15  4.99999202e-01  1.00000000e+00 
 4.00000000e-15  4.99998397e-01  9.99000000e-01 
 6.00000000e-15 -1.25000000e-03  9.98000000e-01 
"""


def write(tmp_path, text, name="run.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_file_reads(tmp_path):
    waveform = read_wrdata(write(tmp_path, GOOD), required=["v(tankp)", "v(tankn)"])
    assert waveform.names == ("time", "v(tankp)", "v(tankn)")
    assert waveform.scale_name == "time"
    np.testing.assert_array_equal(waveform.scale, [2e-15, 4e-15, 6e-15])
    np.testing.assert_array_equal(waveform["v(tankp)"], [0.499999202, 0.499998397, -1.25e-3])
    assert waveform["v(tankn)"].dtype == float


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"))


def test_header_without_data_fails(tmp_path):
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(write(tmp_path, " time  v(tankp) \n"))


def test_garbled_number_fails(tmp_path):
    text = GOOD.replace("4.99998397e-01", "4.9999.397e-01")
    with pytest.raises(WaveformError, match=r"run.dat:3: '4.9999.397e-01' is not a number"):
        read_wrdata(write(tmp_path, text))


def test_not_a_number_fails(tmp_path):
    text = GOOD.replace("4.99998397e-01", "nan")
    with pytest.raises(WaveformError, match="not finite"):
        read_wrdata(write(tmp_path, text))


def test_ragged_row_fails(tmp_path):
    text = GOOD.replace("  9.99000000e-01 ", "")
    with pytest.raises(WaveformError, match="run.dat:3: 2 fields, header has 3"):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize("repeat", ["4.00000000e-15", "2.00000000e-15"])
def test_non_increasing_time_fails(tmp_path, repeat):
    text = GOOD.replace("6.00000000e-15", repeat)
    with pytest.raises(WaveformError, match="run.dat:4: time does not increase"):
        read_wrdata(write(tmp_path, text))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveformError, match=r"no column v\(outp\)"):
        read_wrdata(write(tmp_path, GOOD), required=["v(tankp)", "v(outp)"])


def test_missing_column_by_name_fails(tmp_path):
    waveform = read_wrdata(write(tmp_path, GOOD))
    with pytest.raises(WaveformError, match=r"no column v\(outn\)"):
        waveform["v(outn)"]


def test_repeated_column_name_fails(tmp_path):
    text = GOOD.replace("v(tankn)", "v(tankp)")
    with pytest.raises(WaveformError, match="repeated column"):
        read_wrdata(write(tmp_path, text))
