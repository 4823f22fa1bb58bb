# Trim span and steps that move with the cap corner

## Symptom
Sized at tt to steps of 0.88% to 0.89% and a span of 1.72, the segmented DAC measured in the
C_S bench (schematic, 12 samples) a span of 1.667 at ff and a largest step of 0.98% at ss.

## Cause
Three parts of C_S move differently between the kit's corners. The cap corners scale the
MIM area term by about 11%, but the edge term runs from 0.03 to 0.35 fF/um and the edge
moves by 45 nm, so a trim unit of 2.3 to 2.9 um moves by +17% and -18% while the 24 um fixed
plate moves by +12% and -12%. The switch parasitics on the sampling node (the idle units'
bypass channels and junctions) follow the transistors. At ss the units therefore grow
faster than C_S and the steps widen, and at ff the reverse shrinks the span.

## What was tried
Building the fixed part from small MIMs of the units' size (159 of 1.75 um, one instance
with MF) made span and steps track: span 1.712 to 1.722 and largest step 0.884% to 0.900%
at tt, ss and ff over 12 samples. But C_S as a whole then moved by +21% and -18% with the cap
corner, so code 100000 locked at 0.738 MHz at ss and 1.328 MHz at ff (osc bench), against
0.797 and 1.256 MHz with one plate. That widens the untrimmed spread from 1.58:1 to 1.80:1,
past what any 6-bit DAC with 0.9% steps can cover, so the range bench would fail at ss
and ff.

## Fix
The fixed part is one plate again (23.845 um), because the locked trim range needs C_S to
move as little as possible with the cap corner. The C_S rows for span at ff (1.667) and for
the largest step at ss (0.979%) stay unmet with this DAC. At the ss trim point (27 C, 1.8 V)
the largest step is 0.96%, so the residual after trim stays under 0.5%. A DAC that meets
both rows would need trim units whose edge share matches the plate's, which at 0.9% of C_S
they cannot have.
