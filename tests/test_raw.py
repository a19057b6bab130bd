import numpy as np
import pytest

from conftest import write_raw
from rasband.raw import RawError, read, read_plot


def test_binary_and_ascii_sp_agree(sp_run):
    binary = read_plot(sp_run / "sp_000.raw", "S_1_1")
    text = read_plot(sp_run / "sp_ascii.raw", "s_1_1")

    assert binary.is_complex and text.is_complex
    assert binary.name == "SP Analysis"
    assert binary.points == 100
    assert [name.lower() for name in binary.names] == ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    for name in ("S_1_1", "S_1_2", "S_2_1", "s_2_2"):
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-15)
    frequency = binary.real("frequency")
    assert frequency[0] == pytest.approx(0.1e9)
    assert frequency[-1] == pytest.approx(10e9)


def test_binary_and_ascii_noise_agree(pad_run):
    binary = read_plot(pad_run / "noise_1g8.raw", "inoise_spectrum")
    text = read_plot(pad_run / "noise_ascii.raw", "INOISE_SPECTRUM")

    assert not binary.is_complex
    assert binary.points == 11
    assert np.allclose(binary["inoise_spectrum"], text["inoise_spectrum"], rtol=1e-12)
    assert "onoise_spectrum" in text and "onoise_spectrum" not in binary


def test_appended_plots(sp_run):
    plots = read(sp_run / "sp_both.raw")
    first = read_plot(sp_run / "sp_000.raw", "s_2_1")
    second = read_plot(sp_run / "sp_001.raw", "s_2_1")

    assert len(plots) == 2
    assert np.allclose(plots[0]["s_2_1"], first["s_2_1"])
    assert np.allclose(plots[1]["s_2_1"], second["s_2_1"])
    assert not np.allclose(first["s_2_1"], second["s_2_1"])
    assert np.allclose(read_plot(sp_run / "sp_both.raw", "s_2_1")["s_2_1"], second["s_2_1"])


@pytest.mark.parametrize("ascii", [False, True])
def test_mixed_appended_round_trip(tmp_path, ascii):
    path = tmp_path / "mixed.raw"
    time = np.linspace(0.0, 1e-9, 7)
    response = np.array([1 + 2j, -0.5j, 3.25])
    write_raw(path, "Transient Analysis", {"time": time, "v(out)": np.sin(time * 1e9)}, ascii=ascii)
    write_raw(path, "AC Analysis", {"frequency": np.array([1.0, 2.0, 3.0]) + 0j, "V(X)": response},
              ascii=not ascii, append=True)

    plots = read(path)

    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert np.allclose(plots[0]["V(OUT)"], np.sin(time * 1e9), rtol=1e-14)
    assert np.allclose(plots[1]["v(x)"], response)
    assert np.array_equal(plots[1].real("frequency"), [1.0, 2.0, 3.0])
    assert read_plot(path, "time").name == "Transient Analysis"


def test_missing_vector_is_an_error(sp_run):
    plot = read_plot(sp_run / "sp_000.raw")
    with pytest.raises(RawError, match="no vector 'v\\(out\\)'"):
        plot["v(out)"]
    with pytest.raises(RawError, match="no plot holds inoise_spectrum"):
        read_plot(sp_run / "sp_000.raw", "inoise_spectrum")


@pytest.mark.parametrize("keep", [0.999, 0.5, "header", "marker"])
def test_truncated_binary(sp_run, tmp_path, keep):
    data = (sp_run / "sp_000.raw").read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    cut = {"header": marker // 2, "marker": marker}.get(keep) or int(len(data) * keep)
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:cut])

    with pytest.raises(RawError) as error:
        read(path)
    assert str(path) in str(error.value)
    assert "truncated" in str(error.value) or "file ends" in str(error.value)


@pytest.mark.parametrize("keep", [0.999, 0.5, 0.3])
def test_truncated_ascii(sp_run, tmp_path, keep):
    data = (sp_run / "sp_ascii.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: int(len(data) * keep)])

    with pytest.raises(RawError, match="truncated") as error:
        read(path)
    assert str(path) in str(error.value)


def test_truncated_last_of_appended_plots(sp_run, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes((sp_run / "sp_both.raw").read_bytes()[:-16])

    with pytest.raises(RawError, match="plot 2: truncated"):
        read(path)


def test_ascii_cut_inside_last_number(tmp_path):
    path = write_raw(tmp_path / "short.raw", "Noise", {"frequency": [1e9, 2e9], "inoise": [1e-9, 2e-9]},
                     ascii=True)
    path.write_bytes(path.read_bytes().rstrip()[:-3])

    with pytest.raises(RawError, match="truncated"):
        read(path)


GARBLES = {
    "points not a number": (b"No. Points: 100", b"No. Points: many", "not an integer"),
    "no points line": (b"No. Points: 100\n", b"", "no 'No. Points:'"),
    "no variables line": (b"Variables:\n", b"", "without a Variables: line"),
    "no variables section": (b"Variables:\n\t0\tfrequency\tfrequency\n\t1\ts_1_1\ts-param\n"
                             b"\t2\ts_1_2\ts-param\n\t3\ts_2_1\ts-param\n\t4\ts_2_2\ts-param\n",
                             b"", "no Variables: section"),
    "no binary section": (b"Binary:\n", b"Bin4ry\n", "bad header line"),
    "bad flags": (b"Flags: complex", b"Flags: fancy", "Flags"),
    "bad title": (b"Title:", b"Tittle:", "Title:"),
    "bad variable index": (b"\t2\ts_1_2", b"\t7\ts_1_2", "numbered"),
    "fewer points announced": (b"No. Points: 100", b"No. Points: 90", "not a plot"),
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_binary(sp_run, tmp_path, garble):
    old, new, message = GARBLES[garble]
    data = (sp_run / "sp_000.raw").read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))

    with pytest.raises(RawError, match=message) as error:
        read(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, message", [
    (b"e+08,", b"e+0x,", "unparsable number"),
    (b",", b";", "unparsable number"),
    (b"Values:\n", b"Values\n", "bad header line"),
    (b"\n 1\t", b"\n 2\t", "point 1 starts with"),
])
def test_garbled_ascii(sp_run, tmp_path, old, new, message):
    data = (sp_run / "sp_ascii.raw").read_bytes()
    marker = data.index(b"Values:\n")
    assert old in data[marker - 1:]
    if old == b"Values:\n":
        data = data.replace(old, new, 1)
    else:
        data = data[:marker] + data[marker:].replace(old, new, 1)
    path = tmp_path / "garbled.raw"
    path.write_bytes(data)

    with pytest.raises(RawError, match=message) as error:
        read(path)
    assert str(path) in str(error.value)


