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
