import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import kit  # noqa: E402
import loop  # noqa: E402


def test_target_voltage_interpolates():
    vctrl, gain = loop.target_voltage([0.2, 0.3, 0.4], [3.0e9, 4.0e9, 4.5e9], 3.5e9)
    assert vctrl == pytest.approx(0.25)
    assert gain == pytest.approx(10e9)


def test_target_voltage_uses_the_segment_that_holds_the_target():
    vctrl, gain = loop.target_voltage([0.2, 0.3, 0.4], [3.0e9, 4.0e9, 4.5e9], 4.25e9)
    assert vctrl == pytest.approx(0.35)
    assert gain == pytest.approx(5e9)


def test_target_voltage_refuses_a_falling_curve_and_a_target_outside():
    with pytest.raises(loop.BenchError):
        loop.target_voltage([0.2, 0.3, 0.4], [4.5e9, 4.0e9, 3.0e9], 4.0e9)
    with pytest.raises(loop.BenchError):
        loop.target_voltage([0.2, 0.3, 0.4], [3.0e9, 3.5e9, 3.8e9], 4.0e9)


def test_stepped_reference_rises_a_phase_step_after_the_second_feedback_edge():
    text, first = loop.stepped_reference(23e-9, 31e-9, 10e-12)
    assert first == pytest.approx(31e-9 + loop.T_REF / 12 - 10e-12)
    with pytest.raises(loop.BenchError):
        loop.stepped_reference(40e-9, 31e-9, 10e-12)


def test_kit_cells_are_converted(tmp_path):
    text = kit.cells(tmp_path).read_text()
    assert ".SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y" in text
    assert "\nM" not in text and " w=" not in text
    assert text.count("\nN") >= 6


def test_kit_cells_fail_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.cells(tmp_path)
