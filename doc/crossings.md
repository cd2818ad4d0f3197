# Block benches at the crossings: run table

Runs of `bash benches/crossings.sh` started 2026-12-22 01:57 UTC,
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
| phasesync | ss_cold | stop_restart_runt | 92.5513 % | at least 80 | met on the schematic | 7.579 | 456 |
| phasesync | ss_cold | restart_skew | 11.4942 ps | at least -50, at most 50 | met on the schematic | 7.579 | 456 |
| phasesync | ss_cold | divider_restart | 0 cycles | at most 0 | met on the schematic | 7.579 | 456 |
| phasesync | ss_cold | restart_code | -0.00116013 % | at least -0.1, at most 0.1 | met on the schematic | 7.579 | 456 |
| fea | ss_cold | fea_error | 0.1632 % | at least -1, at most 1 | met on the schematic | 4.663 | 281 |
| fea | ss_cold | replica_settle | 6.125 ns | at most 40 | met on the schematic | 4.663 | 281 |
| counter | ss_cold | count_merge | 1 tenths | at most 1 | met on the schematic | 1.593 | 97 |
| dco | ss_cold | dco_low_end | 159.445 MHz | at most 300 | met on the schematic | 1.837 | 111 |
| dco | ss_cold | dco_high_end | 704.634 MHz | at least 600 | met on the schematic | 1.837 | 111 |
| dco | ss_cold | band_overlap | 6.78954 % | at least 3 | met on the schematic | 1.837 | 111 |
| dco | ss_cold | code_step | 3.4343 ps | at most 3 | missed on the schematic | 1.837 | 111 |
| dco | ss_cold | fine_step | 0.122428 % | at most 0.12 | missed on the schematic | 1.837 | 111 |
| dco | ss_cold | fine_range | 2.62425 % | at least 2.5 | met on the schematic | 1.837 | 111 |
| dco | ss_cold | restart_drift | 0.0185858 % | at least -0.05, at most 0.05 | met on the schematic | 1.837 | 111 |
| lockdet | ss_cold | lock_window | 654.2965 ps | at least 350 | met on the schematic | 2.089 | 126 |
| lockdet | ss_cold | near_window | 92.77385 ps | at least 50, at most 175 | met on the schematic | 2.089 | 126 |
| duty | ss_cold | duty_corners | 49.94856 % | at least 46, at most 54 | met on the schematic | 0.095 | 6 |
| bbpd | ss_cold | phase_offset_corners | -12.7335 ps | at least -40, at most 40 | met on the schematic | 0.823 | 51 |
| phasesync | ff_hot_1v71 | stop_restart_runt | 98.1676 % | at least 80 | met on the schematic | 7.058 | 426 |
| phasesync | ff_hot_1v71 | restart_skew | 13.0834 ps | at least -50, at most 50 | met on the schematic | 7.058 | 426 |
| phasesync | ff_hot_1v71 | divider_restart | 0 cycles | at most 0 | met on the schematic | 7.058 | 426 |
| phasesync | ff_hot_1v71 | restart_code | 0.00119105 % | at least -0.1, at most 0.1 | met on the schematic | 7.058 | 426 |
| fea | ff_hot_1v71 | fea_error | -0.1504 % | at least -1, at most 1 | met on the schematic | 5.481 | 330 |
| fea | ff_hot_1v71 | replica_settle | 6.004 ns | at most 40 | met on the schematic | 5.481 | 330 |
| counter | ff_hot_1v71 | count_merge | 1 tenths | at most 1 | met on the schematic | 2.361 | 144 |
| dco | ff_hot_1v71 | dco_low_end | 214.1 MHz | at most 300 | met on the schematic | 1.650 | 100 |
| dco | ff_hot_1v71 | dco_high_end | 1053.01 MHz | at least 600 | met on the schematic | 1.650 | 100 |
| dco | ff_hot_1v71 | band_overlap | 6.88541 % | at least 3 | met on the schematic | 1.650 | 100 |
| dco | ff_hot_1v71 | code_step | 0.2355 ps | at most 3 | met on the schematic | 1.650 | 100 |
| dco | ff_hot_1v71 | fine_step | 0.140453 % | at most 0.12 | missed on the schematic | 1.650 | 100 |
| dco | ff_hot_1v71 | fine_range | 2.67447 % | at least 2.5 | met on the schematic | 1.650 | 100 |
| dco | ff_hot_1v71 | restart_drift | 0.0332857 % | at least -0.05, at most 0.05 | met on the schematic | 1.650 | 100 |
| lockdet | ff_hot_1v71 | lock_window | 490.2345 ps | at least 350 | met on the schematic | 1.716 | 104 |
| lockdet | ff_hot_1v71 | near_window | 82.03125 ps | at least 50, at most 175 | met on the schematic | 1.716 | 104 |
| duty | ff_hot_1v71 | duty_corners | 51.11268 % | at least 46, at most 54 | met on the schematic | 0.118 | 8 |
| bbpd | ff_hot_1v71 | phase_offset_corners | -1.871515 ps | at least -40, at most 40 | met on the schematic | 0.551 | 33 |
| counter | ss_cold_1v89 | count_merge | 1 tenths | at most 1 | met on the schematic | 2.516 | 153 |
| dco | ss_cold_1v89 | dco_low_end | 192.681 MHz | at most 300 | met on the schematic | 2.039 | 123 |
| dco | ss_cold_1v89 | dco_high_end | 874.305 MHz | at least 600 | met on the schematic | 2.039 | 123 |
| dco | ss_cold_1v89 | band_overlap | 7.88727 % | at least 3 | met on the schematic | 2.039 | 123 |
| dco | ss_cold_1v89 | code_step | 2.492 ps | at most 3 | met on the schematic | 2.039 | 123 |
| dco | ss_cold_1v89 | fine_step | 0.129621 % | at most 0.12 | missed on the schematic | 2.039 | 123 |
| dco | ss_cold_1v89 | fine_range | 2.72485 % | at least 2.5 | met on the schematic | 2.039 | 123 |
| dco | ss_cold_1v89 | restart_drift | 0.0208723 % | at least -0.05, at most 0.05 | met on the schematic | 2.039 | 123 |
| lockdet | ss_cold_1v89 | lock_window | 507.8125 ps | at least 350 | met on the schematic | 2.184 | 132 |
| lockdet | ss_cold_1v89 | near_window | 60.5469 ps | at least 50, at most 175 | met on the schematic | 2.184 | 132 |
| duty | ss_cold_1v89 | duty_corners | 49.70479 % | at least 46, at most 54 | met on the schematic | 0.103 | 7 |
| bbpd | ss_cold_1v89 | phase_offset_corners | -8.964515 ps | at least -40, at most 40 | met on the schematic | 0.593 | 36 |
| phasesync | ff_res_cap_high | stop_restart_runt | 91.5861 % | at least 80 | met on the schematic | 12.524 | 753 |
| phasesync | ff_res_cap_high | restart_skew | 12.0618 ps | at least -50, at most 50 | met on the schematic | 12.524 | 753 |
| phasesync | ff_res_cap_high | divider_restart | 0 cycles | at most 0 | met on the schematic | 12.524 | 753 |
| phasesync | ff_res_cap_high | restart_code | -0.00453848 % | at least -0.1, at most 0.1 | met on the schematic | 12.524 | 753 |
| fea | ff_res_cap_high | fea_error | -0.2097 % | at least -1, at most 1 | met on the schematic | 5.761 | 346 |
| fea | ff_res_cap_high | replica_settle | 4.75 ns | at most 40 | met on the schematic | 5.761 | 346 |
| counter | ff_res_cap_high | count_merge | 1 tenths | at most 1 | met on the schematic | 2.046 | 124 |
| dco | ff_res_cap_high | dco_low_end | 268.36 MHz | at most 300 | met on the schematic | 3.367 | 203 |
| dco | ff_res_cap_high | dco_high_end | 1236.01 MHz | at least 600 | met on the schematic | 3.367 | 203 |
| dco | ff_res_cap_high | band_overlap | 8.38616 % | at least 3 | met on the schematic | 3.367 | 203 |
| dco | ff_res_cap_high | code_step | 2.0003 ps | at most 3 | met on the schematic | 3.367 | 203 |
| dco | ff_res_cap_high | fine_step | 0.135763 % | at most 0.12 | missed on the schematic | 3.367 | 203 |
| dco | ff_res_cap_high | fine_range | 2.78953 % | at least 2.5 | met on the schematic | 3.367 | 203 |
| dco | ff_res_cap_high | restart_drift | 0.0191514 % | at least -0.05, at most 0.05 | met on the schematic | 3.367 | 203 |
| lockdet | ff_res_cap_high | lock_window | 396.485 ps | at least 350 | met on the schematic | 2.371 | 144 |
| lockdet | ff_res_cap_high | near_window | 60.54685 ps | at least 50, at most 175 | met on the schematic | 2.371 | 144 |
| duty | ff_res_cap_high | duty_corners | 50.73211 % | at least 46, at most 54 | met on the schematic | 0.226 | 15 |
| bbpd | ff_res_cap_high | phase_offset_corners | -8.741485 ps | at least -40, at most 40 | met on the schematic | 0.763 | 47 |
| phasesync | ss_res_cap_low | stop_restart_runt | 98.2907 % | at least 80 | met on the schematic | 7.286 | 439 |
| phasesync | ss_res_cap_low | restart_skew | 14.0967 ps | at least -50, at most 50 | met on the schematic | 7.286 | 439 |
| phasesync | ss_res_cap_low | divider_restart | 0 cycles | at most 0 | met on the schematic | 7.286 | 439 |
| phasesync | ss_res_cap_low | restart_code | -0.0021911 % | at least -0.1, at most 0.1 | met on the schematic | 7.286 | 439 |
| fea | ss_res_cap_low | fea_error | 0.1543 % | at least -1, at most 1 | met on the schematic | 5.101 | 307 |
| fea | ss_res_cap_low | replica_settle | 8.962 ns | at most 40 | met on the schematic | 5.101 | 307 |
| counter | ss_res_cap_low | count_merge | 1 tenths | at most 1 | met on the schematic | 2.027 | 123 |
| dco | ss_res_cap_low | dco_low_end | 147.577 MHz | at most 300 | met on the schematic | 2.040 | 123 |
| dco | ss_res_cap_low | dco_high_end | 712.694 MHz | at least 600 | met on the schematic | 2.040 | 123 |
| dco | ss_res_cap_low | band_overlap | 6.79409 % | at least 3 | met on the schematic | 2.040 | 123 |
| dco | ss_res_cap_low | code_step | 0.2649 ps | at most 3 | met on the schematic | 2.040 | 123 |
| dco | ss_res_cap_low | fine_step | 0.135616 % | at most 0.12 | missed on the schematic | 2.040 | 123 |
| dco | ss_res_cap_low | fine_range | 2.56962 % | at least 2.5 | met on the schematic | 2.040 | 123 |
| dco | ss_res_cap_low | restart_drift | 0.0280741 % | at least -0.05, at most 0.05 | met on the schematic | 2.040 | 123 |
| lockdet | ss_res_cap_low | lock_window | 658.203 ps | at least 350 | met on the schematic | 1.957 | 118 |
| lockdet | ss_res_cap_low | near_window | 107.4224 ps | at least 50, at most 175 | met on the schematic | 1.957 | 118 |
| duty | ss_res_cap_low | duty_corners | 49.77269 % | at least 46, at most 54 | met on the schematic | 0.085 | 6 |
| bbpd | ss_res_cap_low | phase_offset_corners | 1.342515 ps | at least -40, at most 40 | met on the schematic | 0.627 | 38 |
