# Results

This file is written by `padtab report --run` from the bench data, the models' reports and build/cache of the clean-clone .ci/run of commit 81aef88 on two cores. Figures are in %, the worst edge of each train, with the 0.8 D train first. The bound of vpad and ivddq is 5 %, and the plain figures are for comparison only.

## Figures

| buffer | corner | load | vpad | ivddq | ivddq plain | runts |
|---|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | vfix0 | 2.02 / 3.37 | 2.37 / 3.87 | 255.45 / 254.20 | 0 / 0 |
| buf_g5v0d10v5 | ff_n40C | vfix1v5 | 1.02 / 2.85 | 2.13 / 3.12 | 196.35 / 240.62 | 0 / 0 |
| buf_g5v0d10v5 | ff_n40C | pkg | 1.94 / 3.33 | 2.16 / 3.84 | 257.80 / 256.55 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | vfix0 | 2.23 / 3.69 | 2.11 / 3.58 | 273.43 / 273.40 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | vfix1v5 | 1.31 / 3.15 | 2.78 / 3.78 | 201.52 / 242.67 | 0 / 0 |
| buf_g5v0d10v5 | fs_025C | pkg | 2.17 / 3.69 | 2.14 / 3.57 | 275.59 / 275.61 | 0 / 0 |
| buf_g5v0d10v5 | sf_025C | vfix0 | 2.38 / 3.33 | 2.44 / 3.44 | 280.74 / 280.66 | 0 / 0 |
| buf_g5v0d10v5 | sf_025C | vfix1v5 | 1.54 / 3.31 | 3.16 / 4.35 | 202.50 / 256.14 | 0 / 0 |
| buf_g5v0d10v5 | sf_025C | pkg | 2.31 / 3.38 | 2.46 / 3.45 | 282.64 / 282.63 | 0 / 0 |
| buf_g5v0d10v5 | tt_025C | vfix0 | 2.26 / 3.39 | 2.23 / 2.91 | 277.14 / 276.71 | 0 / 0 |
| buf_g5v0d10v5 | tt_025C | vfix1v5 | 1.41 / 3.21 | 2.96 / 3.70 | 198.55 / 238.79 | 0 / 0 |
| buf_g5v0d10v5 | tt_025C | pkg | 2.20 / 3.40 | 2.26 / 2.94 | 279.17 / 278.82 | 0 / 0 |
| buf_hvt | ff_n40C | vfix0 | 2.26 / 4.30 | 1.37 / 1.91 | 313.03 / 305.00 | 0 / 0 |
| buf_hvt | ff_n40C | vfix1v5 | 1.48 / 2.81 | 1.89 / 3.91 | 261.19 / 312.70 | 0 / 0 |
| buf_hvt | ff_n40C | pkg | 2.16 / 3.98 | 1.37 / 1.90 | 314.15 / 306.63 | 0 / 0 |
| buf_hvt | fs_025C | vfix0 | 1.72 / 3.02 | 0.80 / 2.03 | 332.19 / 310.52 | 0 / 0 |
| buf_hvt | fs_025C | vfix1v5 | 0.94 / 1.68 | 2.28 / 4.03 | 219.40 / 343.85 | 0 / 0 |
| buf_hvt | fs_025C | pkg | 1.61 / 2.81 | 0.73 / 1.94 | 334.93 / 313.90 | 0 / 0 |
| buf_hvt | sf_025C | vfix0 | 2.05 / 3.37 | 0.82 / 1.20 | 326.46 / 314.59 | 0 / 0 |
| buf_hvt | sf_025C | vfix1v5 | 1.04 / 2.05 | 2.62 / 4.16 | 235.87 / 340.76 | 0 / 0 |
| buf_hvt | sf_025C | pkg | 1.92 / 3.10 | 0.83 / 1.20 | 328.02 / 316.78 | 0 / 0 |
| buf_hvt | ss_100C | vfix0 | 2.44 / 3.21 | 0.92 / 1.58 | 321.72 / 316.15 | 0 / 0 |
| buf_hvt | ss_100C | vfix1v5 | 1.86 / 3.48 | 3.01 / 4.20 | 158.47 / 284.36 | 0 / 0 |
| buf_hvt | ss_100C | pkg | 2.30 / 2.98 | 0.91 / 1.59 | 322.98 / 317.89 | 0 / 0 |
| buf_hvt | tt_025C | vfix0 | 1.86 / 3.12 | 0.70 / 1.20 | 329.87 / 314.23 | 0 / 0 |
| buf_hvt | tt_025C | vfix1v5 | 0.97 / 1.82 | 2.40 / 4.12 | 226.85 / 342.91 | 0 / 0 |
| buf_hvt | tt_025C | pkg | 1.74 / 2.87 | 0.72 / 1.16 | 331.88 / 316.92 | 0 / 0 |
| buf_lvt | fs_025C | vfix0 | 0.95 / 2.11 | 1.75 / 4.23 | 269.23 / 257.40 | 0 / 0 |
| buf_lvt | fs_025C | vfix1v5 | 1.22 / 2.77 | 2.15 / 2.63 | 102.58 / 155.75 | 0 / 0 |
| buf_lvt | fs_025C | pkg | 0.84 / 1.92 | 1.67 / 3.87 | 270.22 / 260.35 | 0 / 0 |
| buf_lvt | sf_025C | vfix0 | 1.27 / 2.14 | 2.46 / 2.96 | 258.93 / 259.67 | 0 / 0 |
| buf_lvt | sf_025C | vfix1v5 | 0.80 / 2.37 | 2.77 / 4.13 | 112.87 / 163.81 | 0 / 0 |
| buf_lvt | sf_025C | pkg | 1.20 / 1.96 | 2.47 / 2.88 | 259.31 / 260.13 | 0 / 0 |
| buf_lvt | tt_025C | vfix0 | 1.11 / 2.02 | 2.09 / 2.21 | 265.90 / 255.81 | 0 / 0 |
| buf_lvt | tt_025C | vfix1v5 | 0.95 / 2.30 | 2.52 / 2.77 | 106.39 / 160.05 | 0 / 0 |
| buf_lvt | tt_025C | pkg | 1.03 / 1.85 | 2.10 / 2.07 | 266.95 / 257.77 | 0 / 0 |
| buf_svt | ff_n40C | vfix0 | 1.07 / 2.13 | 1.11 / 1.45 | 340.75 / 312.09 | 0 / 0 |
| buf_svt | ff_n40C | vfix1v5 | 0.79 / 1.62 | 1.96 / 2.61 | 265.53 / 359.35 | 0 / 0 |
| buf_svt | ff_n40C | pkg | 0.93 / 1.92 | 1.00 / 1.45 | 344.06 / 317.28 | 0 / 0 |
| buf_svt | fs_025C | vfix0 | 1.24 / 2.38 | 1.05 / 1.97 | 338.23 / 313.86 | 0 / 0 |
| buf_svt | fs_025C | vfix1v5 | 0.61 / 1.15 | 1.92 / 3.10 | 213.49 / 301.50 | 0 / 0 |
| buf_svt | fs_025C | pkg | 1.14 / 2.16 | 0.92 / 1.86 | 341.01 / 317.69 | 0 / 0 |
| buf_svt | sf_025C | vfix0 | 1.55 / 2.90 | 0.70 / 1.02 | 331.48 / 316.49 | 0 / 0 |
| buf_svt | sf_025C | vfix1v5 | 0.70 / 1.52 | 2.38 / 3.35 | 224.03 / 301.63 | 0 / 0 |
| buf_svt | sf_025C | pkg | 1.44 / 2.64 | 0.71 / 1.01 | 333.26 / 319.15 | 0 / 0 |
| buf_svt | ss_100C | vfix0 | 1.77 / 2.93 | 0.68 / 1.13 | 327.28 / 314.90 | 0 / 0 |
| buf_svt | ss_100C | vfix1v5 | 1.18 / 2.68 | 2.97 / 4.24 | 141.94 / 226.96 | 0 / 0 |
| buf_svt | ss_100C | pkg | 1.70 / 2.65 | 0.69 / 1.10 | 328.75 / 316.90 | 0 / 0 |
| buf_svt | tt_025C | vfix0 | 1.39 / 2.55 | 0.73 / 1.00 | 335.18 / 316.39 | 0 / 0 |
| buf_svt | tt_025C | vfix1v5 | 0.67 / 1.27 | 2.11 / 3.23 | 218.38 / 302.54 | 0 / 0 |
| buf_svt | tt_025C | pkg | 1.28 / 2.32 | 0.66 / 1.00 | 337.39 / 319.56 | 0 / 0 |

