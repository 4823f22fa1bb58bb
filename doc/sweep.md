# Transistor-corner sweep

The locked frequency at code 100000, 27 C and 1.8 V, at each transistor corner with the passives held at one corner (`make sweep`: the midcode bench through signoff sim on benches/sweep.toml, the drawn core extracted and the other cells schematic, nominal sample), run on 2026-12-26. The spread is (f(ss) - f(ff)) / f(tt).

| Passives | ss | tt | ff | sf | fs | Spread ss to ff (%) |
|---|---|---|---|---|---|---|
| low | 1.3276 | 1.3282 | 1.3305 | 1.3245 | 1.333 | -0.22 |
| typical | 0.9556 | 0.9553 | 0.9562 | 0.9526 | 0.9586 | -0.06 |
| high | 0.7511 | 0.7509 | 0.7517 | 0.7487 | 0.7536 | -0.08 |
