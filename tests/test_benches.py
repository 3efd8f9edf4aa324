"""The benches' shared parts against the cells they copy."""
import re
from pathlib import Path

import pytest

from capvega.netlist import mos_devices, subcircuit

ROOT = Path(__file__).resolve().parents[1]
BIAS_LINES = ("vtn", "vfa", "vlp", "vcg", "vlf", "vcmi", "iref")
BIAS_BLOCKS = ("xbias", "xctrl", "xctlfb")


def instances(path, name):
    """Instance lines of subcircuit name in path, with single spaces between words."""
    return [" ".join(line.split()) for line in subcircuit((ROOT / path).read_text(), name)]


def test_load_is_the_vga_up_to_the_second_coupling():
    top = instances("cells/vga_top.spice", "vga_top")
    load = instances("benches/load.sp", "vga_load")
    assert load == [line for line in top if line.split()[0] not in ("xs2", "xcm2")]
    assert len(load) == len(top) - 2


def test_buffered_load_is_the_load_without_its_bias_blocks():
    load = instances("benches/load.sp", "vga_load")
    buffered = [line for line in instances("benches/load.sp", "vga_load_buffered") if line.startswith("x")]
    assert buffered == [line for line in load if line.split()[0] not in BIAS_BLOCKS]


def test_buffered_load_takes_each_bias_line_from_a_buffer_of_the_vga_line():
    header = [line.split() for line in (ROOT / "benches/load.sp").read_text().splitlines()
              if line.startswith(".subckt vga_load_buffered ")]
    assert header == [[".subckt", "vga_load_buffered", "vdd", "vss", "inp", "inn"] + ["top_" + net for net in BIAS_LINES]]
    buffers = [line.split() for line in instances("benches/load.sp", "vga_load_buffered") if line.startswith("e")]
    assert buffers == [["e" + net, net, "vss", "top_" + net, "vss", "1"] for net in BIAS_LINES]


def test_buffered_load_buffers_every_line_that_the_left_out_blocks_drive():
    load = [line.split() for line in instances("benches/load.sp", "vga_load")]
    left_out = {net for words in load if words[0] in BIAS_BLOCKS for net in words[1:-1]}
    kept = {net for words in load if words[0] not in BIAS_BLOCKS for net in words[1:-1]}
    assert left_out & kept - {"vdd", "vss"} == set(BIAS_LINES)


# the cmfb loops, the power-up of the function bench and the large signal of the compression bench reach the load's
# bias lines, so they keep the whole copy, as do the datasheet's noise and supply-ripple curves
WHOLE_LOAD = {"cmfb.sp", "compression.sp", "compression_min.sp", "noise_spectrum.sp", "recovery.sp", "supply_rejection.sp"}


def test_every_whole_vga_bench_loads_its_output_with_vga_load():
    taps = " ".join("iref" if net == "iref" else "xdut." + net for net in BIAS_LINES)
    decks = 0
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        lines = text.splitlines()
        whole = any(line.startswith("xdut ") and line.split()[-1] == "vga_top" for line in lines)
        if not (whole or any(line.startswith("xcm2 ") and line.split()[-1] == "vga_cmfb" for line in lines)):
            continue
        assert ".include benches/load.sp" in text, deck.name
        if deck.name in WHOLE_LOAD:
            assert "xload vddl 0 outp outn lvctlp lvctln lvctlcm irefl vga_load" in text, deck.name
        else:
            assert f"xload vddl 0 outp outn {taps} vga_load_buffered" in text, deck.name
        decks += 1
    assert decks >= 13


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
