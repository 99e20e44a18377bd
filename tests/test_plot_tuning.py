# ----------------------------------------------------------------------------
# test_plot_tuning.py    osc bench log reader and tuning plot
# ----------------------------------------------------------------------------

import pytest

from orpal.plot_tuning import BANDS, TuningError, main, read_bands


def write_log(path, skip=None, garble=None):
    lines = ["fmin_ghz = 1.3"]
    for band in range(BANDS):
        for index, name in enumerate(("flo", "fmid", "fhi")):
            if (name, band) == skip:
                continue
            value = "x1.5" if (name, band) == garble else f"{1.0 + 0.05 * band + 0.01 * index:.4f}"
            lines.append(f"band_{name}_ghz_{band} = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_every_band_in_order(tmp_path):
    bands = read_bands(write_log(tmp_path / "run.log"))
    assert len(bands) == BANDS
    assert bands[0] == pytest.approx((1.0, 1.01, 1.02))
    assert bands[63] == pytest.approx((4.15, 4.16, 4.17))


def test_missing_band_fails(tmp_path):
    with pytest.raises(TuningError, match="band 17 has no fmid"):
        read_bands(write_log(tmp_path / "run.log", skip=("fmid", 17)))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(TuningError, match="band 5 fhi"):
        read_bands(write_log(tmp_path / "run.log", garble=("fhi", 5)))


def test_zero_frequency_fails(tmp_path):
    path = write_log(tmp_path / "run.log")
    path.write_text(path.read_text().replace("band_flo_ghz_3 = 1.1500", "band_flo_ghz_3 = 0"))
    with pytest.raises(TuningError, match="band 3 gave no frequency"):
        read_bands(path)


def test_plot_is_written_and_missing_log_fails(tmp_path):
    log = write_log(tmp_path / "run.log")
    output = tmp_path / "curves.png"
    assert main(["--tt", str(log), "--ss", str(log), "--output", str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"
    assert main(["--tt", str(tmp_path / "absent.log"), "--output", str(output)]) == 1
