# Setup margin on the comparator input

## What failed

In the first run of the flow (stock ORFS flow on sky130hd, routed layout) the repair after clock tree synthesis stopped with "Unable to repair all setup violations". The flow was asked for 0.5 ns of setup margin and reached about 0.1 ns.

## Cause

cmp is valid only after the latch fires at mid-clock, so the constraints give it 35 ns of the 50 ns period (25 ns to the falling edge and 10 ns for latch drive and comparator decision). The path from cmp through the next estimate and the sign and magnitude of the probe codes to code_i[4] is about 14.9 ns long at the slow corner (ss, 1.60 V, 100 C) with the 5 % derate.

## Fix

None needed. The margin is the flow's repair target, not a limit, and the slack that the flow bench measures on the final database with each corner alone stays positive. The budget is kept, so the latch drive and the comparator's decision together must take at most 10 ns after the falling clock edge.

With two-clock decisions the latch rises with the clock edge and cmp is taken at the next rising edge, so cmp's input delay became 10 ns after the rising edge and the path has 40 ns. The latch drive and the comparator's decision must still take at most 10 ns, now counted from the rising edge.

| run | setup slow | hold slow | setup fast | hold fast | route violations |
|---|---|---|---|---|---|
| flow bench at tt, routed layout | 0.127 ns | 0.739 ns | 10.536 ns | 0.167 ns | 0 |
| flow bench of the two-clock logic, routed layout (`make flow`) | 12.738 ns | 0.790 ns | 14.127 ns | 0.181 ns | 0 |
