"""The benches' shared parts against the cells they copy."""
import re
from pathlib import Path

import pytest

from capvega.netlist import mos_devices, subcircuit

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


def test_op_deck_takes_the_replica_diode_width_of_the_stage():
    netlist = ROOT / "build/cells/vga_stage.spice"
    assert netlist.is_file(), "build/cells/vga_stage.spice is missing (make netlist)"
    devices = mos_devices(subcircuit(netlist.read_text(), "vga_stage"))
    replica = [device for device in devices if device[0] == "xmrd"]
    assert len(replica) == 1
    drain = replica[0][2]
    diodes = [device for device in devices if device[1] == "n" and device[2] == drain and device[3] == drain]
    assert diodes

    deck = (ROOT / "benches/op.sp").read_text()
    setting = re.findall(r"^let replica_diode_um = (\S+)$", deck, re.MULTILINE)
    assert len(setting) == 1
    assert float(setting[0]) == pytest.approx(sum(device[5] for device in diodes) * 1e6, rel=1e-9)
