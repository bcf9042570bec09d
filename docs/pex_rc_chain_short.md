## chain: paired against nominal RC extraction

Run: `python -m kerf.pexreport --rc-table --block chain --short --jobs 6`, 2026-12-17.

Figures: the CI short form (`short:` corners, sweeps and Monte Carlo seeds), the extracted view (reduced). Wall time 510 s on this machine (cached runs count 0).

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| idd_total_ma | tt | ngspice() | <= 45 mA | 34.801 | 34.801 | one run | pass | pass |
| idd_total_ma | ss | ngspice(hrhc) | <= 45 mA | 29.194 | 28.721 | -0.474 | pass | pass |
| idd_total_ma | ff | ngspice(lrlc) | <= 45 mA | 40.653 | 41.017 | +0.364 | pass | pass |
| conv_gain_db | tt | ngspice() | >= 12 dB | -8.359 | -8.359 | one run | FAIL | FAIL |
| conv_gain_db | ss | ngspice(hrhc) | >= 12 dB | -15.309 | -19.642 | -4.333 | FAIL | FAIL |
| conv_gain_db | ff | ngspice(lrlc) | >= 12 dB | -4.158 | -0.244 | +3.914 | FAIL | FAIL |
| op1db_dbm | tt | ngspice() | >= 2 dBm | -30.656 | -30.656 | one run | FAIL | FAIL |
| op1db_dbm | ss | ngspice(hrhc) | >= 2 dBm | -39.515 | -44.533 | -5.018 | FAIL | FAIL |
| op1db_dbm | ff | ngspice(lrlc) | >= 2 dBm | -20.447 | -16.423 | +4.024 | FAIL | FAIL |
| oip3_dbm | tt | ngspice() | >= 10 dBm | -18.300 | -18.300 | one run | FAIL | FAIL |
| oip3_dbm | ss | ngspice(hrhc) | >= 10 dBm | -27.692 | -32.728 | -5.036 | FAIL | FAIL |
| oip3_dbm | ff | ngspice(lrlc) | >= 10 dBm | -10.316 | -6.218 | +4.098 | FAIL | FAIL |
| dr_20mhz_db | tt | ngspice() | >= 70 dB | 60.471 | 60.471 | one run | FAIL | FAIL |
| dr_20mhz_db | ss | ngspice(hrhc) | >= 70 dB | 52.030 | 47.998 | -4.032 | FAIL | FAIL |
| dr_20mhz_db | ff | ngspice(lrlc) | >= 70 dB | 70.455 | 73.182 | +2.727 | pass | pass |
| s11_if_db | tt | ngspice() | <= -10 dB | -17.686 | -17.686 | one run | pass | pass |
| s11_if_db | ss | ngspice(hrhc) | <= -10 dB | -15.705 | -14.741 | +0.964 | pass | pass |
| s11_if_db | ff | ngspice(lrlc) | <= -10 dB | -20.558 | -21.462 | -0.905 | pass | pass |
| s22_db | tt | ngspice() | <= -10 dB | -4.067 | -4.067 | one run | FAIL | FAIL |
| s22_db | ss | ngspice(hrhc) | <= -10 dB | -3.963 | -3.903 | +0.060 | FAIL | FAIL |
| s22_db | ff | ngspice(lrlc) | <= -10 dB | -4.087 | -4.116 | -0.029 | FAIL | FAIL |
| lo_leak_dbc | tt | ngspice() | <= -25 dBc | -29.339 | -29.339 | one run | pass | pass |
| lo_leak_dbc | ss | ngspice(hrhc) | <= -25 dBc | -28.020 | -22.452 | +5.568 | pass | FAIL |
| lo_leak_dbc | ff | ngspice(lrlc) | <= -25 dBc | -29.872 | -30.610 | -0.738 | pass | pass |
| lo_leak_dbc | MC p95 (4 seeds) | ngspice() | <= -25 dBc | -25.232 | -25.232 | one run | pass | pass |
