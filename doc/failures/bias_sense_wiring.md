# Bias start-up slowed by the sense node's wiring

## Symptom
On a 10 us supply ramp the extracted bias reached 95% of its current after 15.1 us at ss,
against 9.3 us on the schematic, and after 20.3 us at the crossing of slow transistors with
low passives, over the 20 us row (bias bench, 2026-12-25).

## Cause
The start-up's sense node is charged by a stack of eight long PMOS, whose current is only
tens of nanoamperes. The layout ran the sense bus from the stack's far end, past all eight
fingers, to the sink and injector at the other end of the cell, so the node carried 19 fF of
wiring against a few femtofarads of junctions. Swapping the extracted bias into a schematic
run one cell at a time, and then removing its wiring capacitors net by net, showed that the
bias alone caused the delay and that the capacitors on the sense node and on vbn caused it
together (9.3 us with no wiring, 9.6 us without the sense node's, 10.2 us without vbn's).

## Fix
The stack is turned in the layout so that its drain end faces the start-up devices. The
sense node's wiring fell to about 10 fF, and the extracted bias now starts in 8.7, 14.6 and
7.3 us at tt, ss and ff, and in 10.6 us at the crossing that missed (bias bench,
2026-12-25). The remaining delay at ss comes from the same two nets. Moving the sink and
injector under the stack's end would shorten the bus further.
