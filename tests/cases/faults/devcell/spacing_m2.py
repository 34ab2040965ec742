# Fault (KLayout layout patch, tuvk layout -patch): the metal2 pin stub of ina (drawing, pin
# shape and label) moved up towards the stub of inb until they are 0.10 um apart (rule M2.b
# asks 0.21 um). The KLayout DRC deck must flag M2.b. Runs in gds_post.py with `layout` and
# `top` (the top cell) defined.
text = layout.layer(10, 25)
where = {s.text.string: s.text.trans.disp for s in top.shapes(text).each(pya.Shapes.STexts)}


def stub(layer, name):
    return next(s for s in top.shapes(layer).each() if s.is_box() and s.box.contains(where[name]))


m2, pin = layout.layer(10, 0), layout.layer(10, 2)
move = pya.Trans(0, stub(m2, "inb").box.bottom - stub(m2, "ina").box.top - 100)
for s in [stub(m2, "ina"), stub(pin, "ina")] + [s for s in top.shapes(text).each(pya.Shapes.STexts) if s.text.string == "ina"]:
    s.transform(move)
