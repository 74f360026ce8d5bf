#!/usr/bin/env python3
# Layout copy for Magic with the hv varicaps reduced to their metal

import sys

import klayout.db as db

# Metal1 to TopMetal2 and the vias between them (the kit's layer map)
METALS = {(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0),
          (133, 0), (134, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: magic_copy.py LAYOUT.gds COPY.gds")
    source, copy = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)

    # Keep only the metal of every varicap cell. Magic reads their gates as thin lv PMOS, while
    # their metal still belongs to the wiring of CZ and VSS.
    varicaps = [cell for cell in layout.each_cell() if "varicap" in cell.name.lower()]
    for cell in varicaps:
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) not in METALS:
                cell.shapes(index).clear()
    layout.write(copy)
    print(f"magic_copy: wrote {copy} from {source}, {len(varicaps)} varicap cells reduced to their metal")


if __name__ == "__main__":
    main()
