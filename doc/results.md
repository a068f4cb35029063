# Results

This file is written by `padtab report --run` from the bench data, the models' reports and build/cache of the .ci/run of commit 29d010e. Figures are in %, the worst edge of each train, with the 0.8 D train first. The bound of vpad, vrx, wave and ivddq is 5 %, and the plain figures are for comparison only.

## Figures

| buffer | corner | load | vpad | ivddq | ivddq plain | runts |
|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | vfix0 | 2.02 / 3.37 | 2.37 / 3.87 | 255.45 / 254.21 | 0 / 0 |
| buf_g5v0d10v5 | ff_n40C | vfix1v5 | 1.02 / 2.85 | 2.13 / 3.12 | 196.37 / 240.61 | 0 / 0 |
| buf_g5v0d10v5 | ff_n40C | pkg | 1.93 / 3.33 | 2.15 / 3.85 | 257.80 / 256.41 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | vfix0 | 2.23 / 3.69 | 2.13 / 3.58 | 275.91 / 273.63 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | vfix1v5 | 1.31 / 3.16 | 2.79 / 3.79 | 204.22 / 242.66 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | pkg | 2.17 / 3.69 | 2.15 / 3.57 | 278.09 / 275.74 | 0 / 0 |
| buf_g5v0d10v5 | sf_025C | vfix0 | 2.38 / 3.33 | 2.41 / 3.44 | 280.70 / 280.10 | 0 / 0 |
| buf_g5v0d10v5 | sf_025C | vfix1v5 | 1.55 / 3.31 | 3.11 / 4.35 | 204.05 / 231.19 | 0 / 0 |
| buf_g5v0d10v5 | sf_025C | pkg | 2.31 / 3.38 | 2.44 / 3.45 | 282.60 / 282.20 | 0 / 0 |
| buf_g5v0d10v5 | tt_025C | vfix0 | 2.26 / 3.39 | 2.29 / 3.00 | 277.33 / 315.76 | 0 / 0 |
| buf_g5v0d10v5 | tt_025C | vfix1v5 | 1.41 / 3.21 | 3.05 / 3.80 | 197.13 / 288.40 | 0 / 0 |
| buf_g5v0d10v5 | tt_025C | pkg | 2.20 / 3.40 | 2.31 / 3.02 | 279.36 / 318.10 | 0 / 0 |
| buf_hvt | ff_n40C | vfix0 | 2.26 / 4.30 | 1.37 / 1.93 | 313.03 / 305.00 | 0 / 0 |
| buf_hvt | ff_n40C | vfix1v5 | 1.48 / 2.81 | 1.89 / 3.91 | 260.98 / 312.69 | 0 / 0 |
| buf_hvt | ff_n40C | pkg | 2.16 / 3.98 | 1.37 / 1.92 | 314.15 / 306.63 | 0 / 0 |
| buf_hvt | fs_025C | vfix0 | 1.73 / 3.02 | 0.81 / 2.02 | 332.19 / 310.52 | 0 / 0 |
| buf_hvt | fs_025C | vfix1v5 | 0.94 / 1.69 | 2.27 / 4.03 | 219.42 / 343.83 | 0 / 0 |
| buf_hvt | fs_025C | pkg | 1.62 / 2.81 | 0.73 / 1.94 | 334.93 / 313.90 | 0 / 0 |
| buf_hvt | sf_025C | vfix0 | 2.05 / 3.37 | 0.82 / 1.20 | 326.46 / 314.59 | 0 / 0 |
| buf_hvt | sf_025C | vfix1v5 | 1.05 / 2.05 | 2.60 / 4.16 | 235.69 / 340.76 | 0 / 0 |
| buf_hvt | sf_025C | pkg | 1.92 / 3.10 | 0.83 / 1.20 | 328.02 / 316.78 | 0 / 0 |
| buf_hvt | ss_100C | vfix0 | 2.45 / 3.22 | 0.92 / 1.58 | 321.72 / 316.15 | 0 / 0 |
| buf_hvt | ss_100C | vfix1v5 | 1.86 / 3.47 | 2.90 / 4.20 | 158.57 / 284.31 | 0 / 0 |
| buf_hvt | ss_100C | pkg | 2.31 / 2.99 | 0.91 / 1.59 | 322.98 / 317.89 | 0 / 0 |
| buf_hvt | tt_025C | vfix0 | 1.86 / 3.12 | 0.71 / 1.20 | 329.87 / 314.23 | 0 / 0 |
| buf_hvt | tt_025C | vfix1v5 | 0.97 / 1.82 | 2.40 / 4.12 | 226.84 / 342.94 | 0 / 0 |
| buf_hvt | tt_025C | pkg | 1.74 / 2.87 | 0.72 / 1.16 | 331.87 / 316.92 | 0 / 0 |
| buf_lvt | sf_025C | vfix0 | 1.26 / 2.13 | 2.46 / 2.96 | 260.80 / 259.67 | 0 / 0 |
| buf_lvt | sf_025C | vfix1v5 | 0.81 / 2.37 | 2.77 / 4.13 | 113.05 / 163.70 | 0 / 0 |
| buf_lvt | sf_025C | pkg | 1.20 / 1.95 | 2.47 / 2.88 | 259.31 / 260.13 | 0 / 0 |
| buf_lvt | tt_025C | vfix0 | 1.11 / 2.03 | 2.09 / 2.20 | 265.89 / 255.80 | 0 / 0 |
| buf_lvt | tt_025C | vfix1v5 | 0.94 / 2.29 | 2.53 / 2.76 | 106.45 / 160.15 | 0 / 0 |
| buf_lvt | tt_025C | pkg | 1.03 / 1.85 | 2.10 / 2.06 | 266.94 / 257.76 | 0 / 0 |
| buf_svt | fs_025C | vfix0 | 1.24 / 2.37 | 1.06 / 1.97 | 338.24 / 313.87 | 0 / 0 |
| buf_svt | fs_025C | vfix1v5 | 0.61 / 1.14 | 1.91 / 3.09 | 213.56 / 301.55 | 0 / 0 |
| buf_svt | fs_025C | pkg | 1.14 / 2.16 | 0.92 / 1.87 | 341.01 / 317.70 | 0 / 0 |
| buf_svt | sf_025C | vfix0 | 1.55 / 2.90 | 0.70 / 1.02 | 331.48 / 316.50 | 0 / 0 |
| buf_svt | sf_025C | vfix1v5 | 0.70 / 1.52 | 2.38 / 3.35 | 224.18 / 301.50 | 0 / 0 |
| buf_svt | sf_025C | pkg | 1.44 / 2.64 | 0.71 / 1.01 | 333.26 / 319.16 | 0 / 0 |
| buf_svt | ss_100C | vfix0 | 1.78 / 2.94 | 0.68 / 1.17 | 327.28 / 314.91 | 0 / 0 |
| buf_svt | ss_100C | vfix1v5 | 1.18 / 2.68 | 2.98 / 4.24 | 141.88 / 226.91 | 0 / 0 |
| buf_svt | ss_100C | pkg | 1.71 / 2.66 | 0.69 / 1.13 | 328.75 / 316.91 | 0 / 0 |
| buf_svt | tt_025C | vfix0 | 1.39 / 2.55 | 0.71 / 1.00 | 335.20 / 316.39 | 0 / 0 |
| buf_svt | tt_025C | vfix1v5 | 0.67 / 1.27 | 2.11 / 3.22 | 218.25 / 302.54 | 0 / 0 |
| buf_svt | tt_025C | pkg | 1.28 / 2.32 | 0.64 / 0.99 | 337.40 / 319.56 | 0 / 0 |

