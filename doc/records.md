# Model records

These records were made by `make records` on 2026-12-26. It runs the model bench at each corner at -40, 27, 125 C, at the corner's own supply (`signoff sim signoff/medro.toml model --corner C --at temp=-40,27,125`), writes the bench's parameters from the three runs to `model/params/C.txt`, and runs the model in Icarus with them. Every figure here comes from the model, except agree_pct, which compares the model with the transistors (schematic leaf cells and the extracted core, as the model bench simulates them) at the run's own temperature. The factory code is the code whose settled frequency lies nearest 1.00 MHz at 27 C and 1.8 V in the model.

The model takes C_S, the OTA's offset and kick and the core straight between the three temperatures. They are measured at the corner's own supply, so the supply enters the model through vref and the dumped charge alone.

## Model bench

The bench ran in 1174 s, six runs at a time.

| Corner | agree_pct at -40 C | 27 C | 125 C | Result |
|---|---|---|---|---|
| tt | 0.31 | 0.358 | 0.425 | ok |
| ss | 0.522 | 0.513 | 0.487 | ok |
| ff | 0.247 | 0.338 | 0.403 | ok |

## Frequency against temperature

Each corner is held at its factory code while the model steps from -40 to 125 C in 5 C steps, settling 30 us at each step. The curves are in `doc/records/temperature_C.csv`.

| Corner | Factory code | At 27 C, 1.8 V (MHz) | 1.4 V (MHz) | 1.8 V (MHz) | 1.98 V (MHz) | Worst error (%) |
|---|---|---|---|---|---|---|
| tt | 27 | 0.99958 | 0.98483 to 1.00014 | 0.98468 to 0.99995 | 0.98462 to 0.99989 | -1.54 |
| ss | 6 | 1.00321 | 0.98375 to 1.00322 | 0.98370 to 1.00319 | 0.98369 to 1.00318 | -1.63 |
| ff | 61 | 0.99584 | 0.98165 to 0.99678 | 0.98136 to 0.99641 | 0.98127 to 0.99630 | -1.87 |

## Lock transients

The trim step moves the code by 4 LSB toward the middle of the range at 30 us, at 27 C and 1.8 V. The start-up begins with vctrl at zero, and its time is that of the last period more than 2% from the settled frequency. The traces are in `doc/records/trim_step_C.csv` and `doc/records/startup_C.csv`.

| Corner | Step | Time constant (us) | First edge of the start-up (us) | Start-up within 2% (us) |
|---|---|---|---|---|
| tt | 27 to 31 | 2.18 | 10.3 | 15.7 |
| ss | 6 to 10 | 3.71 | 11.4 | 21.3 |
| ff | 61 to 57 | 1.45 | 8.7 | 10.9 |
