* planted coupling: input phase PI1 to the amplifier's input INP
ccouple_pi1_inp xtop.pi1 xtop.inp 2f