On the open line (unterm) edges are timed at the receiver (vrx), and V(PAD) is judged by its largest difference from the reference as a share of VDDQ (wave).

| buffer | corner | vrx | wave | ivddq | ivddq plain | runts |
|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | 0.33 / 0.52 | 1.58 / 2.02 | 4.67 / 4.03 | 251.39 / 224.73 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | 0.86 / 1.21 | 1.17 / 1.62 | 3.32 / 3.93 | 263.16 / 262.03 | 0 / 2 |
| buf_g5v0d10v5 | sf_025C | 0.45 / 0.77 | 1.31 / 1.05 | 4.04 / 3.70 | 261.59 / 263.42 | 0 / 2 |
| buf_g5v0d10v5 | tt_025C | 0.60 / 1.06 | 1.08 / 1.30 | 3.63 / 3.24 | 260.43 / 318.72 | 0 / 2 |
| buf_hvt | ff_n40C | 0.69 / 1.02 | 1.11 / 1.37 | 1.59 / 2.34 | 349.41 / 340.60 | 0 / 6 |
| buf_hvt | fs_025C | 0.29 / 0.56 | 1.54 / 1.56 | 3.30 / 1.95 | 291.26 / 337.05 | 0 / 0 |
| buf_hvt | sf_025C | 0.35 / 0.70 | 1.80 / 1.54 | 1.57 / 1.35 | 293.84 / 330.06 | 0 / 0 |
| buf_hvt | ss_100C | 2.45 / 2.38 | 2.11 / 2.57 | 2.09 / 2.95 | 351.52 / 334.48 | 0 / 4 |
| buf_hvt | tt_025C | 0.32 / 0.62 | 1.66 / 1.36 | 2.24 / 1.36 | 294.02 / 333.75 | 0 / 0 |
| buf_lvt | sf_025C | 0.21 / 0.47 | 1.07 / 0.79 | 2.85 / 3.38 | 287.31 / 265.50 | 0 / 0 |
| buf_lvt | tt_025C | 0.18 / 0.39 | 1.33 / 0.78 | 3.08 / 3.02 | 276.03 / 274.20 | 0 / 0 |
| buf_svt | fs_025C | 0.24 / 0.49 | 1.90 / 1.51 | 2.67 / 2.07 | 294.90 / 349.16 | 0 / 0 |
| buf_svt | sf_025C | 0.25 / 0.72 | 2.10 / 1.67 | 1.62 / 1.20 | 294.69 / 339.71 | 0 / 0 |
| buf_svt | ss_100C | 2.72 / 2.11 | 1.74 / 2.12 | 2.04 / 1.45 | 395.00 / 348.21 | 0 / 2 |
| buf_svt | tt_025C | 0.24 / 0.59 | 1.98 / 1.64 | 2.15 / 1.19 | 295.38 / 344.58 | 0 / 0 |

