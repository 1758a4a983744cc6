import importlib.util
import pathlib
import shutil

import numpy as np
import pytest
import skrf

from lna import touchstone
from lna.bands import SIGNAL_BAND
from lna.errors import MeasurementError
from lna.sparam import make_network

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rfbench = load("rfbench")
writer = load("touchstone")

CORNER = touchstone.Corner("ff_hot_wcs", "ff", 1.08, 85.0, "wcs", "wcs")

# the values that tests/cases/touchstone/*_4.txt were written from
FREQUENCY = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
OFFSET = (FREQUENCY - 2.44e9) / 1e9
S11 = 0.1 - 0.2j + 0.05 * OFFSET
S21 = 4 + 3j + 1j * OFFSET
S12 = np.full(FREQUENCY.shape, 0.01 + 0.02j)
S22 = -0.3 + 0.1j - 0.1j * OFFSET


def case_network(cases):
    return rfbench.network(cases / "touchstone", "", 4)


def write_case(cases, tmp_path, mode="high", code=4):
    network = case_network(cases)
    lines = touchstone.comment_lines(CORNER, code, mode, "1234abc", "signoff sim signoff/lna.toml sparam")
    path = touchstone.write(network, tmp_path / touchstone.file_name(CORNER.name, mode), lines)
    return network, path


def test_case_network_has_the_known_answer(cases):
    network = case_network(cases)
    np.testing.assert_allclose(network.f, FREQUENCY, rtol=0)
    for (row, column), expected in (((0, 0), S11), ((1, 0), S21), ((0, 1), S12), ((1, 1), S22)):
        np.testing.assert_allclose(network.s[:, row, column], expected, rtol=0, atol=1e-9)


def test_written_file_reads_back_the_same(cases, tmp_path):
    network, path = write_case(cases, tmp_path)
    written, comments = touchstone.read(path)

    np.testing.assert_array_equal(written.f, network.f)
    np.testing.assert_allclose(written.s, network.s, rtol=1e-12, atol=0)
    np.testing.assert_allclose(written.z0, 50.0, rtol=0)

    # an independent reader, skrf on its own, sees the same
    plain = skrf.Network(str(path))
    np.testing.assert_allclose(plain.s[:, 1, 0], S21, rtol=0, atol=1e-9)
    np.testing.assert_allclose(plain.s[:, 0, 1], S12, rtol=0, atol=1e-9)

    assert comments["corner"] == "ff_hot_wcs"
    assert comments["code"] == "4"
    assert comments["mode"] == "high"
    assert comments["process"] == "ff"
    assert comments["vdd_v"] == "1.08"
    assert comments["temp_c"] == "85"
    assert comments["res"] == comments["cap"] == "wcs"
    assert comments["z0_ohm"] == "50"
    assert comments["commit"] == "1234abc"
    assert comments["netlists"] == "extracted leaves in the package"


def test_comment_lines_follow_mode_and_code(cases, tmp_path):
    _, path = write_case(cases, tmp_path, mode="low", code=6)
    _, comments = touchstone.read(path)
    assert (comments["mode"], comments["code"]) == ("low", "6")
    assert "lg high" in path.read_text().splitlines()[0]


def test_s21_at_centre(cases, tmp_path):
    _, path = write_case(cases, tmp_path)
    written, _ = touchstone.read(path)
    assert touchstone.s21_db_at(written, 2.44e9) == pytest.approx(20 * np.log10(5.0), abs=1e-9)

    # halfway between 2.44 and 2.48 GHz the interpolated S21 is the mean of both points
    expected = abs(4 + 3j + 0.02j)
    assert touchstone.s21_db_at(written, 2.46e9) == pytest.approx(20 * np.log10(expected), abs=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        touchstone.s21_db_at(written, 2.7e9)


def test_band_inside_the_file(cases, tmp_path):
    _, path = write_case(cases, tmp_path)
    written, _ = touchstone.read(path)
    assert touchstone.covers(written, SIGNAL_BAND)

    s = np.full(4, 0.1 + 0j)
    low_only = make_network([2.30e9, 2.35e9, 2.40e9, 2.45e9], s, s, s, s)
    high_only = make_network([2.42e9, 2.47e9, 2.50e9, 2.60e9], s, s, s, s)
    assert not touchstone.covers(low_only, SIGNAL_BAND)
    assert not touchstone.covers(high_only, SIGNAL_BAND)


def test_corners_from_the_limits_file():
    corners = touchstone.read_corners()
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ss_hot_bcs", "ff_cold", "ff_hot_wcs",
                             "ff_cold_wcs"]
    assert corners["tt"] == touchstone.Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
    assert corners["ss_hot_bcs"].res == "bcs"


def test_trimmed_code_from_the_bench_log(cases):
    assert writer.trimmed_code(cases / "touchstone", "sparam") == 4


def test_bench_that_stopped_early_fails(cases):
    with pytest.raises(MeasurementError, match="k_min_code"):
        writer.trimmed_code(cases / "touchstone_cut", "sparam")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        writer.trimmed_code(tmp_path, "sparam")


