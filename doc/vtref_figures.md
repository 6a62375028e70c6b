Written by benches/study/post_layout.py from build/signoff/vtref/spec/values.csv and build/study/restate/schematic_dc.csv and build/study/restate/schematic_box.csv and build/study/restate/schematic_mc.csv and build/study/restate/schematic_psrr.csv and build/study/restate/schematic_startup.csv; do not edit.

| row | where | schematic | extracted | unit | limit | margin | moved by over a tenth of the margin |
|---|---|---|---|---|---|---|---|
| supply_current | tt temp=-40 vdd=1.2 | 0.7645 | 0.7645 | uA | at most 3 | 2.235 |  |
| supply_current | tt temp=-40 vdd=1.6 | 0.7677 | 0.7677 | uA | at most 3 | 2.232 |  |
| supply_current | tt temp=27 vdd=1.2 | 0.9336 | 0.9336 | uA | at most 3 | 2.066 |  |
| supply_current | tt temp=27 vdd=1.6 | 0.9399 | 0.9399 | uA | at most 3 | 2.06 |  |
| supply_current | tt temp=125 vdd=1.2 | 1.211 | 1.218 | uA | at most 3 | 1.782 |  |
| supply_current | tt temp=125 vdd=1.6 | 1.227 | 1.234 | uA | at most 3 | 1.766 |  |
| supply_current | ss_cold temp=-40 vdd=1.2 | 0.6594 | 0.6594 | uA | at most 3 | 2.341 |  |
| supply_current | ss_cold temp=-40 vdd=1.6 | 0.6621 | 0.6621 | uA | at most 3 | 2.338 |  |
| supply_current | ss_cold temp=27 vdd=1.2 | 0.8066 | 0.8066 | uA | at most 3 | 2.193 |  |
| supply_current | ss_cold temp=27 vdd=1.6 | 0.8116 | 0.8116 | uA | at most 3 | 2.188 |  |
| supply_current | ss_cold temp=125 vdd=1.2 | 1.047 | 1.054 | uA | at most 3 | 1.946 |  |
| supply_current | ss_cold temp=125 vdd=1.6 | 1.058 | 1.065 | uA | at most 3 | 1.935 |  |
| supply_current | ff_hot temp=-40 vdd=1.2 | 0.9086 | 0.9086 | uA | at most 3 | 2.091 |  |
| supply_current | ff_hot temp=-40 vdd=1.6 | 0.9124 | 0.9124 | uA | at most 3 | 2.088 |  |
| supply_current | ff_hot temp=27 vdd=1.2 | 1.107 | 1.107 | uA | at most 3 | 1.893 |  |
| supply_current | ff_hot temp=27 vdd=1.6 | 1.115 | 1.115 | uA | at most 3 | 1.885 |  |
| supply_current | ff_hot temp=125 vdd=1.2 | 1.435 | 1.442 | uA | at most 3 | 1.558 |  |
| supply_current | ff_hot temp=125 vdd=1.6 | 1.457 | 1.464 | uA | at most 3 | 1.536 |  |
| supply_current | sf_cold temp=-40 vdd=1.2 | 0.9095 | 0.9095 | uA | at most 3 | 2.091 |  |
| supply_current | sf_cold temp=-40 vdd=1.6 | 0.9129 | 0.9128 | uA | at most 3 | 2.087 |  |
| supply_current | sf_cold temp=27 vdd=1.2 | 1.107 | 1.107 | uA | at most 3 | 1.893 |  |
| supply_current | sf_cold temp=27 vdd=1.6 | 1.112 | 1.112 | uA | at most 3 | 1.888 |  |
| supply_current | sf_cold temp=125 vdd=1.2 | 1.434 | 1.441 | uA | at most 3 | 1.559 |  |
| supply_current | sf_cold temp=125 vdd=1.6 | 1.447 | 1.454 | uA | at most 3 | 1.546 |  |
| supply_current | fs_hot temp=-40 vdd=1.2 | 0.6589 | 0.6589 | uA | at most 3 | 2.341 |  |
| supply_current | fs_hot temp=-40 vdd=1.6 | 0.6623 | 0.6623 | uA | at most 3 | 2.338 |  |
| supply_current | fs_hot temp=27 vdd=1.2 | 0.8067 | 0.8067 | uA | at most 3 | 2.193 |  |
| supply_current | fs_hot temp=27 vdd=1.6 | 0.8147 | 0.8147 | uA | at most 3 | 2.185 |  |
| supply_current | fs_hot temp=125 vdd=1.2 | 1.05 | 1.058 | uA | at most 3 | 1.942 |  |
| supply_current | fs_hot temp=125 vdd=1.6 | 1.071 | 1.078 | uA | at most 3 | 1.922 |  |
| box_variation | tt | 1.042 | 1.095 | % | at most 1.5 | 0.405 | yes |
| box_variation | ss_cold | 0.9854 | 1.032 | % | at most 1.5 | 0.4679 |  |
| box_variation | ff_hot | 1.132 | 1.132 | % | at most 1.5 | 0.3682 |  |
| box_variation | sf_cold | 1.142 | 1.142 | % | at most 1.5 | 0.358 |  |
| box_variation | fs_hot | 1.03 | 1.08 | % | at most 1.5 | 0.4199 | yes |
| ratio_agreement | tt | 0.3048 | 0.6952 | steps | at most 1 | 0.3048 | yes |
| ratio_agreement | ss_cold | 0.4624 | 0.5376 | steps | at most 1 | 0.4624 | yes |
| ratio_agreement | ff_hot | 0.6296 | 0.6296 | steps | at most 1 | 0.3704 |  |
| ratio_agreement | sf_cold | 0.4568 | 0.4568 | steps | at most 1 | 0.5432 |  |
| ratio_agreement | fs_hot | 0.234 | 0.234 | steps | at most 1 | 0.766 |  |
| mismatch_sigma | tt, sigma/mean of 40 samples | 0.01485 | 0.01366 |  | at most 0.02 | 0.006341 | yes |
| psrr_1khz | tt temp=-40 vdd=1.2 | 51.06 | 47.96 | dB | at least 40 | 7.962 | yes |
| psrr_1khz | tt temp=-40 vdd=1.6 | 53.13 | 49.01 | dB | at least 40 | 9.011 | yes |
| psrr_1khz | tt temp=27 vdd=1.2 | 51.3 | 47.97 | dB | at least 40 | 7.974 | yes |
| psrr_1khz | tt temp=27 vdd=1.6 | 53.97 | 49.23 | dB | at least 40 | 9.23 | yes |
| psrr_1khz | tt temp=125 vdd=1.2 | 44.94 | 43.6 | dB | at least 40 | 3.596 | yes |
| psrr_1khz | tt temp=125 vdd=1.6 | 53.64 | 48.99 | dB | at least 40 | 8.992 | yes |
| psrr_1khz | ss_cold temp=-40 vdd=1.2 | 51.09 | 47.25 | dB | at least 40 | 7.25 | yes |
| psrr_1khz | ss_cold temp=-40 vdd=1.6 | 53.3 | 48.24 | dB | at least 40 | 8.239 | yes |
| psrr_1khz | ss_cold temp=27 vdd=1.2 | 51.22 | 47.19 | dB | at least 40 | 7.193 | yes |
| psrr_1khz | ss_cold temp=27 vdd=1.6 | 53.96 | 48.33 | dB | at least 40 | 8.334 | yes |
| psrr_1khz | ss_cold temp=125 vdd=1.2 | 45.03 | 43.31 | dB | at least 40 | 3.311 | yes |
| psrr_1khz | ss_cold temp=125 vdd=1.6 | 53.69 | 48.1 | dB | at least 40 | 8.101 | yes |
| psrr_1khz | ff_hot temp=-40 vdd=1.2 | 50.92 | 48.58 | dB | at least 40 | 8.579 | yes |
| psrr_1khz | ff_hot temp=-40 vdd=1.6 | 52.9 | 49.75 | dB | at least 40 | 9.752 | yes |
| psrr_1khz | ff_hot temp=27 vdd=1.2 | 51.2 | 48.67 | dB | at least 40 | 8.665 | yes |
| psrr_1khz | ff_hot temp=27 vdd=1.6 | 53.89 | 50.14 | dB | at least 40 | 10.14 | yes |
| psrr_1khz | ff_hot temp=125 vdd=1.2 | 44.03 | 43.12 | dB | at least 40 | 3.12 | yes |
| psrr_1khz | ff_hot temp=125 vdd=1.6 | 53.57 | 49.9 | dB | at least 40 | 9.902 | yes |
| psrr_1khz | sf_cold temp=-40 vdd=1.2 | 50.42 | 47.98 | dB | at least 40 | 7.981 | yes |
| psrr_1khz | sf_cold temp=-40 vdd=1.6 | 53.28 | 49.81 | dB | at least 40 | 9.806 | yes |
| psrr_1khz | sf_cold temp=27 vdd=1.2 | 51.42 | 48.64 | dB | at least 40 | 8.639 | yes |
| psrr_1khz | sf_cold temp=27 vdd=1.6 | 54.18 | 50.14 | dB | at least 40 | 10.14 | yes |
| psrr_1khz | sf_cold temp=125 vdd=1.2 | 47.29 | 45.69 | dB | at least 40 | 5.694 | yes |
| psrr_1khz | sf_cold temp=125 vdd=1.6 | 53.87 | 49.87 | dB | at least 40 | 9.873 | yes |
| psrr_1khz | fs_hot temp=-40 vdd=1.2 | 50.68 | 47.26 | dB | at least 40 | 7.255 | yes |
| psrr_1khz | fs_hot temp=-40 vdd=1.6 | 52.91 | 48.25 | dB | at least 40 | 8.255 | yes |
| psrr_1khz | fs_hot temp=27 vdd=1.2 | 50.24 | 46.94 | dB | at least 40 | 6.94 | yes |
| psrr_1khz | fs_hot temp=27 vdd=1.6 | 53.72 | 48.43 | dB | at least 40 | 8.435 | yes |
| psrr_1khz | fs_hot temp=125 vdd=1.2 | 40.04 | 39.16 | dB | at least 40 | -0.8412 | yes |
| psrr_1khz | fs_hot temp=125 vdd=1.6 | 53.42 | 48.24 | dB | at least 40 | 8.24 | yes |
| startup_time | tt temp=-40 | 21.58 | 25.54 | us | at most 200 | 174.5 |  |
| startup_time | tt temp=125 | 19.68 | 23.05 | us | at most 200 | 176.9 |  |
| startup_time | ss_cold temp=-40 | 33.6 | 57.12 | us | at most 200 | 142.9 | yes |
| startup_time | ss_cold temp=125 | 22.63 | 26.44 | us | at most 200 | 173.6 |  |
| startup_time | ff_hot temp=-40 | 19.01 | 21.16 | us | at most 200 | 178.8 |  |
| startup_time | ff_hot temp=125 | 17.57 | 14.32 | us | at most 200 | 185.7 |  |
| startup_time | sf_cold temp=-40 | 33.93 | 64.34 | us | at most 200 | 135.7 | yes |
| startup_time | sf_cold temp=125 | 19.82 | 22.86 | us | at most 200 | 177.1 |  |
| startup_time | fs_hot temp=-40 | 21.55 | 24.16 | us | at most 200 | 175.8 |  |
| startup_time | fs_hot temp=125 | 20.57 | 19.57 | us | at most 200 | 180.4 |  |
| area | the bounding box of vtref |  | 1.706e+04 | um2 | at most 40000 | 2.294e+04 |  |
