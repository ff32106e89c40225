# ---------------------------------------------------------------------------
# stripes_reader.py: row cells and power stripes, read in OpenROAD
# ---------------------------------------------------------------------------

# Run inside OpenROAD (openroad -python -exit stripes_reader.py OUT ...),
# which provides odb and puts this folder on the path. The judging is
# done by stripes.py in plain Python.

import argparse
import json
import sys

from routes_reader import ReadError, open_block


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


def main() -> int:
    parser = argparse.ArgumentParser(prog="stripes_reader.py")
    parser.add_argument("out")
    parser.add_argument("--db")
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--def", dest="def_path")
    parser.add_argument("--site", required=True)
    parser.add_argument("--layer", required=True)
    parser.add_argument("--net", action="append", default=[])
    arguments = parser.parse_args()

    try:
        block = open_block(arguments)
        if block.getDataBase().getTech().findLayer(arguments.layer) is None:
            raise ReadError(f"the technology has no layer {arguments.layer}")
        report = {
            "dbu":   block.getDbUnitsPerMicron(),
            "cells": read_cells(block, arguments.site),
            "nets":  {name: read_net(block, name, arguments.layer) for name in arguments.net},
        }
    except ReadError as error:
        report = {"error": str(error)}
    with open(arguments.out, "w", encoding="utf-8") as stream:
        json.dump(report, stream)
    return 0


if __name__ == "__main__":
    sys.exit(main())
