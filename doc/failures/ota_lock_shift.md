# Lock point moved by the OTA's mirror

## Symptom
With the OTA's mirror at W/L 30/20, the oscillator locked 0.6% lower at code 32 (0.94955
MHz at tt, osc bench, extracted core, 2026-12-26), below the osc_typ window, although the
OTA's static offset had moved by less than 0.1 mV.

## Cause
Each dump of about 0.9 pC lifts vx by tens of millivolts, beyond the input pair's linear
range, and the first stage answers it through two paths. The output side follows at once,
and the mirror side only after its diode node has moved. At 16 times the old gate area
that node's pole lies near 0.2 MHz, so the delay approaches a microsecond. The OTA's response to the dump is therefore not symmetric about vref,
and the integrator settles where the average of that response, not of vx, is zero. That
is a dynamic offset, and it shows only in a lock run, never at the operating point.

## Fix
The input pair was widened to W/L 32/4 at its old area. Its larger gm and its weaker
inversion move the lock point back up by half of the shift, and code 32 locks at
0.9511 MHz at tt on the extracted core (osc bench, 2026-12-26). A dynamic offset must be
checked with a lock run whenever the OTA's first stage changes, because neither OTA bench
sees it.

## Later
The same dynamic offset broke the model. With the mirror at W/L 30/20, vx rings after each
dump (55 mV up, then 9 mV below its level about 340 ns later at tt), and the model's fit of
a fast kick and a slow tail cannot follow a response that crosses zero twice. The model
bench stopped at tt and ff on a kick fit that did not converge, and at ss the model read
1.02% above the transistors at -40 C against the 1% of model_agree (`make records`,
2026-12-26). The OTA therefore went back to its earlier sizes (pair W/L 16/8, mirror 7.5/5),
and the frequency's mismatch is held by the trim range's headroom instead (the third poly
CD attempt). Cutting the mirror's share again needs a model that carries the OTA's dump
response at the next dumps, not only its kick and tail.
