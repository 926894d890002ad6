* planted coupling: output phase PO1 to the amplifier's folding node on the INP side
ccouple_po1_fold xtop.po1 xtop.xamp.fold_p 2f
