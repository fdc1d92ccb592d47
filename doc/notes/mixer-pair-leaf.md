# Mixer pair as one leaf cell

The I and Q mixers are drawn as one leaf, `mixer`, and not as one mixer cell placed twice. The matching they need is between I and Q: equal R_m C_m, so that both filters settle alike and the phase does not move with the process. That matching comes from placing the units of both mixers in one array, the C_m units in a checkerboard and the R_m segments interleaved in one row, so that a gradient across the block moves I and Q alike. Units can only be common centroid between I and Q inside one cell, because a cell placed twice puts all of I's units on one side and all of Q's on the other. The switches and clock drivers of the two mixers are then mirror images about the pair's axis, and IN reaches both transmission gates from the axis.