def test_missing_wrdata_fails(cases):
    with pytest.raises(MeasurementError, match="no such file"):
        rfbench.network(cases / "touchstone", "", 3)


def test_garbled_wrdata_fails(cases):
    with pytest.raises(MeasurementError, match="not a number"):
        rfbench.network(cases / "touchstone_garbled", "", 4)


def test_reverse_on_other_frequencies_fails(cases, tmp_path):
    shutil.copy(cases / "touchstone/forward_4.txt", tmp_path)
    text = (cases / "touchstone/reverse_4.txt").read_text().replace("2.6000000000e+09", "2.7000000000e+09")
    (tmp_path / "reverse_4.txt").write_text(text)
    with pytest.raises(MeasurementError, match="differ in frequency"):
        rfbench.network(tmp_path, "", 4)


def test_garbled_touchstone_fails(cases):
    with pytest.raises(MeasurementError, match="not a Touchstone file"):
        touchstone.read(cases / "touchstone/garbled.s2p")


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        touchstone.read(tmp_path / "absent.s2p")


@pytest.mark.parametrize("dropped", ["code", "mode", "corner"])
def test_file_without_a_comment_line_fails(cases, tmp_path, dropped):
    _, path = write_case(cases, tmp_path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"! {dropped} = ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=f"no comment line for {dropped}"):
        touchstone.read(path)


def test_bad_mode_or_code_is_refused(cases, tmp_path):
    with pytest.raises(MeasurementError, match="mode"):
        touchstone.comment_lines(CORNER, 4, "medium", "1234abc")
    with pytest.raises(MeasurementError, match="trim code"):
        touchstone.comment_lines(CORNER, 8, "high", "1234abc")
    with pytest.raises(MeasurementError, match=r"\.s2p"):
        touchstone.write(case_network(cases), tmp_path / "lna_top.s1p", [])


def bench_runs(cases, runs, lowgain_code=4):
    for bench, prefix, log in (("sparam", "", (cases / "touchstone/command.log").read_text()),
                               ("lowgain", "lg_", f"code = {lowgain_code}\nlg_nf_db = 5.77\n")):
        folder = writer.run_folder(runs, bench, CORNER.name)
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
        for direction in ("forward", "reverse"):
            for band in ("", "band_"):
                shutil.copy(cases / f"touchstone/{direction}_4.txt",
                            folder / f"{prefix}{band}{direction}_4.txt")


def test_corner_written_in_both_modes(cases, tmp_path):
    bench_runs(cases, tmp_path / "runs")
    rows = writer.write_corner(tmp_path / "runs", tmp_path / "out", CORNER, "1234abc")

    assert set(rows) == {"high", "low"}
    for mode, row in rows.items():
        assert row["path"] == tmp_path / "out" / f"lna_top_ff_hot_wcs_{mode}.s2p"
        assert row["code"] == 4
        assert row["s21"] == pytest.approx(20 * np.log10(5.0), abs=1e-9)
        assert row["band_s21"] == pytest.approx(20 * np.log10(5.0), abs=1e-9)
        _, comments = touchstone.read(row["path"])
        assert comments["mode"] == mode
        assert comments["command"].split()[3] == ("sparam" if mode == "high" else "lowgain")


def test_benches_on_different_codes_fail(cases, tmp_path):
    bench_runs(cases, tmp_path / "runs", lowgain_code=3)
    with pytest.raises(MeasurementError, match="different codes"):
        writer.write_corner(tmp_path / "runs", tmp_path / "out", CORNER, "1234abc")


def all_files(cases, folder, odd_commit=None):
    network = case_network(cases)
    for name, corner in touchstone.read_corners().items():
        for mode in touchstone.MODES:
            commit = odd_commit if (odd_commit and name == "ss_cold") else "1234abc"
            touchstone.write(network, folder / touchstone.file_name(name, mode),
                             touchstone.comment_lines(corner, 4, mode, commit))


def test_modes_plot(cases, tmp_path):
    modes_plot = load("modes_plot")
    all_files(cases, tmp_path)
    networks, commit = modes_plot.read_all(tmp_path)
    assert commit == "1234abc"
    assert len(networks) == 14
    path = modes_plot.plot(networks, commit, tmp_path / "plot.png")
    assert 0 < path.stat().st_size < 100_000


def test_modes_plot_needs_every_file(cases, tmp_path):
    modes_plot = load("modes_plot")
    all_files(cases, tmp_path)
    (tmp_path / "lna_top_ff_cold_low.s2p").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        modes_plot.read_all(tmp_path)


def test_modes_plot_refuses_mixed_commits(cases, tmp_path):
    modes_plot = load("modes_plot")
    all_files(cases, tmp_path, odd_commit="9999fff")
    with pytest.raises(MeasurementError, match="several commits"):
        modes_plot.read_all(tmp_path)
