import os
import shutil

import pytest

from hanzet_bench import plotdata
from hanzet_bench.plotdata import PlotDataError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# tuning table

def test_tuning_curves_by_band_in_rising_vctrl():
    corner, curves = plotdata.read_tuning(case("tuning_tt.csv"))
    assert corner == "tt"
    assert sorted(curves) == list(range(8))
    assert curves[2] == [(0.15, 3.5), (0.35, 4.0), (0.55, 4.3)]
    assert curves[7][0] == (0.15, 2.25)
    assert curves[0][-1] == (0.55, 4.8)


def test_tuning_fails_on_a_cut_row():
    with pytest.raises(PlotDataError, match="columns"):
        plotdata.read_tuning(case("tuning_garbled.csv"))


def test_tuning_fails_when_missing():
    with pytest.raises(PlotDataError, match="cannot read"):
        plotdata.read_tuning(case("no_such_tuning.csv"))


def test_tuning_fails_without_a_band(tmp_path):
    lines = open(case("tuning_tt.csv")).read().splitlines()
    path = tmp_path / "tuning.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("tt,5,")) + "\n")
    with pytest.raises(PlotDataError, match="bands"):
        plotdata.read_tuning(str(path))


def test_tuning_fails_on_two_corners(tmp_path):
    text = open(case("tuning_tt.csv")).read().replace("tt,7,0.5500", "fast,7,0.5500")
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(PlotDataError, match="one corner"):
        plotdata.read_tuning(str(path))


def test_control_window_from_vdd():
    windows = plotdata.control_windows(case("plot_limits.toml"))
    assert windows["tt"] == pytest.approx((0.15, 0.55))
    assert windows["slow"] == pytest.approx((0.15, 0.515))


def test_control_window_needs_the_file():
    with pytest.raises(PlotDataError):
        plotdata.control_windows(case("no_such_limits.toml"))


# settling run

def test_settling_errors_after_release():
    result = plotdata.read_settling(case("loop_tt"))
    assert result["release"] == pytest.approx(1e-9)
    assert result["period"] == pytest.approx(2.5e-9, abs=1e-15)
    assert result["edges"] == pytest.approx([3.0e-9, 5.5e-9, 8.0e-9, 10.5e-9], abs=0.01e-12)
    # a late divider edge gives a positive error
    assert result["errors"] == pytest.approx([300e-12, 100e-12, -50e-12, 10e-12], abs=0.01e-12)
    assert result["vctrl"][0] == pytest.approx(0.3)
    assert result["vctrl"][-1] == pytest.approx(0.35)
    assert len(result["time"]) == len(result["vctrl"])
    # vctrl ramps by 50 mV over the 14 ns record
    assert result["vctrl_means"] == pytest.approx([0.3 + 0.05 * middle / 14 for middle in (4.25, 6.75, 9.25)])


def test_settling_fails_on_other_vectors():
    with pytest.raises(PlotDataError, match="columns"):
        plotdata.read_settling(case("loop_garbled"))


def test_settling_fails_without_its_run():
    with pytest.raises(PlotDataError, match="cannot read"):
        plotdata.read_settling(case("no_such_loop"))


def test_settling_needs_the_release(tmp_path):
    shutil.copytree(case("loop_tt"), tmp_path / "loop")
    deck = tmp_path / "loop" / "settle" / "settle.sp"
    deck.write_text(deck.read_text().replace(".param release = 1n\n", ""))
    with pytest.raises(PlotDataError, match="release"):
        plotdata.read_settling(str(tmp_path / "loop"))


def test_settling_fails_on_a_run_that_stopped_short(tmp_path):
    shutil.copytree(case("loop_tt"), tmp_path / "loop")
    stop = tmp_path / "loop" / "settle" / "settle.stop"
    stop.write_text(stop.read_text().replace("reached = 1.4e-08", "reached = 3e-07"))
    with pytest.raises(PlotDataError, match="before"):
        plotdata.read_settling(str(tmp_path / "loop"))


def test_settling_needs_the_time_it_stopped(tmp_path):
    shutil.copytree(case("loop_tt"), tmp_path / "loop")
    stop = tmp_path / "loop" / "settle" / "settle.stop"
    stop.write_text("reason = settled\n")
    with pytest.raises(PlotDataError, match="reached"):
        plotdata.read_settling(str(tmp_path / "loop"))
    stop.unlink()
    with pytest.raises(PlotDataError, match="cannot read"):
        plotdata.read_settling(str(tmp_path / "loop"))


def test_spice_numbers():
    assert plotdata.spice_number("1n", "x") == pytest.approx(1e-9)
    assert plotdata.spice_number("12.5e-9", "x") == pytest.approx(12.5e-9)
    assert plotdata.spice_number("2meg", "x") == pytest.approx(2e6)
    with pytest.raises(PlotDataError):
        plotdata.spice_number("{tstop}", "x")


# model noise

def test_noise_columns_by_source():
    result = plotdata.read_noise(open(case("noise_tt.txt")).read())
    assert result["f_hz"] == [1e5, 1e6, 1e7]
    assert result["ring"] == [-126.801, -120.0, -110.5]
    assert result["pump"][1] == -122.5
    assert result["reference"][2] == -140.0
    assert result["total"] == [-116.412, -117.25, -110.4]


def test_noise_fails_on_a_short_line():
    with pytest.raises(PlotDataError, match=":2:"):
        plotdata.read_noise(open(case("noise_garbled.txt")).read())


def test_noise_fails_on_other_lines_and_empty_output():
    with pytest.raises(PlotDataError, match="not a noise line"):
        plotdata.read_noise("hanzet_model: no such file\n" + open(case("noise_tt.txt")).read())
    with pytest.raises(PlotDataError, match="fewer than two"):
        plotdata.read_noise("")


def test_noise_fails_on_falling_frequency():
    lines = open(case("noise_tt.txt")).read().split("\n\n")
    with pytest.raises(PlotDataError, match="rise"):
        plotdata.read_noise(lines[1] + lines[0])
