# Block benches at the crossings: run table

Runs of `bash benches/crossings.sh` started 2026-12-21 02:22 UTC,
each `signoff sim CONFIG BENCH --corner CORNER [--at ...] --samples 0 -j 1` on the schematic.

| case | configuration | corner | conditions |
|---|---|---|---|
| ss_cold | signoff/rislok.toml | ss | --at temp=-40 |
| ff_hot_1v71 | signoff/rislok.toml | ff | --at temp=125 --at vdd=1.71 |
| ss_cold_1v89 | signoff/rislok.toml | ss | --at temp=-40 --at vdd=1.89 |
| ff_res_cap_high | build/crossings/passives.toml | ff_hh | as the corner |
| ss_res_cap_low | build/crossings/passives.toml | ss_ll | as the corner |

| bench | case | row | figure | limit | status | cpu_min | wall (s) |
|---|---|---|---|---|---|---|---|
| phasesync | ss_cold | stop_restart_runt | 94.6014 % | at least 80 | met on the schematic | 4.783 | 289 |
| phasesync | ss_cold | restart_skew | -6.49641 ps | at least -50, at most 50 | met on the schematic | 4.783 | 289 |
| phasesync | ss_cold | divider_restart | 0 cycles | at most 0 | met on the schematic | 4.783 | 289 |
| fea | ss_cold | fea_error | | | not measured: 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench fea exited with 1: cpu_min = 1.418; see build/crossings/runs/fea-ss_cold/spec/fea/ss_temp_-40.0/command.log fea bench failed: scan_b7_full: time step 4.5041e-11 s is 46.6 steps a cycle, not 50 | 1.418 | 87 |
| counter | ss_cold | count_merge | 1 tenths | at most 1 | met on the schematic | 2.806 | 171 |
| dco | ss_cold | dco_low_end | 153.096 MHz | at most 300 | met on the schematic | 1.802 | 110 |
| dco | ss_cold | dco_high_end | 597.301 MHz | at least 600 | missed on the schematic | 1.802 | 110 |
| dco | ss_cold | band_overlap | 2.03996 % | at least 3 | missed on the schematic | 1.802 | 110 |
| dco | ss_cold | fine_step | 0.102297 % | at most 0.12 | met on the schematic | 1.802 | 110 |
| dco | ss_cold | fine_range | 2.26501 % | at least 2.5 | missed on the schematic | 1.802 | 110 |
| lockdet | ss_cold | lock_window | 654.2965 ps | at least 350 | met on the schematic | 1.125 | 70 |
| duty | ss_cold | duty_corners | 49.76231 % | at least 46, at most 54 | met on the schematic | 0.125 | 8 |
| bbpd | ss_cold | phase_offset_corners | -9.828475 ps | at least -40, at most 40 | met on the schematic | 0.105 | 8 |
| phasesync | ff_hot_1v71 | stop_restart_runt | 98.118 % | at least 80 | met on the schematic | 4.771 | 288 |
| phasesync | ff_hot_1v71 | restart_skew | -15.2143 ps | at least -50, at most 50 | met on the schematic | 4.771 | 288 |
| phasesync | ff_hot_1v71 | divider_restart | 0 cycles | at most 0 | met on the schematic | 4.771 | 288 |
| fea | ff_hot_1v71 | fea_error | 0.1437 % | at least -1, at most 1 | met on the schematic | 6.530 | 394 |
| counter | ff_hot_1v71 | count_merge | 3201 tenths | at most 1 | missed on the schematic | 5.636 | 342 |
| dco | ff_hot_1v71 | dco_low_end | 211.559 MHz | at most 300 | met on the schematic | 2.002 | 122 |
| dco | ff_hot_1v71 | dco_high_end | 935.46 MHz | at least 600 | met on the schematic | 2.002 | 122 |
| dco | ff_hot_1v71 | band_overlap | 9.32499 % | at least 3 | met on the schematic | 2.002 | 122 |
| dco | ff_hot_1v71 | fine_step | 0.143419 % | at most 0.12 | missed on the schematic | 2.002 | 122 |
| dco | ff_hot_1v71 | fine_range | 3.06302 % | at least 2.5 | met on the schematic | 2.002 | 122 |
| lockdet | ff_hot_1v71 | lock_window | 490.2345 ps | at least 350 | met on the schematic | 1.560 | 95 |
| duty | ff_hot_1v71 | duty_corners | 51.05413 % | at least 46, at most 54 | met on the schematic | 0.273 | 17 |
| bbpd | ff_hot_1v71 | phase_offset_corners | -0.7475165 ps | at least -40, at most 40 | met on the schematic | 0.108 | 8 |
| counter | ss_cold_1v89 | count_merge | 1 tenths | at most 1 | met on the schematic | 2.884 | 175 |
| dco | ss_cold_1v89 | dco_low_end | 186.097 MHz | at most 300 | met on the schematic | 2.267 | 137 |
| dco | ss_cold_1v89 | dco_high_end | 738.9 MHz | at least 600 | met on the schematic | 2.267 | 137 |
| dco | ss_cold_1v89 | band_overlap | 3.76045 % | at least 3 | met on the schematic | 2.267 | 137 |
| dco | ss_cold_1v89 | fine_step | 0.110207 % | at most 0.12 | met on the schematic | 2.267 | 137 |
| dco | ss_cold_1v89 | fine_range | 2.3915 % | at least 2.5 | missed on the schematic | 2.267 | 137 |
| lockdet | ss_cold_1v89 | lock_window | 507.8125 ps | at least 350 | met on the schematic | 1.569 | 96 |
| duty | ss_cold_1v89 | duty_corners | 49.53635 % | at least 46, at most 54 | met on the schematic | 0.170 | 12 |
| bbpd | ss_cold_1v89 | phase_offset_corners | -7.21652 ps | at least -40, at most 40 | met on the schematic | 0.144 | 10 |
| phasesync | ff_res_cap_high | stop_restart_runt | 93.1339 % | at least 80 | met on the schematic | 9.058 | 547 |
| phasesync | ff_res_cap_high | restart_skew | -4.20061 ps | at least -50, at most 50 | met on the schematic | 9.058 | 547 |
| phasesync | ff_res_cap_high | divider_restart | 0 cycles | at most 0 | met on the schematic | 9.058 | 547 |
| fea | ff_res_cap_high | fea_error | 0.1878 % | at least -1, at most 1 | met on the schematic | 6.560 | 395 |
| counter | ff_res_cap_high | count_merge | 1 tenths | at most 1 | met on the schematic | 3.821 | 232 |
| dco | ff_res_cap_high | dco_low_end | 259.569 MHz | at most 300 | met on the schematic | 2.601 | 158 |
| dco | ff_res_cap_high | dco_high_end | 1099.9 MHz | at least 600 | met on the schematic | 2.601 | 158 |
| dco | ff_res_cap_high | band_overlap | 9.73541 % | at least 3 | met on the schematic | 2.601 | 158 |
| dco | ff_res_cap_high | fine_step | 0.142525 % | at most 0.12 | missed on the schematic | 2.601 | 158 |
| dco | ff_res_cap_high | fine_range | 2.96468 % | at least 2.5 | met on the schematic | 2.601 | 158 |
| lockdet | ff_res_cap_high | lock_window | 396.485 ps | at least 350 | met on the schematic | 2.022 | 123 |
| duty | ff_res_cap_high | duty_corners | 50.59243 % | at least 46, at most 54 | met on the schematic | 0.427 | 27 |
| bbpd | ff_res_cap_high | phase_offset_corners | -7.785515 ps | at least -40, at most 40 | met on the schematic | 0.122 | 9 |
| phasesync | ss_res_cap_low | stop_restart_runt | 97.0499 % | at least 80 | met on the schematic | 4.921 | 298 |
| phasesync | ss_res_cap_low | restart_skew | -9.00097 ps | at least -50, at most 50 | met on the schematic | 4.921 | 298 |
| phasesync | ss_res_cap_low | divider_restart | 0 cycles | at most 0 | met on the schematic | 4.921 | 298 |
| fea | ss_res_cap_low | fea_error | 0.201 % | at least -1, at most 1 | met on the schematic | 5.866 | 354 |
| counter | ss_res_cap_low | count_merge | 1 tenths | at most 1 | met on the schematic | 4.240 | 257 |
| dco | ss_res_cap_low | dco_low_end | 146.515 MHz | at most 300 | met on the schematic | 1.680 | 103 |
| dco | ss_res_cap_low | dco_high_end | 604.123 MHz | at least 600 | met on the schematic | 1.680 | 103 |
| dco | ss_res_cap_low | band_overlap | 4.83274 % | at least 3 | met on the schematic | 1.680 | 103 |
| dco | ss_res_cap_low | fine_step | 0.118836 % | at most 0.12 | met on the schematic | 1.680 | 103 |
| dco | ss_res_cap_low | fine_range | 2.56503 % | at least 2.5 | met on the schematic | 1.680 | 103 |
| lockdet | ss_res_cap_low | lock_window | 658.203 ps | at least 350 | met on the schematic | 1.265 | 77 |
| duty | ss_res_cap_low | duty_corners | 49.84497 % | at least 46, at most 54 | met on the schematic | 0.150 | 11 |
| bbpd | ss_res_cap_low | phase_offset_corners | 2.766485 ps | at least -40, at most 40 | met on the schematic | 0.095 | 7 |
