import shutil
import subprocess

import numpy as np
import pytest

from espmiller.measure import MeasurementError
from espmiller.waveform import column, read_raw, read_table

NAMES = ["time", "v(in)", "v(xdiv.mid)", "i(vsource)"]
HEADER = """Title: divider
Date: Sun Dec 20 16:53:57  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(in)\tvoltage
\t2\tv(xdiv.mid)\tvoltage
\t3\ti(vsource)\tcurrent
"""
VALUES = np.array([
    [0.0, 0.0, 0.0, 0.0],
    [1e-12, 0.5, 0.25, -2.5e-4],
    [2e-12, 1.0, 0.5, -5e-4],
])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(XDUT.outp) v(outn) i(vcc)\n 0.0 1.5 1.4 -0.02\n 1e-13 1.6 1.3 -0.021\n")
    table = read_table(path)
    assert sorted(table) == ["i(vcc)", "time", "v(outn)", "v(xdut.outp)"]
    assert table["v(xdut.outp)"] == pytest.approx([1.5, 1.6])
    assert table["i(vcc)"] == pytest.approx([-0.02, -0.021])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "wave.txt")


@pytest.mark.parametrize("text, message", [
    ("\n", "empty"),
    ("time v(outp) v(outn)\n", "rows"),
    ("time v(outp) time v(outn)\n0 1 0 1\n1e-13 1 1e-13 1\n", "wr_singlescale"),
    ("v(outp) v(outn)\n1 1\n1 1\n", "not time"),
    ("time v(outp)\n0 1\n1e-13 nan\n", "not finite"),
])
def test_read_table_rejects(tmp_path, text, message):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(tmp_path / "wave.txt")


@pytest.mark.parametrize("name", ["table_nonnumeric.txt", "table_truncated.txt"])
def test_read_table_garbled_row(cases, name):
    with pytest.raises(MeasurementError, match="line 4"):
        read_table(cases / name)


def test_missing_column_is_named(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(outp)\n0 1\n1e-13 1\n")
    with pytest.raises(MeasurementError, match=r"v\(outn\)"):
        column(read_table(tmp_path / "wave.txt"), "v(outn)")


def check_vectors(vectors):
    assert {"time", "in", "xdiv.mid", "i(vsource)"} <= set(vectors)
    for index, name in enumerate(["time", "in", "xdiv.mid", "i(vsource)"]):
        assert vectors[name] == pytest.approx(VALUES[:, index], rel=1e-12, abs=1e-30)


def test_read_raw_ascii(tmp_path):
    lines = [HEADER + "Values:"]
    for point, row in enumerate(VALUES):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path = tmp_path / "ascii.raw"
    path.write_text("\n".join(lines) + "\n")
    check_vectors(read_raw(path))


def test_read_raw_binary(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes((HEADER + "Binary:\n").encode() + VALUES.astype("<f8").tobytes())
    check_vectors(read_raw(path))


def test_read_raw_binary_cut_short(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes((HEADER + "Binary:\n").encode() + VALUES.astype("<f8").tobytes()[:-8])
    with pytest.raises(MeasurementError, match="bytes"):
        read_raw(path)


def test_read_raw_takes_the_transient_plot(tmp_path):
    operating_point = HEADER.replace("Transient Analysis", "Operating Point").replace("No. Points: 3", "No. Points: 1")
    path = tmp_path / "binary.raw"
    path.write_bytes((operating_point + "Binary:\n").encode() + np.full(4, 9.0).tobytes()
                     + (HEADER + "Binary:\n").encode() + VALUES.astype("<f8").tobytes())
    check_vectors(read_raw(path))


def test_read_raw_without_transient(tmp_path):
    path = tmp_path / "binary.raw"
    operating_point = HEADER.replace("Transient Analysis", "Operating Point").replace("No. Points: 3", "No. Points: 1")
    path.write_bytes((operating_point + "Binary:\n").encode() + np.full(4, 9.0).tobytes())
    with pytest.raises(MeasurementError, match="no transient plot"):
        read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_raw(tmp_path / "stress.raw")


def test_read_raw_written_by_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = """raw reader check
.subckt halves top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends
vsource in 0 pwl(0 0 1n 1)
xdiv in 0 halves
.tran 10p 1n
.control
run
write binary.raw
set filetype=ascii
write ascii.raw
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)

    binary, ascii = read_raw(tmp_path / "binary.raw"), read_raw(tmp_path / "ascii.raw")
    for vectors in (binary, ascii):
        assert vectors["time"][-1] == pytest.approx(1e-9)
        assert vectors["in"] == pytest.approx(vectors["time"] * 1e9, abs=1e-9)
        assert vectors["xdiv.mid"] == pytest.approx(0.5 * vectors["in"], abs=1e-9)
        assert vectors["i(vsource)"] == pytest.approx(-vectors["in"] / 2e3, abs=1e-12)
    assert binary["xdiv.mid"] == pytest.approx(ascii["xdiv.mid"], abs=1e-12)
