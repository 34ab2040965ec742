# GDS step after Magic (run by `tuvk layout` as: klayout -zz -r gds_post.py -rd key=value ...):
# adds what Magic 8.3.629 does not write, enforces labels-at-top-only, applies optional
# KLayout fault patches, writes the final GDS, the size measures and a PNG.
# Parameters: src, dst, top, measures, png, lyp, patches (space-separated .py files, may be empty).
import pya

PSD, SALBLOCK, POLYRES, EXTBLOCK = (14, 0), (28, 0), (128, 0), (111, 0)
NBULAY, TRANS, NSDBLOCK, METAL2, METAL2_PIN, TEXT = (32, 0), (26, 0), (7, 21), (10, 0), (10, 2), (63, 0)
TEXT_DATATYPES = (25, 2)


def add_extblock(layout):
    """EXTBlock (111/0) over each rppd, as the kit's KLayout PCell draws it (pSD heads + SalBlock body),
    because Magic leaves it out and KLayout's LVS needs it to recognise the resistor."""
    li = {k: layout.layer(*k) for k in (PSD, SALBLOCK, POLYRES, EXTBLOCK)}
    count = 0
    for cell in layout.each_cell():
        body = pya.Region(cell.shapes(li[POLYRES])) & pya.Region(cell.shapes(li[PSD])) \
            & pya.Region(cell.shapes(li[SALBLOCK]))
        if body.is_empty():
            continue
        ext = (pya.Region(cell.shapes(li[PSD])) + pya.Region(cell.shapes(li[SALBLOCK]))).interacting(body)
        cell.shapes(li[EXTBLOCK]).insert(ext.merged())
        count += 1
    return count


def finish_npn13g2(layout):
    """What the process kit's npn13G2 PCell (klayout/python/.../npn13G2_code.py) draws and Magic's
    npn13g2 generator does not, per generated device cell (Magic names it npn13g2_<hash>): no nBuLay
    (Magic writes the base layer as nBuLay; KLayout's LVS excludes a device under it), one TRANS
    polygon inside the device's own pSD ring (Magic's reaches over the ring: a second tap ring round
    the device then puts the first one in the device for KLayout's LVS), with the TEXT "npn13G2" and
    the emitter's Metal2 pin with TEXT "E" (how the DRC deck
    recognises the device: without them it flags the base contacts in nSD:block, nSDB.e), and
    nSD:block carried to the pSD edge where Magic leaves a gap below the 0.31 um of nSDB.c (the
    PCell's nSD:block ends on the TRANS/pSD edge)."""
    li = {k: layout.layer(*k) for k in (NBULAY, TRANS, NSDBLOCK, METAL2, METAL2_PIN, TEXT, PSD)}
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("npn13g2_") or cell.name == "npn13g2_base":
            continue
        rec = {k: pya.Region(cell.begin_shapes_rec(li[k])).merged() for k in (TRANS, NSDBLOCK, METAL2, PSD)}
        hole = rec[PSD].holes()
        trans = (rec[TRANS] & hole).merged()
        for ci in [cell.cell_index()] + list(cell.called_cells()):
            layout.cell(ci).shapes(li[NBULAY]).clear()
            layout.cell(ci).shapes(li[TRANS]).clear()
        cell.shapes(li[TRANS]).insert(trans)
        pin = (rec[METAL2] & trans).merged()
        cell.shapes(li[METAL2_PIN]).insert(pin)
        c = pin.bbox().center()
        cell.shapes(li[TEXT]).insert(pya.Text("E", pya.Trans(c.x, c.y)))
        c = trans.bbox().center()
        cell.shapes(li[TEXT]).insert(pya.Text("npn13G2", pya.Trans(c.x, c.y)))
        hole, blk = hole.bbox(), rec[NSDBLOCK].bbox()
        gap = int(round(0.31 / layout.dbu))
        for a, b in ((blk.top, hole.top), (hole.bottom, blk.bottom)):
            if 0 < b - a < gap:
                cell.shapes(li[NSDBLOCK]).insert(pya.Box(blk.left, a, blk.right, b))
        count += 1
    return count


def check_labels_at_top(layout, top):
    """Pins are labelled in the top cell only: a label in a child cell makes KLayout name nets
    like B|S|vss and breaks strict top-port matching, so refuse it here."""
    bad = []
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in layout.layer_indexes():
            if layout.get_info(li).datatype not in TEXT_DATATYPES:
                continue
            for s in cell.shapes(li).each(pya.Shapes.STexts):
                bad.append(f"{cell.name}:{s.text.string}")
    if bad:
        raise RuntimeError("labels inside child cells (label the top cell only): " + ", ".join(bad))


def main():
    layout = pya.Layout()
    layout.read(src)
    top = layout.cell(globals()["top"])
    if top is None:
        raise RuntimeError(f"top cell {globals()['top']} not in {src}")
    n = add_extblock(layout)
    q = finish_npn13g2(layout)
    check_labels_at_top(layout, top)
    for patch in patches.split():
        exec(open(patch).read(), {"pya": pya, "layout": layout, "top": top})
    opts = pya.SaveLayoutOptions()
    opts.gds2_write_timestamps = False  # zero dates: two runs of one layout write the same bytes
    layout.write(dst, opts)

    box = top.dbbox()
    w, h = box.width(), box.height()
    with open(measures, "w") as f:  # SI (m, m2) like every measure the kit reads; a spec row's unit scales it
        f.write(f"bbox_w {w * 1e-6:.6e}\nbbox_h {h * 1e-6:.6e}\nbbox_side {max(w, h) * 1e-6:.6e}\n"
                f"area {w * h * 1e-12:.6e}\n")

    view = pya.LayoutView()
    view.load_layout(dst, False)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, int(1200 * max(h, 1) / max(w, 1)))
    print(f"bbox {w:.3f} x {h:.3f} um, side {max(w, h):.3f} um, area {w * h:.1f} um2; EXTBlock on {n} rppd cell(s), {q} npn13g2 cell(s) finished")


main()
