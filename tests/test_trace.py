import pytest

from mystic_tick.trace import TraceError, read_trace

HEADER = "# cycle phi_e k c fc fine otw\n"


def write(tmp_path, text):
    path = tmp_path / "logic_trace.txt"
    path.write_text(text)
    return path


def test_known_trace(tmp_path):
    path = write(tmp_path, HEADER + "0 32768 13 15 58 36 9337\n1 -16384 1 30 58 36 9316\n")
    phi_e, rows = read_trace(path)
    assert list(phi_e) == [0.5, -0.25]
    assert list(rows[:, 2]) == [13, 1]


def test_missing_garbled_and_out_of_order(tmp_path):
    with pytest.raises(TraceError):
        read_trace(tmp_path / "none.txt")
    with pytest.raises(TraceError):
        read_trace(write(tmp_path, HEADER))
    with pytest.raises(TraceError):
        read_trace(write(tmp_path, HEADER + "0 32768 13 15 58 36\n"))
    with pytest.raises(TraceError):
        read_trace(write(tmp_path, HEADER + "0 0.5 13 15 58 36 9337\n"))
    with pytest.raises(TraceError):
        read_trace(write(tmp_path, HEADER + "1 0 13 15 58 36 9337\n0 0 13 15 58 36 9337\n"))
