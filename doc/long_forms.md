# Long forms of the benches

The benches that `signoff` runs are short forms, kept short for CI. Each long form below was run once outside CI, on the schematic of `sitap`, to show that its short form reads the same figure.

## fft

The short form samples a coherent sine of m = 0.5 with 7 cycles in 32 held samples. The long form `fft_long` takes 15 cycles in 64 held samples, which puts the input at 900 kHz against 840 kHz and spreads the harmonics over twice as many bins. Both are written by `make decks` (the command below writes its own copies into `build/long`), and `dibtap/measure.py` computes the THD from the 2nd to the 10th harmonic of each.

You run the long form with:

```
PYTHONPATH=. OMP_NUM_THREADS=1 .venv/bin/python -m dibtap.benches spec/tap.toml build/sizing/tap.json build/long fft_long tt
```

| Form | Samples | Cycles | THD dB | SNDR dB | Run |
|---|---|---|---|---|---|
| `fft` | 32 | 7 | -70.54 | 69.99 | `signoff run` at commit 7a2a76d, tt |
| `fft_long` | 64 | 15 | -70.32 | 69.82 | the command above at commit 7a2a76d, tt, 920 s of CPU |

The two agree within 0.3 dB, so a THD figure off by a factor of 2 (6 dB) or computed from the wrong bins would show.
