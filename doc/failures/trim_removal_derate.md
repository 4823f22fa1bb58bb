# Reset removal check lost to the derate

## Symptom
The first routed medro_trim met hold in the flow, but the timing run with the 5% derate
showed -0.12 ns at the slow corner, on the removal check from the reset synchroniser's
output to the reset pins of the other flops.

## Cause
At ss, -40 C and 1.40 V the flop's clock-to-output and the removal time are each near 3 ns,
so 5% early on the arrival and 5% late on the required time take about 0.4 ns, more than
the flow's hold margin of 0.1 ns left.

## Fix
HOLD_SLACK_MARGIN is 0.5 ns, so the flow's repair covers the derate. The worst hold slack
with the derate became 0.53 ns at the fast corner (flow bench, 2026-12-25). An earlier try
with a 1 ns hold uncertainty in the constraints also passed, but it cost a delay chain on
every flop, so the hold uncertainty is 0.05 ns.
