import pytest

from timvra import tail_bench
from timvra.tail_bench import NetlistError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_schematic_tail_devices():
    devices = tail_bench.tail_devices((CASES / "ota_schematic_tail.spice").read_text())
    assert devices == [("xmtail", "sky130_fd_pr__nfet_01v8"), ("xmtba", "sky130_fd_pr__nfet_01v8")]


def test_extracted_tail_devices_in_either_direction():
    devices = tail_bench.tail_devices((CASES / "ota_extracted_tail.spice").read_text())
    assert devices == [("x9", "sky130_fd_pr__nfet_01v8"), ("x38", "sky130_fd_pr__nfet_01v8")]


def test_probes_sum_every_finger():
    saves, current = tail_bench.probes([("x9", "sky130_fd_pr__nfet_01v8"), ("x38", "sky130_fd_pr__nfet_01v8")], "xdut.xota")
    assert saves == "@m.xdut.xota.x9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.x38.msky130_fd_pr__nfet_01v8[id]"
    assert current == "@m.xdut.xota.x9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xota.x38.msky130_fd_pr__nfet_01v8[id]"


def test_fill_writes_both_places():
    deck = "title\nsave v(out) {tail_saves}\nlet tail = {tail_current}\n"
    text = tail_bench.fill(deck, (CASES / "ota_schematic_tail.spice").read_text(), "xdut")
    assert "save v(out) @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmtba" in text
    assert "let tail = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmtba.msky130_fd_pr__nfet_01v8[id]" in text


@pytest.mark.parametrize("netlist", [
    ".subckt other a b\nX1 tail g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt ota a b\nX1 v1n g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt ota a b\nX1 tail g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n",
])
def test_missing_tail_fails(netlist):
    with pytest.raises(NetlistError):
        tail_bench.tail_devices(netlist)


def test_deck_without_placeholders_fails():
    with pytest.raises(NetlistError):
        tail_bench.fill("title\nlet tail = 0\n", (CASES / "ota_schematic_tail.spice").read_text(), "xdut")
