# Charge dump kicking vctrl and vref

## Symptom
Each time a sampling half was dumped into vx, vx jumped by 0.3 to 0.4 V and vctrl jumped
with it, so the core ran several percent fast for part of each half period. vref moved by
up to 50 mV at the same instants.

## Cause
The dumped charge (about 0.9 pC a half period) lands first on whatever capacitance vx
has. With only C_int to vctrl, the jump couples straight through to vctrl before the OTA
can respond. The input pair's gate capacitance (W/L 16/8) couples the same step into
vref, whose divider has 205 kohm of source impedance.

## Fix
A 10 pF MIM shunt on vx (C_VX in medro_sc) takes the charge first, a 195 kohm and
1.85 pF lowpass (R_F, C_F in medro_relax) keeps what is left out of the V-to-I, and an
8 pF MIM on vref (C_REF in medro_rarray) holds the reference.
