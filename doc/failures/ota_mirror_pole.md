# Phase margin lost to a larger OTA

## Symptom
Scaling the OTA's input pair and mirror by area at their old W/L, to cut the offset, took
the phase margin of the ota_pm bench from 69 to 78 degrees down to 47 to 55 degrees
(pair W/L 32/16 with mirror 15/10, schematic, tt, ss and ff at 1.4 and 1.98 V,
2026-12-26). The pair alone at four times its area cost 17 degrees at ff.

## Cause
Two capacitances grew with the area. The mirror's gate capacitance sets a pole at
gm3/C_mirror with a zero an octave above it. At four times the area that doublet fell
close to the unity-gain frequency of about 2 MHz, where its lag is largest. The pair's
gate capacitance hangs on inn, which both OTA benches tie to the output, so it adds to
the load pole that R_C is sized to cancel.

## Fix
The mirror is made as long as the lvt model's last bin allows (W/L 30/20, sixteen times
the old area), which puts the doublet near 0.2 MHz, well below the unity-gain frequency.
The loop then crosses at about half the pair's gm over C_C, with less lag than at four
times the area. The pair keeps its old area and goes to W/L 22.4/5.6, so its gm rises
nearer weak inversion and lowers the mirror's share of the offset further, without adding
gate capacitance. The OTA as a buffer keeps at least 59 degrees at every corner and both
supply ends (extracted, `signoff run signoff/medro_ota.toml`, 2026-12-26).
