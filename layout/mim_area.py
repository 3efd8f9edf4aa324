"""Prints the bounding-box area of each named cell in build/layout, the area of its cap_cmim devices and their share.

The capacitors are found by the MIM drawing layer, whose number is read from the PDK's layer properties.
"""

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
MIM_LAYER = "MIM.drawing"


def layer_source(name):
    for properties in ElementTree.parse(PROPERTIES).getroot().iter("properties"):
        if properties.findtext("name") == name:
            layer, datatype = properties.findtext("source").split("@")[0].split("/")
            return int(layer), int(datatype)
    raise SystemExit(f"mim_area: {PROPERTIES} names no layer {name}")


def measure(cell, mim):
    path = f"build/layout/{cell}.gds"
    if not os.path.isfile(path):
        raise SystemExit(f"mim_area: {path} is missing")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"mim_area: {path} holds no cell {cell}")

    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"mim_area: {cell} is empty")
    index = layout.find_layer(*mim)
    if index is None:
        raise SystemExit(f"mim_area: {path} has no MIM layer {mim[0]}/{mim[1]}")

    # each cap_cmim is one MIM rectangle, so the merged polygons count the devices
    plates = db.Region(top.begin_shapes_rec(index)).merged()
    if plates.is_empty():
        raise SystemExit(f"mim_area: {cell} holds no MIM shape")
    scale = layout.dbu**2
    return box.area(), plates.area() * scale, plates.count()


def main(cells):
    if not cells:
        print("usage: mim_area.py CELL...", file=sys.stderr)
        return 2
    mim = layer_source(MIM_LAYER)
    for cell in cells:
        box, capacitors, count = measure(cell, mim)
        print(f"{cell}_box_um2 = {box:.1f}")
        print(f"{cell}_mim_um2 = {capacitors:.1f}")
        print(f"{cell}_mim_devices = {count}")
        print(f"{cell}_mim_share = {capacitors / box:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
