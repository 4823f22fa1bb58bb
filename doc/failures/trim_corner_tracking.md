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

## Third attempt
Half of the fixed part was moved into small MIMs: a 16.78 um plate and 80 units of 1.75 um
in each half, each unit its own instance (C_S bench, schematic, no mismatch samples,
2026-12-25, on a scratch copy that was not committed). The span read 1.725, 1.752 and 1.697
at tt, ss and ff, and the largest step 0.892%, 0.933% and 0.879%, so both rows still failed
before any mismatch. C_S at code 0 moved by +16.5% and -14.8% with the corner, against
+11.5% and -11.0% with one plate (1.392 and 1.112 pF against 1.249 pF at tt), which costs
the fast corner about 2.6% of frequency at code 63, more than its whole range headroom.

Note that the kit's MIM subcircuit ignores MF in ngspice: one instance of 1.75 um with
MF=80 simulated as 7.2 fF, against 578 fF with m=80. Only repeated instances or m multiply
a MIM in simulation.

## Why the rows are out of reach
The kit's MIM model is C = Ca (W + dW)(L + dW), and its cap corners move Ca by about 11.5%
and dW by about 0.1 um. A unit of 2.3 to 2.9 um therefore moves by 18 to 19% and a 24 um
plate by 12%. Over the 63 steps a span of 1.70 at ff needs a mean step of at least 0.842%
there, and with the measured ratio of the ss to the ff mean step (1.134) and of the largest
to the mean step (1.035) the largest step at ss is then at least 0.99%, over the 0.9% row.
Both rows hold only if the units track the fixed part to within about 3%. Every way to make
them track moves all of C_S further with the cap corner, and the fast corner's range
headroom (0.04% at 3 sigma on the extracted core) is the locked trim_range row, so it has no
room to give. Larger units would need fewer codes, and series units would leave a floating
node between them.

## Fix
The fixed part is one plate again (23.845 um), because the locked trim range needs C_S to
move as little as possible with the cap corner. The C_S rows for span at ff (1.667) and for
the largest step at ss (0.979%) stay unmet with this DAC, as the best figures of three
attempts. At the ss trim point (27 C, 1.8 V) the largest step is 0.96%, so the residual
after trim stays under 0.5%, and the locked rows trim_residual and trim_range hold.

## Later
With estimated wire loads in medro_sc, the units were re-sized for a largest step of at most
1.0% at every corner and mismatch sample, so that the DAC spans as much as the trim residual
allows (see the trim span attempts). The C_S bench (schematic, 12 samples, 2026-12-26) then
reads a span of 1.682 at ff and a largest step of 0.998% at ss, so both rows stay unmet.