The overdrive figures are given for the buffer three-stated, driving high and driving low, and the clamp currents are read from the model's clamp tables at the three-stated pad's highest and lowest voltage.

| buffer | corner | wave | ivddq | power clamp (mA) | GND clamp (mA) |
|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | 0.50 / 0.95 / 0.88 | 1.15 / 0.54 / 3.02 | 117.0 | 122.2 |
| buf_g5v0d10v5 | fs_025C | 0.58 / 1.11 / 1.00 | 1.24 / 0.55 / 2.72 | 106.4 | 111.6 |
| buf_g5v0d10v5 | sf_025C | 0.63 / 1.02 / 1.09 | 1.27 / 0.57 / 3.84 | 106.4 | 111.8 |
| buf_g5v0d10v5 | tt_025C | 0.61 / 1.07 / 1.06 | 1.26 / 0.56 / 2.86 | 106.4 | 111.7 |
| buf_hvt | ff_n40C | 0.37 / 0.45 / 0.97 | 0.73 / 0.40 / 2.56 | 63.5 | 60.0 |
| buf_hvt | fs_025C | 0.50 / 0.51 / 0.78 | 0.43 / 0.41 / 1.74 | 53.3 | 51.1 |
| buf_hvt | sf_025C | 0.60 / 0.40 / 0.94 | 0.45 / 0.41 / 2.01 | 53.3 | 51.2 |
| buf_hvt | ss_100C | 0.72 / 0.71 / 0.95 | 0.46 / 0.66 / 2.12 | 44.2 | 42.5 |
| buf_hvt | tt_025C | 0.55 / 0.46 / 0.85 | 0.43 / 0.40 / 1.86 | 53.3 | 51.1 |
| buf_lvt | sf_025C | 0.48 / 0.57 / 0.55 | 0.62 / 0.90 / 1.27 | 51.7 | 51.1 |
| buf_lvt | tt_025C | 0.57 / 0.55 / 0.61 | 0.69 / 0.76 / 1.15 | 51.7 | 51.0 |
| buf_svt | fs_025C | 0.50 / 0.34 / 1.00 | 0.44 / 0.42 / 1.77 | 51.6 | 51.1 |
| buf_svt | sf_025C | 0.59 / 0.45 / 1.20 | 0.43 / 0.41 / 2.54 | 51.5 | 51.2 |
| buf_svt | ss_100C | 0.71 / 0.53 / 1.19 | 0.45 / 0.45 / 1.90 | 43.3 | 42.5 |
| buf_svt | tt_025C | 0.55 / 0.41 / 1.09 | 0.44 / 0.42 / 2.12 | 51.5 | 51.1 |

## Gate timing

Both output gates must settle within 10 % of VDDQ of their final value before the next input edge of the 0.5 D train, a quarter of D after their own input edge. The table gives the gate that settles last of each model, from the start of its input ramp. Every gate, load and direction is in the model's report.txt.

| buffer | corner | D (ps) | limit (ps) | last gate (ps) | gate, load, input |
|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | 974.8 | 243.7 | 170.8 | gp, vfix1v5, rising input |
| buf_g5v0d10v5 | fs_025C | 1087.7 | 271.9 | 228.3 | gp, vfix1v5, rising input |
| buf_g5v0d10v5 | sf_025C | 1062.1 | 265.5 | 206.9 | gn, pkg, falling input |
| buf_g5v0d10v5 | tt_025C | 1077.4 | 269.4 | 215.1 | gp, vfix1v5, rising input |
| buf_hvt | ff_n40C | 914.3 | 228.6 | 209.9 | gn, pkg, falling input |
| buf_hvt | fs_025C | 1019.1 | 254.8 | 185.1 | gn, pkg, falling input |
| buf_hvt | sf_025C | 1030.0 | 257.5 | 231.7 | gn, pkg, falling input |
| buf_hvt | ss_100C | 1137.8 | 284.5 | 261.6 | gn, pkg, falling input |
| buf_hvt | tt_025C | 1024.0 | 256.0 | 207.6 | gn, pkg, falling input |
| buf_lvt | sf_025C | 981.9 | 245.5 | 196.6 | gn, pkg, falling input |
| buf_lvt | tt_025C | 989.6 | 247.4 | 181.2 | gn, pkg, falling input |
| buf_svt | fs_025C | 1022.9 | 255.7 | 195.6 | gn, pkg, falling input |
| buf_svt | sf_025C | 1033.9 | 258.5 | 239.9 | gn, pkg, falling input |
| buf_svt | ss_100C | 1138.7 | 284.7 | 265.9 | gn, pkg, falling input |
| buf_svt | tt_025C | 1026.9 | 256.7 | 216.4 | gn, pkg, falling input |

## Cache

build/cache holds 49.3 MB at the end of the run, with the 15 models above and their fixture checks among its entries.
