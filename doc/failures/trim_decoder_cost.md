# Simulation cost of the trim decoder

## Symptom
The osc bench at tt took 195 s against 55 s before the segmented DAC (schematic, one
thread), and every lock run of the trim, range, supply and lock benches grew alike.

## Cause
The DAC added 124 switch devices and a decoder of 186 static devices to the oscillator's
110 or so. ngspice spends most of a lock run loading devices, and a static gate costs as
much as a switching one: removing the decoder alone took a 10 us record from 27.9 s to
11.5 s with the same time steps. Device bypass (option bypass=1) saved 29% but moved the
locked figures (spread 0.0024% to 0.0108%, drift 0.00007% to 0.0008% at tt), so it is not
used.

## Fix
Each group select is a pair of transmission gates that pass the thermometer bit of the
segment below or of its own segment, chosen by the LSB, and the thermometer is decoded from
the inverted segment bits with trim5 serving as e3 directly. The decoder fell to 134
devices. The bench decks use the KLU solver, which keeps the time steps of the default
solver and cut a 10 us record from 27.9 s to 22.8 s. The osc bench at tt now takes 153 to
168 s for its 62 us record (with one other simulation beside it), against 55 s for 70 us
before the segmented DAC, so the DAC still makes each lock run about three times as costly.
