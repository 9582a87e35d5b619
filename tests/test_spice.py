import pytest

from mystic_tick import spice


def test_tightened_adds_the_charge_tolerance_after_the_trap_line():
    deck = "* deck\n.options method=trap noopiter\n.tran 1p 1n 0 1p uic\n.end\n"
    lines = spice.tightened(deck).splitlines()
    assert lines[1] == ".options method=trap noopiter"
    assert lines[2] == ".options chgtol=1e-17"
    assert lines[3].startswith(".tran")


def test_a_deck_without_trap_cannot_be_tightened():
    with pytest.raises(spice.SimulationError):
        spice.tightened(".options method=gear\n.tran 1p 1n\n")


@pytest.mark.parametrize("message, expected", [
    ("ngspice failed: ['doAnalyses: TRAN:  Timestep too small; time = 3e-10']", True),
    ("ngspice failed: ['Warning: singular matrix:  check node n.xdco.nf55#di']", True),
    ("ngspice timed out after 3600 s", False),
    ("netlist has no tdc subckt", False),
])
def test_collapsed_reads_the_error(message, expected):
    assert spice.collapsed(spice.SimulationError(message)) is expected


def test_breakpoint_source_has_each_time_once_in_order():
    for times in ([2e-9, 1e-9, 1.5e-9], [1e-9, 1.5e-9, 2e-9, 1.5e-9]):
        vbreak, rbreak = spice.breakpoint_lines(times)
        assert vbreak == "vbreak breaks 0 pwl(0 0 1.000000e-09 0 1.500000e-09 0 2.000000e-09 0)"
        assert rbreak == "rbreak breaks 0 1k"


def test_breakpoint_source_needs_times_after_zero():
    for times in ([], [0.0, 1e-9], [-1e-12]):
        with pytest.raises(ValueError):
            spice.breakpoint_lines(times)


def test_wire_load_choice_picks_its_own_file(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("WIRE_LOAD", raising=False)
    assert "wire_load_normal.spice" in spice.header_text("tt")
    monkeypatch.setenv("WIRE_LOAD", "doubled")
    assert "wire_load_doubled.spice" in spice.header_text("tt")
    loads = {}
    for choice in spice.WIRE_LOADS:
        text = (spice.ROOT / "spice" / f"wire_load_{choice}.spice").read_text()
        loads[choice] = float(text.split("cwire=")[1].rstrip().rstrip("f"))
    assert loads == {"normal": 0.15, "doubled": 0.30}


def test_an_unknown_wire_load_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    for choice in ("double", "", "nokit"):
        monkeypatch.setenv("WIRE_LOAD", choice)
        with pytest.raises(spice.SimulationError):
            spice.header_text("tt")
