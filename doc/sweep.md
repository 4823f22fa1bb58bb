# Transistor-corner sweep

The locked frequency at code 100000, 27 C and 1.8 V, at each transistor corner with the passives held at one corner (`make sweep`: the midcode bench through signoff sim on benches/sweep.toml, the drawn core extracted and the other cells schematic, nominal sample), run on 2026-12-26. The spread is (f(ss) - f(ff)) / f(tt).

| Passives | ss | tt | ff | sf | fs | Spread ss to ff (%) |
|---|---|---|---|---|---|---|
| low | 1.3607 | 1.3165 | 1.2726 | 1.3128 | 1.3211 | 6.69 |
| typical | 0.9875 | 0.9535 | 0.9196 | 0.9507 | 0.9568 | 7.13 |
| high | 0.7799 | 0.7537 | 0.7276 | 0.7514 | 0.7564 | 6.94 |
