# refchan_csa: refchan's cell, drawn by refchan's own script (scbase includes refchan's netlists unchanged,
# so the cell and its devices are the same; the kit draws a child from the design's layout/ only).
source [file join $::tuvk::lay::layoutdir .. .. refchan layout refchan_csa.tcl]
