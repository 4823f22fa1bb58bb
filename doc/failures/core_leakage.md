# Relaxation core at ff, 125 C

## Symptom
The first cut of the core ran at 38% duty at ff, and an attempt to limit the Schmitt
trigger's crossbar current with bias-current devices left its output stuck at mid-supply,
drawing 27 uA.

## Cause
The charge switch MPW at L=0.35 leaked 0.23 uA at 125 C, a large share of the 1 to 2 uA
ramp current. A current-limited Schmitt trigger loses its hysteresis once the limit is
below what its feedback devices need.

## Fix
MPW is L=1, the inverters use L=0.5 NMOS and L=1 lvt PMOS, and the Schmitt trigger's input
devices are W/L 0.42/15, which limits the crossbar current to under 1 uA without a bias.
A small bleed from vbn parks the ramp low when the core is stopped.
