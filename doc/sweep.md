# Transistor-corner sweep

The locked frequency at code 100000, 27 C and 1.8 V, at each transistor corner with the passives held at one corner (`make sweep`: the midcode bench through signoff sim on benches/sweep.toml, the drawn core extracted and the other cells schematic, nominal sample), run on 2026-12-26. The spread is (f(ss) - f(ff)) / f(tt).

| Passives | ss | tt | ff | sf | fs | Spread ss to ff (%) |
|---|---|---|---|---|---|---|
| low | 1.3915 | 1.3289 | 1.2664 | 1.3252 | 1.3336 | 9.41 |
| typical | 1.0028 | 0.9552 | 0.9075 | 0.9524 | 0.9585 | 9.98 |
| high | 0.7875 | 0.751 | 0.7146 | 0.7487 | 0.7537 | 9.71 |