## Gate timing

Both output gates must settle within 10 % of VDDQ of their final value before the next input edge of the 0.5 D train, a quarter of D after their own input edge. The table gives the gate that settles last of each model, from the start of its input ramp. Every gate, load and direction is in the model's report.txt.

| buffer | corner | D (ps) | limit (ps) | last gate (ps) | gate, load, input |
|---|---|---|---|---|---|
| buf_g5v0d10v5 | ff_n40C | 974.8 | 243.7 | 170.8 | gp, vfix1v5, rising input |
| buf_g5v0d10v5 | fs_025C | 1087.8 | 272.0 | 228.3 | gp, vfix1v5, rising input |
| buf_g5v0d10v5 | sf_025C | 1062.2 | 265.5 | 206.9 | gn, pkg, falling input |
| buf_g5v0d10v5 | tt_025C | 1077.5 | 269.4 | 215.1 | gp, vfix1v5, rising input |
| buf_hvt | ff_n40C | 914.3 | 228.6 | 209.9 | gn, pkg, falling input |
| buf_hvt | fs_025C | 1019.1 | 254.8 | 185.0 | gn, pkg, falling input |
| buf_hvt | sf_025C | 1030.0 | 257.5 | 231.7 | gn, pkg, falling input |
| buf_hvt | ss_100C | 1137.8 | 284.5 | 261.6 | gn, pkg, falling input |
| buf_hvt | tt_025C | 1024.0 | 256.0 | 207.6 | gn, pkg, falling input |
| buf_lvt | fs_025C | 1004.9 | 251.2 | 174.2 | gn, pkg, falling input |
| buf_lvt | sf_025C | 982.0 | 245.5 | 196.6 | gn, pkg, falling input |
| buf_lvt | tt_025C | 989.6 | 247.4 | 181.2 | gn, pkg, falling input |
| buf_svt | ff_n40C | 859.0 | 214.7 | 178.7 | gn, pkg, falling input |
| buf_svt | fs_025C | 1022.9 | 255.7 | 195.6 | gn, pkg, falling input |
| buf_svt | sf_025C | 1034.0 | 258.5 | 239.9 | gn, pkg, falling input |
| buf_svt | ss_100C | 1138.7 | 284.7 | 265.9 | gn, pkg, falling input |
| buf_svt | tt_025C | 1027.0 | 256.7 | 216.4 | gn, pkg, falling input |

## Cache

build/cache holds 56.1 MB at the end of the run, with the 17 models above and their fixture checks among its entries.
