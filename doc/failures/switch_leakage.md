# Dump switch leakage at ff, 125 C

## Symptom
At ff the oscillator locked at 0.84 MHz at code 100000, against about 1.3 MHz expected
from the corner's low resistors and capacitors.

## Cause
While one half dumps, the other sits precharged to vdd behind its off dump switch, a
pfet_01v8_lvt of W/L 2/0.35. At 125 C that switch leaks a sizeable share of the 2 uA
that the loop balances, straight into vx, so the loop slows the core to compensate.

## Fix
The dump switch is W/L 4/1 and its NMOS half W/L 1/0.5, and the precharge switch is
W/L 4/0.5. The longer channels cut the subthreshold leakage, and ff locked at 1.26 MHz.
