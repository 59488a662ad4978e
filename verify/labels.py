#!/usr/bin/env python3
"""Net labels (GDS texts) as KLayout reads them, for checking a LEF against its GDS.

    $PYTHON_EXE verify/labels.py OUT.json CELL.gds [CELL.gds ...]
    $PYTHON_EXE verify/labels.py OUT.json --def TOP.def --lef A.lef,B.lef --gds A.gds,B.gds

First form: per GDS file, its top cell's name, its bounding box and every text in it (sub-cells
included, in top-cell coordinates). Second form: a DEF merged as an integrator would do it (the
DEF's components placed, each macro's layout taken from the GDS that its LEF FOREIGN names) and
the texts of the merged top cell. Coordinates in µm, texts as [string, layer, datatype, x, y].
"""
import json
import sys

import klayout.db as kdb


def texts(layout, cell):
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append([t.string, info.layer, info.datatype, t.x * layout.dbu, t.y * layout.dbu])
            it.next()
    return out


def gds_labels(paths):
    out = {}
    for p in paths:
        ly = kdb.Layout()
        ly.read(p)
        top = ly.top_cell()
        b = top.dbbox()
        out[p] = {"cell": top.name, "bbox": [b.left, b.bottom, b.right, b.top], "labels": texts(ly, top)}
    return out


def def_labels(def_path, lefs, gds):
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.lef_files = lefs
    cfg.macro_layout_files = gds
    cfg.read_lef_with_def = False
    ly = kdb.Layout()
    ly.read(def_path, opt)
    top = ly.top_cell()
    return {"cell": top.name, "children": sorted(ly.cell(i).name for i in top.each_child_cell()), "labels": texts(ly, top)}


def main(argv):
    out, rest = argv[0], argv[1:]
    if rest and rest[0] == "--def":
        kw = dict(zip(rest[0::2], rest[1::2]))
        data = def_labels(kw["--def"], kw["--lef"].split(","), kw["--gds"].split(","))
    else:
        data = gds_labels(rest)
    with open(out, "w") as f:
        json.dump(data, f)


if __name__ == "__main__":
    main(sys.argv[1:])
