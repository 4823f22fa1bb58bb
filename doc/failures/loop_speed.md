# Loop speed spread over the corners

## Symptom
With C_int of 30 pF the 4 LSB step of the lock bench settled with a time constant of about
0.4 us at ff, less than half a period, against 2.8 us at ss. The period-based fit could
not resolve the ff response, and the ss runs took most of a 40 us record to settle.

## Cause
The V-to-I gain is K = f gm/I. The V-to-I device runs in weak inversion at ff, 125 C
(gm/I near 21 /V) and in strong inversion at ss, -40 C (gm/I near 7 /V), so K and with it
the loop bandwidth moved by a factor of three to four across the corners.

## Fix
Each V-to-I device (MVI and the matching -I sink MNS) has 100 kohm of res_high_po in its
source, which makes gm/I depend mostly on the resistor. A first try with 200 kohm made ss
too slow (tau 8.5 us). C_int is 20 pF. The lock point moves up by about 60 mV, to 0.78 to
0.88 V over the corners.
