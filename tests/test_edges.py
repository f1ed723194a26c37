import numpy as np
import pytest

from measure.edges import MeasureError, crossings, read_table


def ramp(period, count, rise=10e-12):
    edges = np.arange(count) * period
    time = np.sort(np.concatenate([edges, edges + rise, edges + period / 2, edges + period / 2 + rise]))
    level = np.tile([0.0, 0.7, 0.7, 0.0], count)
    return time, level


def test_rising_and_falling_edges():
    time, level = ramp(250e-12, 4)
    rise = crossings(time, level, 0.35, "rise")
    fall = crossings(time, level, 0.35, "fall")
    assert rise == pytest.approx(np.arange(4) * 250e-12 + 5e-12, abs=1e-15)
    assert fall == pytest.approx(np.arange(4) * 250e-12 + 125e-12 + 5e-12, abs=1e-15)


def test_crossing_interpolates_between_samples():
    assert crossings([0.0, 1e-12], [0.0, 0.7], 0.175, "rise")[0] == pytest.approx(0.25e-12)
    assert crossings([0.0, 1e-12], [0.7, 0.0], 0.175, "fall")[0] == pytest.approx(0.75e-12)


def test_bad_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0.0], [0.0], 0.35, "rise")
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, np.nan], 0.35, "rise")
    with pytest.raises(MeasureError):
        crossings([1.0, 0.0], [0.0, 0.7], 0.35, "rise")
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 0.7], 0.35, "up")


def test_table_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v1 v2\n 0 1 2\n 1e-12 3 4\n")
    table = read_table(path, ["v2", "time"])
    assert list(table["v2"]) == [2, 4]
    assert list(table["time"]) == [0, 1e-12]


@pytest.mark.parametrize("text", ["", " time v1\n", " time v1\n 0 1 2\n", " time v1\n 0 x\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, ["v1"])


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat", ["v1"])
    path = tmp_path / "run.dat"
    path.write_text(" time v1\n 0 1\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v2"])
