## attenuator: paired against nominal RC extraction

Run: `python -m kerf.pexreport --rc-table --block attenuator --jobs 2`, 2026-12-17.

Figures: the whole table, the extracted view (reduced). Wall time 12 s on this machine (cached runs count 0).

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| atten_nf_db | tt | ngspice() | <= 3 dB | 3.754 | 3.754 | one run | FAIL | FAIL |
| atten_nf_db | ss | ngspice(hrhc) | <= 3 dB | 3.830 | 3.939 | +0.110 | FAIL | FAIL |
| atten_nf_db | ff | ngspice(lrlc) | <= 3 dB | 3.841 | 3.802 | -0.040 | FAIL | FAIL |
| atten_s11_db | tt | ngspice() | <= -10 dB | -19.484 | -19.484 | one run | pass | pass |
| atten_s11_db | ss | ngspice(hrhc) | <= -10 dB | -16.411 | -15.520 | +0.891 | pass | pass |
| atten_s11_db | ff | ngspice(lrlc) | <= -10 dB | -22.109 | -22.680 | -0.571 | pass | pass |
| atten_s11_db | vdd1.00 | ngspice() | <= -10 dB | -18.808 | -18.808 | one run | pass | pass |
| atten_s11_db | vdd1.08 | ngspice() | <= -10 dB | -19.147 | -19.147 | one run | pass | pass |
| atten_s11_db | vdd1.20 | ngspice() | <= -10 dB | -19.484 | -19.484 | one run | pass | pass |
| atten_s11_db | vdd1.32 | ngspice() | <= -10 dB | -19.702 | -19.702 | one run | pass | pass |
| atten_s11_db | MC worst (40 seeds) | ngspice() | <= -10 dB | -19.261 | -19.261 | one run | pass | pass |
| step_error_db | tt | ngspice() | <= 0.5 dB | 0.206 | 0.206 | one run | pass | pass |
| step_error_db | ss | ngspice(hrhc) | <= 0.5 dB | 0.035 | 0.111 | +0.076 | pass | pass |
| step_error_db | ff | ngspice(lrlc) | <= 0.5 dB | 0.366 | 0.293 | -0.073 | pass | pass |
| step_error_db | vdd1.00 | ngspice() | <= 0.5 dB | 0.206 | 0.206 | one run | pass | pass |
| step_error_db | vdd1.08 | ngspice() | <= 0.5 dB | 0.206 | 0.206 | one run | pass | pass |
| step_error_db | vdd1.20 | ngspice() | <= 0.5 dB | 0.206 | 0.206 | one run | pass | pass |
| step_error_db | vdd1.32 | ngspice() | <= 0.5 dB | 0.206 | 0.206 | one run | pass | pass |
| step_error_db | MC worst (40 seeds) | ngspice() | <= 0.5 dB | 0.255 | 0.255 | one run | pass | pass |
| phase_change_deg | tt | ngspice() | <= 10 deg | 1.262 | 1.262 | one run | pass | pass |
| phase_change_deg | ss | ngspice(hrhc) | <= 10 deg | 1.297 | 1.368 | +0.071 | pass | pass |
| phase_change_deg | ff | ngspice(lrlc) | <= 10 deg | 1.254 | 1.214 | -0.041 | pass | pass |
| phase_change_deg | vdd1.00 | ngspice() | <= 10 deg | 1.281 | 1.281 | one run | pass | pass |
| phase_change_deg | vdd1.08 | ngspice() | <= 10 deg | 1.271 | 1.271 | one run | pass | pass |
| phase_change_deg | vdd1.20 | ngspice() | <= 10 deg | 1.262 | 1.262 | one run | pass | pass |
| phase_change_deg | vdd1.32 | ngspice() | <= 10 deg | 1.257 | 1.257 | one run | pass | pass |
| phase_change_deg | MC worst (40 seeds) | ngspice() | <= 10 deg | 1.291 | 1.291 | one run | pass | pass |
