# Fault (KLayout layout patch, tuvk layout -patch): the top cell's metal4 stub of vref (drawing,
# pin shape and label) moved up towards the out stub until they are 0.10 um apart (rule M4.b
# asks 0.21 um). Runs in gds_post.py with `layout` and `top` (the top cell) defined.
text = layout.layer(50, 25)
where = {s.text.string: s.text.trans.disp for s in top.shapes(text).each(pya.Shapes.STexts)}


def stub(layer, name):
    return next(s for s in top.shapes(layer).each() if s.is_box() and s.box.contains(where[name]))


m4, pin = layout.layer(50, 0), layout.layer(50, 2)
move = pya.Trans(0, stub(m4, "out").box.bottom - stub(m4, "vref").box.top - 100)
for s in [stub(m4, "vref"), stub(pin, "vref")] + [s for s in top.shapes(text).each(pya.Shapes.STexts) if s.text.string == "vref"]:
    s.transform(move)
