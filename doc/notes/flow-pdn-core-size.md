# Flow stopping at the power grid on a small core

## What happened

The first run of `bash flow/run.sh` sized the floorplan from CORE_UTILIZATION = 30, which gave sar_search (646 um2 after synthesis) a core of about 46 um a side. The flow stopped at 2_4_floorplan_pdn with PDN-0185: the platform's grid puts its TopMetal1 straps at an offset of 13.6 um with 40 um of strap width in all, and 46 um was too narrow for them.

## Fix

The config now fixes the die at 100 by 100 um with a core of 64.3 by 60.5 um, on the 0.48 um site and 3.78 um row grid, and keeps the platform's 17.5 um margin for the core ring. The whole flow then ran through finish in under a minute on two cores with no routing violation. The logic fills only about a fifth of that core, which costs nothing here, because the block's size is set by the grid and not by its cells.
