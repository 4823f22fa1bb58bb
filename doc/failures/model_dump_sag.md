# Model settling 1.9% fast: vx at the end of each dump

## Symptom
The first model, with vx held at vref + V_os, settled 1.86% above the transistors at tt
(codes 24 and 40, model bench, schematic leaf cells and the extracted core, 2026-12-25)
and 1.0% above them at ss. The switched capacitor was not the cause: a half clocked by
the real core into an ideal vx at 0.7 vdd delivered C_S (vdd - vx) per dump within 0.02%
of the C_S bench's figure.

## Cause
A half delivers C_S/2 (vdd - vx) with vx taken when its dump ends, and vx is lowest
there. Between dumps the OTA ramps vctrl to carry the resistors' net current through
C_int, which needs vx about 5.5 mV below vref, and each dump kicks vx up by about 55 mV.
The kick decays in about 70 ns but swings below its start and recovers over about 210 ns,
so a dump still leaves 2 mV of sag when the next one ends. At tt, code 24, vx ended each
dump 7.4 and 8.2 mV below vref on the two halves while its mean sat 0.27 mV above it. Each
millivolt there is worth 0.18% of frequency.

## Fix
The model keeps vx as vref less that lag plus what is left of the recent kicks, each a
fast kick and a slow sag of opposite sign. Their sizes and time constants come from one
dump into the held loop (the kick run of the model bench), and the lag is set so that vx
averages vref, as the integrating OTA forces. The model then agreed within 0.35% at tt,
0.54% at ss and 0.39% at ff (model bench, 2026-12-25). The model still reads high at every
corner and code, and the cause of that remainder is not found. An attempt to find it with a half clocked into an ideal vx source
that follows the loop's ripple gave no answer, because the source's own steps charge C_VX
and C_int faster than the averaged current can resolve.
