# k'-generator stalls with the supply up

## Symptom
The design review found that at ss, -40 C and 1.4 V a bias released from
rb_top = rb_bot = 0.9 V with vbn = 0 still carried 50 pA after 60 us. The restart
testbench showed more once it released the first cut from ten states with the supply up
(schematic, ss, 2026-12-25):

| Released from rb_top = rb_bot | Outcome |
|---|---|
| vdd to vdd - 0.5 V | latched at 1.28 uA in R_B, vbn at 0.12 V, OTA starved |
| vdd - 0.6 V | 28.9 us to settle |
| vdd - 0.7 to vdd - 0.9 V | 5.1 to 5.4 us |

## Cause
There were two faults. The sensor MS3 had its source on rb_bot, so whether it saw a stall
depended on where rb_bot had been left, and at ss and -40 C it stayed off. Only the supply
ramp's kick through CS started the bias. When the sensor did fire, the injector MS1 pulled
rb_bot to 50 mV with nothing to limit its current. M15 then ran in triode at 1.3 uA, its
drop across R_B held rb_top at vdd - 0.57 V, the M16 units stayed in weak inversion, and
vbn never rose far enough for MS2 to release the injector.

## Fix
The sense node is referenced to the rails. A series stack of eight lvt PMOS (MS3A to
MS3H, W/L 0.42/20, gates on vbn) pulls it up toward vdd, and MS2, a copy of the NMOS unit
on vbn, pulls it down once I_B runs. While the node is high, MS1 pulls rb_top low instead
of rb_bot. That drives the M16 gates directly and rb_bot follows through R_B, so the
injector cannot hold the loop in a false state however hard it pulls. CS and the old
sensor are gone.

The gates of the stack sit on vbn rather than vss. With vbn at vss the stack carries 46 nA
at ss and 196 nA at ff, and once the bias runs its V_SG falls by vbn and the current drops
to 0.4 to 67 nA. With its gates at vss it would need about 20 devices to stay under
100 nA at ff.

Restart testbench, schematic, 2026-12-25, worst over the ten states:

| Corner | t_restart_us | i_startup_na | I_B (uA) |
|---|---|---|---|
| tt | 2.48 | 28.7 | 0.447 |
| ss | 3.51 | 0.44 | 0.279 |
| ff | 1.71 | 67.0 | 0.733 |
| ss, resistors and capacitors low | 2.64 | 0.28 | 0.449 |
| ff, 125 C, 1.4 V | 2.12 | 13.4 | 0.720 |

The states differ by less than 0.03 us, because the sensor fires at once in every one of
them. The supply-ramp testbench gives bias_start of 7.07, 9.63 and 8.41 us at tt, ss and ff.
An exploratory deck that is not in the configuration also ramped the supply from zero
over 200 us, and dropped it from full supply to 0.5 V for 20 us with a 100 us return. At
ss and ff the bias came within 5% of its current once vdd passed 1.09 to 1.13 V in both
cases (schematic, 2026-12-25).

## Checking it
The restart testbench holds each copy's rb_top, rb_bot and vbn through the operating point
and lets them go at t = 0, so no supply edge helps the start-up. Each copy is judged
against its own final current, and its OTA's supply current must be near 22 I_B, so a copy
that settles in a false state such as the latch above gets the whole 40 us record. The
start-up current i_startup_na is read from a replica of the eight-PMOS stack in the
testbench, with its gates on copy 0's vbn and its lower end on copy 0's sense node,
because an extracted netlist renames MS3A.
