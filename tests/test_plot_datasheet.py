"""Datasheet plots drawn from a small sign-off tree in tests/cases."""

import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import plot_datasheet  # noqa: E402
from kedshift.image import psnr_db, reconstruct  # noqa: E402
from kedshift.model import Converter, write_params  # noqa: E402
from kedshift.quantizer import LSBM, ideal_code, shift_map  # noqa: E402
from kedshift.scenes import full_range_sinusoid  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
PLOTS = ("column_codes.png", "shift_levels.png", "noise_estimate.png", "offset_histogram.png", "code_transfer.png",
         "thresholds.png", "reconstruction.png")
MODEL_PLOTS = ("code_transfer.png", "thresholds.png", "reconstruction.png")


def with_offset(converter, lsbm):
    """The converter with a comparator offset that moves every threshold by lsbm."""
    gain, _ = converter.responses()
    return replace(converter, offset_pn=gain * lsbm * LSBM)


@pytest.fixture
def run(tmp_path):
    """The case tree with ideal model parameters at every corner, ss_hot 0.2 LSBm off."""
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    for corner in plot_datasheet.CORNERS:
        (folder / "model" / corner).mkdir(parents=True)
        converter = Converter.ideal()
        if corner == "ss_hot":
            converter = with_offset(converter, 0.2)
        write_params(folder / "model" / corner / "params.json", converter)
    return folder


def test_plots_are_written(run, tmp_path, monkeypatch):
    titles = {}
    save = plot_datasheet.save

    def titled(figure, path, tight=True):
        titles[Path(path).name] = " ".join([figure.get_suptitle()] + [axes.get_title() for axes in figure.axes])
        save(figure, path, tight)

    monkeypatch.setattr(plot_datasheet, "save", titled)
    out = tmp_path / "out"
    out.mkdir()
    assert plot_datasheet.main(["--run", str(run), "--netlist", "extracted", "--label", "test run", "--out", str(out)]) == 0
    for name in PLOTS:
        png = (out / name).read_bytes()
        assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) > 5000, name
        assert "test run" in titles[name] and "extracted" in titles[name] and "schematic" not in titles[name], name
        assert ("model" in titles[name]) == (name in MODEL_PLOTS), name


def test_netlist_is_required(run, tmp_path):
    with pytest.raises(SystemExit):
        plot_datasheet.main(["--run", str(run), "--label", "test run", "--out", str(tmp_path)])
    with pytest.raises(SystemExit):
        plot_datasheet.main(["--run", str(run), "--netlist", "layout", "--label", "test run", "--out", str(tmp_path)])


def test_table_known_answer():
    rows = plot_datasheet.table(CASES / "column" / "ss_hot" / "post.log")
    assert [row["x"] for row in rows] == [91.69, 224.40]
    assert [row["k"] for row in rows] == [0, 6]
    assert [row["code"] for row in rows] == [1, 4]
    assert [row["result"] for row in rows] == ["ok", "MISPLACED"]


def test_shift_errors_in_order_of_k():
    # the case file lists level 8 first; sample 2 doubles sample 1
    first = plot_datasheet.shift_errors(CASES / "dac" / "ss_hot_sample_1" / "run.log")
    second = plot_datasheet.shift_errors(CASES / "dac" / "ss_hot_sample_2" / "run.log")
    assert first == pytest.approx([-0.03 * k for k in range(1, 9)])
    assert second == pytest.approx([2 * value for value in first])


def test_noise_parts_known_answer():
    parts = plot_datasheet.noise_parts(CASES / "noise" / "ss_hot" / "post.log")
    assert parts == pytest.approx({"follower_sampler": 0.264, "az_release": 0.3, "preamp": 0.444, "latch": 0.072})


def test_missing_level_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"level {k} error 0.01 LSBm\n" for k in range(1, 8)))
    with pytest.raises(SystemExit, match="not 1 to 8"):
        plot_datasheet.shift_errors(log)


def test_garbled_values_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"level {k} error {'0.01' if k != 3 else 'nan?'} LSBm\n" for k in range(1, 9)))
    with pytest.raises(SystemExit, match="not a number"):
        plot_datasheet.shift_errors(log)
    post = tmp_path / "post.log"
    post.write_text("         1    91.69  0     1      1           0.50  ok\n")
    with pytest.raises(SystemExit, match="7 words"):
        plot_datasheet.table(post)