def test_missing_empty_and_foreign_files(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read(tmp_path / "absent.raw")

    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read(tmp_path / "empty.raw")

    (tmp_path / "noise.raw").write_bytes(np.random.default_rng(1).bytes(400))
    with pytest.raises(RawError, match="noise.raw"):
        read(tmp_path / "noise.raw")


def _patched_noise(pad_run, tmp_path, point, column, value):
    # the pad's noise file holds frequency and inoise_spectrum at 11 points
    data = (pad_run / "noise_1g8.raw").read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    table = np.frombuffer(data[start:], dtype="<f8").copy().reshape(11, 2)
    table[point, column] = value
    path = tmp_path / "noise_1g8.raw"
    path.write_bytes(data[:start] + table.tobytes())
    return path


def test_nan_frequency_is_named(pad_run, tmp_path):
    path = _patched_noise(pad_run, tmp_path, 2, 0, np.nan)
    plot = read_plot(path, "frequency", "inoise_spectrum")

    assert np.all(plot["inoise_spectrum"] > 0)
    with pytest.raises(RawError) as error:
        plot.real("frequency")
    assert str(error.value) == (f"{path}: plot 'Noise Spectral Density Curves': vector 'frequency' holds NaN "
                                "at point 2 (1 of 11 points are not finite)")


def test_infinite_density_is_named(pad_run, tmp_path):
    path = _patched_noise(pad_run, tmp_path, 10, 1, np.inf)

    with pytest.raises(RawError, match="vector 'inoise_spectrum' holds an infinite value at point 10") as error:
        read_plot(path, "inoise_spectrum")["inoise_spectrum"]
    assert str(path) in str(error.value)


def test_negative_density_is_named(pad_run, tmp_path):
    path = _patched_noise(pad_run, tmp_path, 4, 1, -2.5e-9)
    plot = read_plot(path, "frequency", "inoise_spectrum")

    assert plot.real("frequency")[4] == pytest.approx(1.9e9)
    with pytest.raises(RawError) as error:
        plot["inoise_spectrum"]
    assert str(error.value) == (f"{path}: plot 'Noise Spectral Density Curves': vector 'inoise_spectrum' "
                                "is a voltage-density but holds -2.5e-09 at point 4")


def test_negative_voltage_is_kept(tmp_path):
    path = write_raw(tmp_path / "tran.raw", "Transient Analysis", {"time": [0.0, 1e-9], "v(out)": [-0.5, -1.25]})

    assert list(read_plot(path, "v(out)")["v(out)"]) == [-0.5, -1.25]


@pytest.mark.parametrize("line", [b"Plotname: SP Analysis", b"Flags: complex", b"No. Points: 100", b"Binary:"])
def test_cut_inside_a_header_line(sp_run, tmp_path, line):
    data = (sp_run / "sp_000.raw").read_bytes()
    cut = data.index(line) + len(line) // 2
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:cut])

    with pytest.raises(RawError) as error:
        read(path)
    assert str(error.value) == (f"{path}: plot 1: truncated, the file ends inside the header line "
                                f"{data[data.index(line):cut].decode()!r}")


def test_cut_inside_a_variable_line(sp_run, tmp_path):
    data = (sp_run / "sp_000.raw").read_bytes()
    cut = data.index(b"\t3\ts_2_1") + 4
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:cut])

    with pytest.raises(RawError, match="plot 1: truncated, the file ends inside the variable line '\\\\t3\\\\ts'"):
        read(path)


def test_cut_inside_the_title_line(sp_run, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Tit")

    with pytest.raises(RawError, match="truncated, the file ends inside the header line 'Tit'"):
        read(path)


def test_unparsable_ascii_value_names_its_vector(tmp_path):
    path = write_raw(tmp_path / "noise.raw", "Noise", {"frequency": [1e9, 2e9], "inoise_spectrum": [1e-9, 2e-9]},
                     ascii=True)
    path.write_bytes(path.read_bytes().replace(b"2.000000000000000e-09", b"2.0000x0000000000e-09"))

    with pytest.raises(RawError) as error:
        read(path)
    assert str(error.value) == (f"{path}: plot 1: unparsable number '2.0000x0000000000e-09' of vector "
                                "'inoise_spectrum' in point 1")
