# Model records

These records were made by `make records` on 2026-12-25. For each corner it runs the model bench (`signoff sim signoff/medro.toml model --corner C`), writes the bench's parameters to `model/params/C.txt`, and runs the model in Icarus with them. Every figure here comes from the model, except agree_pct, which compares the model with the transistors (schematic leaf cells and the extracted core, as the model bench simulates them). The factory code is the code whose settled frequency lies nearest 1.00 MHz at 27 C and 1.8 V in the model.

Only the resistors are measured over temperature (at -40, 27 and 125 C). C_S, the OTA's offset and kick and the core are measured at the corner's own supply and temperature and held there, so the records leave out how those blocks drift with temperature and supply. The supply enters the model through vref and the dumped charge alone.

## Model bench

| Corner | Run time (s) | agree_pct | Result |
|---|---|---|---|
| tt | 305 | 0.34908 | row model_agree, met on the schematic: 0.349076 % (at most 1) at tt |
| ss | 326 | 0.54188 | row model_agree, met on the schematic: 0.541877 % (at most 1) at ss |
| ff | 320 | 0.38646 | row model_agree, met on the schematic: 0.386458 % (at most 1) at ff |

## Frequency against temperature

Each corner is held at its factory code while the model steps from -40 to 125 C in 5 C steps, settling 30 us at each step. The curves are in `doc/records/temperature_C.csv`.

| Corner | Factory code | At 27 C, 1.8 V (MHz) | 1.4 V (MHz) | 1.8 V (MHz) | 1.98 V (MHz) | Worst error (%) |
|---|---|---|---|---|---|---|
| tt | 27 | 0.99982 | 0.98431 to 1.00065 | 0.98412 to 1.00047 | 0.98406 to 1.00042 | -1.59 |
| ss | 7 | 0.99623 | 0.97922 to 0.99627 | 0.97922 to 0.99626 | 0.97922 to 0.99626 | -2.08 |
| ff | 61 | 1.00057 | 0.98469 to 1.00196 | 0.98409 to 1.00138 | 0.98390 to 1.00120 | -1.61 |

## Lock transients

The trim step moves the code by 4 LSB toward the middle of the range at 30 us, at 27 C and 1.8 V. The start-up begins with vctrl at zero, and its time is that of the last period more than 2% from the settled frequency. The traces are in `doc/records/trim_step_C.csv` and `doc/records/startup_C.csv`.

| Corner | Step | Time constant (us) | First edge of the start-up (us) | Start-up within 2% (us) |
|---|---|---|---|---|
| tt | 27 to 31 | 2.18 | 10.3 | 15.7 |
| ss | 7 to 11 | 3.67 | 11.7 | 21.7 |
| ff | 61 to 57 | 1.60 | 8.5 | 11.7 |