def test_missing_run_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "noise" / "ss_hot")
    with pytest.raises(SystemExit, match="no file"):
        plot_datasheet.main(["--run", str(tmp_path / "run"), "--netlist", "schematic", "--label", "test",
                             "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match="no file"):
        plot_datasheet.table(tmp_path / "nothing.log")


def test_offsets_known_answer():
    assert plot_datasheet.offsets(CASES, "tt") == pytest.approx([-0.68, 1.25])
    assert plot_datasheet.offsets(CASES, "ss_cold") == pytest.approx([0.31, -1.9])


def test_samples_in_numeric_order(tmp_path):
    for sample, value in ((2, 0.2), (10, 1.0), (1, 0.1)):
        folder = tmp_path / "comparator" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_signed_mv = {value}\n")
    (tmp_path / "comparator" / "tt_sample_1.old").mkdir()
    assert plot_datasheet.offsets(tmp_path, "tt") == [0.1, 0.2, 1.0]
    with pytest.raises(SystemExit, match="no mismatch samples of the comparator bench at ss_hot"):
        plot_datasheet.offsets(tmp_path, "ss_hot")


def test_offset_span_takes_the_widest():
    assert plot_datasheet.offset_span([-3.0, 1.0]) == pytest.approx(3.3)
    assert plot_datasheet.offset_span([1.0, -3.0]) == pytest.approx(3.3)
    assert plot_datasheet.offset_span([0.5, -0.2]) == pytest.approx(3.0)


@pytest.mark.parametrize("text, message", [
    ("alpha = 0.55\noffset_mv = 0.68\n", "0 offset_signed_mv lines"),
    ("offset_signed_mv = 0.1\noffset_signed_mv = 0.2\n", "2 offset_signed_mv lines"),
    ("offset_signed_mv = -0.6.8\n", "not a number"),
])
def test_garbled_offset_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SystemExit, match=message):
        plot_datasheet.signed_offset(log)
    with pytest.raises(SystemExit, match="no file"):
        plot_datasheet.signed_offset(tmp_path / "none.log")


def test_transfer_known_answer():
    ideal = Converter.ideal()
    codes = plot_datasheet.transfer(ideal, np.array([0.010, 0.049, 0.3495, 0.351, 0.399]))
    assert codes[0].tolist() == [0, 0, 6, 7, 7]
    assert codes[1].tolist() == [0, 1, 7, 7, 7]
    assert codes[8].tolist() == [1, 1, 7, 7, 7]

    # away from the thresholds the ideal model is the ideal quantizer
    x = (np.arange(80) + 0.5) * LSBM
    expected = np.array([ideal_code(x, k) for k in range(9)])
    assert np.array_equal(plot_datasheet.transfer(ideal, x), expected)


def test_threshold_errors_known_answer():
    assert np.allclose(plot_datasheet.threshold_errors(Converter.ideal()), 0, atol=1e-9)
    moved = plot_datasheet.threshold_errors(with_offset(Converter.ideal(), 0.3))
    assert moved.shape == (8, 9) and np.allclose(moved, 0.3)


def test_reconstruction_takes_the_noise_of_seed_1():
    converter = replace(Converter.ideal(), sampled_noise=0.4e-3, decision_noise=0.5e-3)
    scene, estimate, psnr = plot_datasheet.reconstruction(converter)
    assert np.array_equal(scene, full_range_sinusoid())
    shifts = shift_map(*scene.shape)
    expected = reconstruct(converter.convert(scene, shifts, np.random.default_rng(1)))
    assert np.array_equal(estimate, expected)
    assert psnr == pytest.approx(psnr_db(scene, expected))
    assert not np.array_equal(estimate, reconstruct(converter.convert(scene, shifts, np.random.default_rng(2))))
    assert 30 < psnr < plot_datasheet.reconstruction(Converter.ideal())[2]


def test_bad_model_parameters_fail(run):
    with pytest.raises(SystemExit, match="no file"):
        plot_datasheet.converter(run / "model" / "tt" / "missing.json")
    garbled = run / "model" / "tt" / "params.json"
    garbled.write_text(garbled.read_text().replace('"offset_pn_v": 0.0', '"offset_pn_v": "zero"'))
    with pytest.raises(SystemExit, match="offset_pn_v"):
        plot_datasheet.converter(garbled)
    garbled.write_text("{ not json")
    with pytest.raises(SystemExit, match="not a JSON parameter file"):
        plot_datasheet.converter(garbled)


def test_missing_model_fails(run, tmp_path):
    (run / "model" / "ff_hot" / "params.json").unlink()
    with pytest.raises(SystemExit, match="no file .*ff_hot"):
        plot_datasheet.main(["--run", str(run), "--netlist", "schematic", "--label", "test", "--out", str(tmp_path)])
