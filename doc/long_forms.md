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

## code

The short form samples m = 0.5 once into `sitap_core` on ideal lines and holds while every code is set for 6 ns (README, "Coefficient INL"). The two long forms run the whole `sitap` with its own clock generator, registers and decode. `code_registers` samples once and holds for 64 periods while the controller steps the code, one a period. `code_resample` samples anew every period at the next code. `sitap` places its core first, so the three forms draw the same mismatch for the core from one seed, and `make code-forms` runs them at tt on mismatch sample 2, the seed that `signoff` gives its second sample:

```
make code-forms
```

It fails when either long form's INL differs from the short form's by more than 0.05 LSB.

| Form | INL LSB | Worst code | CPU s | Run |
|---|---|---|---|---|
| `code` | 0.0940 | 001101 (+13) | 13 | `make code-forms` at commit ec381b4 |
| `code_registers` | 0.0981 | 101101 (-13) | 393 | the same run |
| `code_resample` | 0.0940 | 101101 (-13) | 457 | the same run |

Both long forms agree with the short form within 0.005 LSB in INL, and every code's deviation from the line agrees within 0.007 LSB (read from the run logs in `build/code_forms`). `signoff` reads 0.0940 LSB for the same sample (`signoff sim signoff/sitap.toml code --samples 3 --schematic` at commit 16dd2d7), so its seed draws the same mismatch. Codes +13 and -13 deviate by 0.094 and -0.094 LSB in the short form, so the worst code changes sign between the forms with a difference of less than 0.001 LSB. The cause of the 0.004 LSB that `code_registers` reads above the others was not studied.
