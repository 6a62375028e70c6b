# Trim table of vtref

Written by `gurvtr trim` from build/gurvtr/trim_table.csv, for the sizes in build/gurvtr/sizes.json. Do not edit it by hand.

Code k selects tap k, whose ratio R2/R1 is (25 + k)/12, so one code is 1/12 of the ratio.
The predicted ratio is the one of least box for Vref = VGS3 + r R1 I3, with VGS3 and R1 I3 from the core deck
of gurvtr size (pair, R1, cascodes, N3 and the PMOS mirror, no mux, start-up or replica) swept from -40 to
125 C in 1 C steps at 1.2, 1.4 and 1.6 V. The zero-TC output is Vref at that ratio at 27 C and 1.4 V.
The silicon column applies the kit's stated res_xhigh_po body drift to every unit, which ngspice leaves out.

## As ngspice simulates the kit

| corner | ratio | code | zero-TC output (V) | output at the code (V) | box at the ratio (%) | box at the code (%) |
|---|---|---|---|---|---|---|
| tt | 3.7246 | 20 | 0.6791 | 0.6808 | 0.967 | 1.036 |
| ss_cold | 3.7948 | 21 | 0.7037 | 0.7063 | 0.906 | 1.008 |
| ff_hot | 3.6358 | 19 | 0.6547 | 0.6568 | 1.049 | 1.136 |
| sf_cold | 3.6214 | 18 | 0.6441 | 0.6415 | 1.054 | 1.136 |
| fs_hot | 3.7695 | 20 | 0.7118 | 0.7105 | 0.983 | 1.023 |

Codes 18 to 21 of 0 to 31.

## With the kit's stated resistor drift

| corner | ratio | code | zero-TC output (V) | output at the code (V) | box at the ratio (%) | box at the code (%) |
|---|---|---|---|---|---|---|
| tt | 2.9720 | 11 | 0.6290 | 0.6309 | 1.256 | 1.337 |
| ss_cold | 2.9947 | 11 | 0.6508 | 0.6511 | 1.234 | 1.248 |
| ff_hot | 2.9317 | 10 | 0.6075 | 0.6065 | 1.296 | 1.334 |
| sf_cold | 2.9116 | 10 | 0.5964 | 0.5968 | 1.311 | 1.326 |
| fs_hot | 2.9951 | 11 | 0.6606 | 0.6609 | 1.270 | 1.283 |

Codes 10 to 11 of 0 to 31.

## Hand check

At tt, equation 13 of the paper, R2/R1 = (VT0 - VGS3)/(n Vt ln K), gives 2.3087 against 3.7246 from the core deck (-38.0 %, limit 45 %).
Its inputs: (VT0 - VGS3)/(n Vt ln K) at 27 C with VT0 0.6308 V and n 1.6080 from build/gurvtr/devices.csv (nfet_01v8_lvt, tt), VGS3 0.4311 V at 27 C and 1.4 V from build/gurvtr/trim/tt/deck.spice, K 8.

## Runs

Each corner's core deck, both columns in one run:

- tt: build/gurvtr/trim/tt/deck.spice
- ss_cold: build/gurvtr/trim/ss_cold/deck.spice
- ff_hot: build/gurvtr/trim/ff_hot/deck.spice
- sf_cold: build/gurvtr/trim/sf_cold/deck.spice
- fs_hot: build/gurvtr/trim/fs_hot/deck.spice
