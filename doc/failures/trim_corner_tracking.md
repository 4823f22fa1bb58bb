# Trim steps that move with the cap corner

## Symptom
Sized at tt to 0.9% steps and a span of 1.73, the segmented DAC measured in the C_S bench a
span of 1.61 at ff and 1.80 at ss, with the largest step 0.82% at ff and 1.00% at ss.

## Cause
Three parts of C_S move differently between corners. The kit's cap corners scale the MIM
area term by about 11% but its edge term from 0.03 to 0.35 fF/um, and move the edge by
45 nm, so a 2.5 um unit moves by +17% and -18% while a 23 um plate moves by +12% and -12%.
The switch parasitics on the sampling node (the idle units' bypass channels and junctions)
follow the transistors, not the MIM. The bypass of the first cut (lvt, L=1) made those
parasitics a fifth of C_S at code 0.

## Fix
The bypass became a minimum standard PMOS (see the note on trim bypass leakage), which cut
the parasitic per unit from 4.6 to 1.1 fF at tt. The fixed part of C_S is one kit MIM of
1.75 um repeated 159 times (MF), whose larger edge share moves it slightly more than the
units, so it also takes up the parasitics that do not move. With 1.5 um units the steps
leaned the other way (0.87% at ss, 0.90% at ff), and 1.75 um balanced them: span 1.716 to
1.720 and largest step 0.884% to 0.896% at tt, ss and ff (C_S bench, schematic).
