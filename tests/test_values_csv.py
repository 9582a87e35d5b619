import pytest

from mystic_tick import values_csv

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_lines_keep_their_order_and_values(tmp_path):
    text = HEADER + "jitter,tt,0.25,ps,schematic\njitter,ss,-1.5e-3,ps,schematic\n"
    lines = values_csv.read(write(tmp_path, text))
    assert lines == [("jitter", "tt", 0.25, "ps", "schematic"),
                     ("jitter", "ss", -0.0015, "ps", "schematic")]


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value,unit\njitter,tt,0.25,ps\n",
    HEADER + "jitter,tt,0.25,ps\n",
    HEADER + "jitter,tt,fast,ps,schematic\n",
    HEADER + "jitter,tt,nan,ps,schematic\n",
    HEADER + ",tt,0.25,ps,schematic\n",
    HEADER + "jitter,tt,0.25,ps,\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(values_csv.ValuesError):
        values_csv.read(write(tmp_path, text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(values_csv.ValuesError):
        values_csv.read(tmp_path / "nothing.csv")
