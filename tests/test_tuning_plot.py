"""The tuning plot's table reader."""
import pytest
from bench_module import load_script

plot = load_script("tuning_plot")


def write_table(path, bands=range(16), extra=""):
    lines = ["# Written by the vco bench at tt", "band,vctrl_v,f_ghz,kvco_ghz_per_v"]
    for band in bands:
        for vctrl in (0.2, 0.35, 0.5):
            lines.append(f"{band},{vctrl},{3.0 + 0.1 * band + vctrl:.3f},1.0")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_reads_every_band(tmp_path):
    curves = plot.read_curves(write_table(tmp_path / "kvco.csv"))
    assert sorted(curves) == list(range(16))
    assert curves[15][0] == [0.2, 0.35, 0.5]
    assert curves[15][1] == pytest.approx([4.7, 4.85, 5.0])


def test_missing_band_fails(tmp_path):
    with pytest.raises(ValueError, match="bands 0 to 15"):
        plot.read_curves(write_table(tmp_path / "kvco.csv", bands=range(15)))


def test_garbled_row_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        plot.read_curves(write_table(tmp_path / "kvco.csv", extra="3,0.4,fast,1.0\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no tuning table"):
        plot.read_curves(tmp_path / "kvco.csv")
