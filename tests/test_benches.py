"""The benches' shared parts against the cells they copy."""
from pathlib import Path

from capvega.netlist import subcircuit

ROOT = Path(__file__).resolve().parents[1]


def instances(path, name):
    """Instance lines of subcircuit name in path, with single spaces between words."""
    return [" ".join(line.split()) for line in subcircuit((ROOT / path).read_text(), name)]


def test_load_is_the_vga_up_to_the_second_coupling():
    top = instances("cells/vga_top.spice", "vga_top")
    load = instances("benches/load.sp", "vga_load")
    assert load == [line for line in top if line.split()[0] not in ("xs2", "xcm2")]
    assert len(load) == len(top) - 2


def test_every_whole_vga_bench_loads_its_output_with_vga_load():
    decks = 0
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if not any(line.startswith("xdut ") and line.split()[-1] == "vga_top" for line in text.splitlines()):
            continue
        assert ".include benches/load.sp" in text, deck.name
        assert "xload vddl 0 outp outn lvctlp lvctln lvctlcm irefl vga_load" in text, deck.name
        decks += 1
    assert decks >= 12
