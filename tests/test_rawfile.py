import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gelhold.rawfile import RawFileError, parse_raw, read_raw

CASES = Path(__file__).resolve().parent / "cases"


def header(plotname, flags, names, points, body):
    lines = ["Title: hand-built raw file", "Date: none", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    kinds = ["time" if index == 0 else "voltage" for index in range(len(names))]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append(body)
    return ("\n".join(lines) + "\n").encode()


def binary_real(names, table):
    table = np.asarray(table, dtype="<f8")
    return header("Transient Analysis", "real", names, table.shape[0], "Binary:") + table.tobytes()


def binary_complex(names, table):
    table = np.asarray(table, dtype=complex)
    pairs = np.stack([table.real, table.imag], axis=-1).astype("<f8")
    return header("AC Analysis", "complex", names, table.shape[0], "Binary:") + pairs.tobytes()


def ascii_text(names, table, complex_plot=False):
    rows = []
    for index, row in enumerate(table):
        for column, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_plot else f"{value:.15e}"
            rows.append(f" {index}\t{text}" if column == 0 else f"\t{text}")
        rows.append("")
    flags = "complex" if complex_plot else "real"
    return header("Analysis", flags, names, len(table), "Values:") + "\n".join(rows).encode()


TIME = np.array([0.0, 1e-9, 2.5e-9, 4e-9])
OUT = np.array([0.6, 0.65, -0.125, 1.2])
TABLE = np.column_stack([TIME, OUT, 2 * OUT])
NAMES = ["time", "V(OUT)", "v(xdut.xsampler.xbs1.gate)"]
COMPLEX_TABLE = np.array([[1e3, 1 + 2j, -3j], [1e4, 0.5 - 0.25j, 4 + 0j]])


def test_binary_real():
    plot = parse_raw(binary_real(NAMES, TABLE))
    assert plot.scale == "time"
    assert list(plot.vectors) == ["time", "v(out)", "v(xdut.xsampler.xbs1.gate)"]
    np.testing.assert_array_equal(plot["v(out)"], OUT)
    np.testing.assert_array_equal(plot["V(XDUT.XSAMPLER.XBS1.GATE)"], 2 * OUT)
    np.testing.assert_array_equal(plot.scale_values(), TIME)
    assert set(plot.node_voltages()) == {"out", "xdut.xsampler.xbs1.gate"}


def test_ascii_real_matches_binary():
    binary = parse_raw(binary_real(NAMES, TABLE))
    text = parse_raw(ascii_text(NAMES, TABLE))
    for name in binary.vectors:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14)


def test_complex_binary_and_ascii():
    names = ["frequency", "v(out)", "i(vprobe)"]
    for data in (binary_complex(names, COMPLEX_TABLE), ascii_text(names, COMPLEX_TABLE, complex_plot=True)):
        plot = parse_raw(data)
        assert plot.is_complex
        np.testing.assert_allclose(plot["v(out)"], [1 + 2j, 0.5 - 0.25j])
        np.testing.assert_allclose(plot["i(vprobe)"], [-3j, 4])
        np.testing.assert_allclose(plot.scale_values(), [1e3, 1e4])
        assert plot.scale_values().dtype == float


def test_missing_vector_raises():
    plot = parse_raw(binary_real(NAMES, TABLE))
    with pytest.raises(KeyError, match="v\\(in\\)"):
        plot["v(in)"]


def test_truncated_binary_raises():
    data = binary_real(NAMES, TABLE)
    with pytest.raises(RawFileError, match="truncated"):
        parse_raw(data[:-8])


def test_truncated_ascii_raises():
    text = ascii_text(NAMES, TABLE).decode()
    cut = text[: text.rindex(" 3\t")]
    with pytest.raises(RawFileError, match="truncated"):
        parse_raw(cut.encode())


def test_garbled_ascii_raises():
    text = ascii_text(NAMES, TABLE).decode().replace("6.500000000000000e-01", "6.5e-01x")
    with pytest.raises(RawFileError, match="not a number"):
        parse_raw(text.encode())


@pytest.mark.parametrize("data", [
    b"",
    b"\x00\x01\x02garbage",
    b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n",
    b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: two\nNo. Points: 1\nVariables:\n",
    b"Title: x\nPlotname: y\nFlags: weird\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n"
    + bytes(8),
])
def test_garbled_header_raises(data):
    with pytest.raises(RawFileError):
        parse_raw(data)


def test_second_plot_raises():
    data = binary_real(NAMES, TABLE)
    with pytest.raises(RawFileError, match="more than one plot"):
        parse_raw(data + data)


def test_extra_bytes_raise():
    with pytest.raises(RawFileError):
        parse_raw(binary_real(NAMES, TABLE) + bytes(3))


def test_real_ngspice_files(tmp_path):
    # ngspice writes rc_*.raw into its working folder
    deck = CASES / "rc_divider.sp"
    assert shutil.which("ngspice"), "ngspice must be on the PATH"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, timeout=120, check=True)

    ac = read_raw(tmp_path / "rc_ac.raw")
    ac_text = read_raw(tmp_path / "rc_ac_ascii.raw")
    frequency = ac.scale_values()
    assert ac.scale == "frequency"
    assert frequency[0] == pytest.approx(1e6)
    # out sees 1k into (1k + 1k) with 1 pF, inner is half of out
    s = 2j * np.pi * frequency
    expected = (2e3 / (1 + s * 1e-12 * 2e3)) / (1e3 + 2e3 / (1 + s * 1e-12 * 2e3))
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(ac["v(x1.inner)"], expected / 2, rtol=1e-6)
    np.testing.assert_allclose(ac_text["v(out)"], ac["v(out)"], rtol=1e-9)

    tran = read_raw(tmp_path / "rc_tran.raw")
    tran_text = read_raw(tmp_path / "rc_tran_ascii.raw")
    assert tran.scale == "time" and not tran.is_complex
    assert tran.scale_values()[-1] == pytest.approx(5e-9)
    assert np.max(tran["v(in)"]) == pytest.approx(1.0)
    np.testing.assert_allclose(tran_text["v(out)"], tran["v(out)"], atol=1e-12)
