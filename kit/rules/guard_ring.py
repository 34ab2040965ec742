# tuvk guard-ring rule (KLayout Python, run by `tuvk drc`):
#   klayout -b -r guard_ring.py -rd gds=<file> -rd top=<cell> -rd guarded="<inst/inst ...>" \
#           -rd ground=<net> -rd report=<file>
# For each guarded device (an instance path from the top cell, names as Magic writes them
# in GDS property 61) the rule passes only if a closed p+ substrate-tap ring (Activ & pSD
# outside NWell) has a hole that holds the device's whole active area, and that ring is
# contacted to the net labelled <ground>. A folded device (rows <name>_r0, <name>_r1, ...) counts
# as one: all its rows must sit in the hole. It writes one line per device: PASS or FAIL why.
import re

import pya

L = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
         "tm1": (126, 25), "tm2": (134, 25)}
INST_NAME = 61  # GDS property Magic uses for instance names


def find_instance(layout, top, path):
    """Cells and accumulated transformations of an instance path like Xcsa/X1: a list of
    (cell, trans). The last name also matches the rows a folded device is drawn as
    (<name>_r0, <name>_r1, ... by the kit's mosarray), which together are that device."""
    parts = path.split("/")
    found = [(top, pya.ICplxTrans())]
    for depth, name in enumerate(parts):
        last = depth == len(parts) - 1
        nxt = []
        for cell, trans in found:
            for inst in cell.each_inst():
                props = dict(layout.properties(inst.prop_id)) if inst.prop_id else {}
                got = props.get(INST_NAME)
                if got == name or (last and isinstance(got, str) and re.fullmatch(re.escape(name) + r"_r\d+", got)):
                    nxt.append((inst.cell, trans * inst.cplx_trans))
        found = nxt
    return found


def build_nets(layout, top):
    """Connectivity from substrate taps up through the metals, with the top cell's labels."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    reg = {k: l2n.make_polygon_layer(layout.layer(*v), k) for k, v in L.items()}
    ptap = (reg["activ"] & reg["psd"]) - reg["nwell"]
    l2n.register(ptap, "ptap")
    chain = ["cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
    l2n.connect(ptap)
    l2n.connect(ptap, reg["cont"])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(reg[a])
        l2n.connect(reg[a], reg[b])
    for m in METALS:
        text = l2n.make_text_layer(layout.layer(*TEXTS[m]), m + "_text")
        l2n.connect(reg[m], text)
    l2n.extract_netlist()
    return l2n, ptap


def check(layout, top, path, ground, l2n, ptap):
    parts = find_instance(layout, top, path)
    if not parts:
        return f"FAIL {path}: no such instance path in {top.name}"
    dev = pya.Region()
    for cell, trans in parts:
        dev += pya.Region(cell.begin_shapes_rec(layout.layer(*L["activ"]))).transformed(trans)
    if dev.is_empty():
        return f"FAIL {path}: instance has no active area"
    flat = {k: pya.Region(top.begin_shapes_rec(layout.layer(*L[k]))) for k in ("activ", "psd", "nwell")}
    taps = ((flat["activ"] & flat["psd"]) - flat["nwell"]).merged()
    near = taps.interacting(dev.sized(int(5 / layout.dbu)))  # taps within 5 um, for the diagnosis only
    enclosing = []
    for poly in taps.each():
        for h in range(poly.holes()):
            hole = pya.Region(pya.Polygon(list(poly.each_point_hole(h))))
            if (dev - hole).is_empty():
                enclosing.append(poly)
    if not enclosing:
        why = "ptap within 5 um of it is not closed around it" if not near.is_empty() else "no ptap within 5 um"
        return f"FAIL {path}: no closed ptap ring encloses its active area ({why})"
    names = set()
    for poly in enclosing:
        c = poly.decompose_trapezoids()[0].bbox().center()
        net = l2n.probe_net(ptap, pya.DPoint(c.x * layout.dbu, c.y * layout.dbu))
        names.add(net.expanded_name() if net else "(none)")
        if net is not None and net.expanded_name() == ground:
            return f"PASS {path}: closed ptap ring on net {ground} encloses it"
    return f"FAIL {path}: enclosing ptap ring is not connected to {ground} (net {', '.join(sorted(names))})"


def main():
    layout = pya.Layout()
    layout.read(gds)
    top_cell = layout.cell(top)
    l2n, ptap = build_nets(layout, top_cell)
    lines = [check(layout, top_cell, p, ground, l2n, ptap) for p in guarded.split()]
    if not lines:
        lines = ["FAIL design.tcl names no guarded device"]
    with open(report, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


main()
