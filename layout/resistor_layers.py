# ---------------------------------------------------------------------------------------
# resistor_layers.py  implant layers that Magic leaves out of rppd and rhigh
# ---------------------------------------------------------------------------------------
import sys

import klayout.db as db

PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, nsd, extblock = (layout.layer(*pair) for pair in (PSD, NSD, EXTBLOCK))

    # Magic names each generated resistor cell after its device. Both layers take
    # the shape of the pSD that it draws around the resistor.
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        implant = db.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert(implant)
        if kind == "rhigh":
            cell.shapes(nsd).insert(implant)

    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
