# ---------------------------------------------------------------------------
# stripes_reader.py: row cells and power stripes, read in OpenROAD
# ---------------------------------------------------------------------------

# Run inside OpenROAD (openroad -python -exit stripes_reader.py OUT ...),
# which provides odb and puts this folder on the path. The judging is
# done by stripes.py in plain Python.

import sys

from routes_reader import ReadError, block_parser, write_report


def box_of(shape) -> list[int]:
    return [shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()]


# --- cells ------------------------------------------------------------------

def read_cells(block, site_name: str) -> list[dict]:
    cells = []
    for instance in block.getInsts():
        site = instance.getMaster().getSite()
        if site is None or site.getName() != site_name:
            continue
        cells.append({
            "name":   instance.getName(),
            "master": instance.getMaster().getName(),
            "status": instance.getPlacementStatus(),
            "box":    box_of(instance.getBBox()),
        })
    return cells


# --- stripes ----------------------------------------------------------------

# Stripes of the net on the layer, leaving out its rings
def read_net(block, name: str, layer: str):
    net = block.findNet(name)
    if net is None:
        return None
    record = {"stripes": []}
    for wire in net.getSWires():
        for shape in wire.getWires():
            if shape.isVia() or shape.getTechLayer().getName() != layer:
                continue
            if shape.getWireShapeType() == "STRIPE":
                record["stripes"].append(box_of(shape))
    return record


def read_block(block, arguments) -> dict:
    if block.getDataBase().getTech().findLayer(arguments.layer) is None:
        raise ReadError(f"the technology has no layer {arguments.layer}")
    return {
        "dbu":   block.getDbUnitsPerMicron(),
        "cells": read_cells(block, arguments.site),
        "nets":  {name: read_net(block, name, arguments.layer) for name in arguments.net},
    }


def main() -> int:
    parser = block_parser("stripes_reader.py")
    parser.add_argument("--site", required=True)
    parser.add_argument("--layer", required=True)
    parser.add_argument("--net", action="append", default=[])
    arguments = parser.parse_args()
    return write_report(arguments, lambda block: read_block(block, arguments))


if __name__ == "__main__":
    sys.exit(main())
