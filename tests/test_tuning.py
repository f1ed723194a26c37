import pytest

from measure.edges import MeasureError
from measure.tuning import main, plot_bands, read_bands


def write(path, text):
    path.write_text(text)
    return path


def test_bands_read_in_order(tmp_path):
    path = write(tmp_path / "bands.csv", "band,f_low_ghz,f_high_ghz\n0,4.0,5.0\n1,3.5,4.4\n")
    assert read_bands(path) == [(0, 4.0, 5.0), (1, 3.5, 4.4)]


@pytest.mark.parametrize("text", ["", "band,f_low_ghz\n0,4.0\n", "band,f_low_ghz,f_high_ghz\n0,x,5.0\n"])
def test_garbled_bands_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_bands(write(tmp_path / "bands.csv", text))


def test_missing_bands_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_bands(tmp_path / "none.csv")
    assert main([f"tt={tmp_path / 'none.csv'}", "--out", str(tmp_path / "out.png")]) == 1


def test_plot_is_written(tmp_path):
    path = write(tmp_path / "bands.csv", "band,f_low_ghz,f_high_ghz\n0,4.0,5.0\n1,3.5,4.4\n")
    output = tmp_path / "tuning.png"
    plot_bands([("tt", path), ("ss", path)], output)
    assert output.stat().st_size > 1000
