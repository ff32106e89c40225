# ---------------------------------------------------------------------------
# routes_reader.py: wires and vias of named nets, read in OpenROAD
# ---------------------------------------------------------------------------

# Run inside OpenROAD (openroad -python -exit routes_reader.py OUT ...),
# which provides odb. The judging is done by routes.py in plain Python.

import argparse
import json
import os
import sys

import odb

DECODER = odb.dbWireDecoder
KNOWN   = {DECODER.PATH, DECODER.JUNCTION, DECODER.SHORT, DECODER.POINT, DECODER.POINT_EXT, DECODER.VIA,
           DECODER.TECH_VIA, DECODER.RECT, DECODER.ITERM, DECODER.BTERM, DECODER.RULE}


class ReadError(Exception):
    pass


# --- database ---------------------------------------------------------------

def open_block(arguments):
    for path in [arguments.db] if arguments.db else [*arguments.lef, arguments.def_path]:
        if not path or not os.path.isfile(path):
            raise ReadError(f"{path} is missing")
    database = odb.dbDatabase.create()
    if arguments.db:
        odb.read_db(database, arguments.db)
    else:
        for path in arguments.lef:
            odb.read_lef(database, path)
        if database.getTech() is None:
            raise ReadError("the LEF files hold no technology")
        odb.read_def(database.getTech(), arguments.def_path)
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        raise ReadError("OpenROAD read no block")
    return chip.getBlock()


# Arguments that name the block, after the report's path
def block_parser(program: str):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("out")
    parser.add_argument("--db")
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--def", dest="def_path")
    return parser


# Write the report that read() makes of the block, or the reading error
def write_report(arguments, read) -> int:
    try:
        report = read(open_block(arguments))
    except ReadError as error:
        report = {"error": str(error)}
    with open(arguments.out, "w", encoding="utf-8") as stream:
        json.dump(report, stream)
    return 0


# --- vias -------------------------------------------------------------------

# Cut shapes of a via master, counted on each cut layer
def cuts(master) -> dict:
    counts = {}
    for box in master.getBoxes():
        layer = box.getTechLayer()
        if layer is not None and layer.getType() == "CUT":
            counts[layer.getName()] = counts.get(layer.getName(), 0) + 1
    return counts


def via_record(master, box, special: bool) -> dict:
    return {
        "name":    master.getName(),
        "box":     [box.xMin(), box.yMin(), box.xMax(), box.yMax()],
        "cuts":    cuts(master),
        "special": special,
    }


# --- wires ------------------------------------------------------------------

def routed(wire, record: dict):
    iterator, path, shape = odb.dbWirePathItr(), odb.dbWirePath(), odb.dbWirePathShape()
    iterator.begin(wire)
    while iterator.getNextPath(path):
        while iterator.getNextShape(shape):
            box = shape.shape
            if box.isVia():
                master = box.getVia() or box.getTechVia()
                record["vias"].append(via_record(master, box, False))
            else:
                record["wires"].append({
                    "layer":   shape.layer.getName(),
                    "box":     [box.xMin(), box.yMin(), box.xMax(), box.yMax()],
                    "special": False,
                })


# The path iterator skips RECT patches and OpenROAD's Python gives no
# access to their offsets, so count them here with their layers
def patches(wire, record: dict):
    decoder, layer, vias = odb.dbWireDecoder(), None, 0
    decoder.begin(wire)
    while (operation := decoder.next()) != DECODER.END_DECODE:
        if operation not in KNOWN:
            record["unread"].append(f"wire operation {operation}")
        elif operation in (DECODER.PATH, DECODER.JUNCTION, DECODER.SHORT):
            layer = decoder.getLayer().getName()
        elif operation in (DECODER.VIA, DECODER.TECH_VIA):
            vias += 1
        elif operation == DECODER.RECT:
            record["patches"].append(layer)
    routed_vias = sum(1 for via in record["vias"] if not via["special"])
    if vias != routed_vias:
        record["unread"].append(f"{vias} vias in the wire, {routed_vias} read along its paths")


def special(net, record: dict):
    for wire in net.getSWires():
        for box in wire.getWires():
            if box.isVia():
                master = box.getBlockVia() or box.getTechVia()
                record["vias"].append(via_record(master, box, True))
            else:
                record["wires"].append({
                    "layer":   box.getTechLayer().getName(),
                    "box":     [box.xMin(), box.yMin(), box.xMax(), box.yMax()],
                    "special": True,
                })


# --- nets -------------------------------------------------------------------

def read_net(block, name: str):
    net = block.findNet(name)
    if net is None:
        return None
    record = {"wires": [], "vias": [], "patches": [], "unread": []}
    wire = net.getWire()
    if wire is not None:
        routed(wire, record)
        patches(wire, record)
    special(net, record)
    return record


def main() -> int:
    parser = block_parser("routes_reader.py")
    parser.add_argument("--net", action="append", default=[])
    arguments = parser.parse_args()
    return write_report(arguments, lambda block: {
        "dbu":  block.getDbUnitsPerMicron(),
        "nets": {name: read_net(block, name) for name in arguments.net},
    })


if __name__ == "__main__":
    sys.exit(main())
