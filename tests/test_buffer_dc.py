import numpy as np
import pytest

from measure import buffer_dc_post
from measure.buffer_dc_post import SINE_MID, SINE_PEAK, harmonics_rss
from measure.measure import MeasurementError

LEVEL = np.linspace(0.3, 0.7, 401)


def wrdata(path, level, output):
    np.savetxt(path, np.column_stack([level, level, level, output]))


@pytest.mark.parametrize("curvature", [0.02, -0.02])
def test_second_order_bend_gives_its_hd2(curvature):
    output = LEVEL + curvature * (LEVEL - SINE_MID) ** 2
    expected = abs(curvature) * SINE_PEAK**2 / 2 / np.sqrt(2)
    assert harmonics_rss(LEVEL, output) == pytest.approx(expected, rel=0.01)


def test_third_order_bend_gives_its_hd3():
    output = 1.002 * LEVEL - 150e-6 + 0.05 * (LEVEL - SINE_MID) ** 3
    expected = 0.05 * SINE_PEAK**3 / 4 / np.sqrt(2)
    assert harmonics_rss(LEVEL, output) == pytest.approx(expected, rel=0.01)


def test_offset_and_gain_alone_give_no_harmonics():
    assert harmonics_rss(LEVEL, 0.998 * LEVEL + 300e-6) < 1e-9


def test_bend_below_04_v_counts():
    output = LEVEL - 0.01 * np.clip(0.4 - LEVEL, 0, None) ** 2
    assert harmonics_rss(LEVEL, output) > 1e-6


@pytest.mark.parametrize("level", [0.0, 0.5, 0.7])
def test_flat_or_dead_output_fails(level):
    with pytest.raises(MeasurementError):
        harmonics_rss(LEVEL, np.full_like(LEVEL, level))


def test_output_at_the_wrong_level_fails():
    with pytest.raises(MeasurementError):
        harmonics_rss(LEVEL, LEVEL + 0.1)


def test_inverted_output_fails():
    with pytest.raises(MeasurementError):
        harmonics_rss(LEVEL, 1.0 - LEVEL)


def test_sweep_that_misses_the_sine_fails():
    short = np.linspace(0.45, 0.7, 251)
    with pytest.raises(MeasurementError):
        harmonics_rss(short, short)


def test_falling_sweep_fails():
    with pytest.raises(MeasurementError):
        harmonics_rss(LEVEL[::-1], LEVEL[::-1])


def test_main_prints_the_figure_and_writes_the_transfer(tmp_path, monkeypatch, capsys):
    output = LEVEL + 0.02 * (LEVEL - SINE_MID) ** 2
    wrdata(tmp_path / "transfer.txt", LEVEL, output)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    buffer_dc_post.main()
    figure = float(capsys.readouterr().out.split("harmonics_uv = ")[1])
    assert figure == pytest.approx(0.02 * SINE_PEAK**2 / 2 / np.sqrt(2) * 1e6, rel=0.01)
    table = np.loadtxt(tmp_path / "buffer_transfer.csv", delimiter=",", skiprows=1)
    assert table.shape == (401, 2)
    assert table[-1, 1] == pytest.approx(output[-1], abs=1e-9)


def test_missing_and_garbled_transfer_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        buffer_dc_post.main()
    (tmp_path / "transfer.txt").write_text("0.3 0.3 0.3\nvalue missing here\n")
    with pytest.raises(MeasurementError):
        buffer_dc_post.main()


def test_input_that_does_not_follow_the_source_fails(tmp_path, monkeypatch):
    stuck = np.full_like(LEVEL, 0.5)
    np.savetxt(tmp_path / "transfer.txt", np.column_stack([LEVEL, stuck, LEVEL, stuck]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        buffer_dc_post.main()
