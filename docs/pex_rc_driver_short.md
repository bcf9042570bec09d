## driver: paired against nominal RC extraction

Run: `python -m kerf.pexreport --rc-table --block driver --short --jobs 6`, 2026-12-17.

Figures: the CI short form (`short:` corners, sweeps and Monte Carlo seeds), the extracted view (reduced). Wall time 4 s on this machine (cached runs count 0).

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| s12_db | tt | ngspice() | <= -30 dB | -34.211 | -34.211 | one run | pass | pass |
| s12_db | ss | ngspice(hrhc) | <= -30 dB | -33.176 | -33.790 | -0.614 | pass | pass |
| s12_db | ff | ngspice(lrlc) | <= -30 dB | -34.906 | -34.749 | +0.157 | pass | pass |
| driver_mu_min | tt | ngspice() | >= 1 1 | 1.069 | 1.069 | one run | pass | pass |
| driver_mu_min | ss | ngspice(hrhc) | >= 1 1 | 1.082 | 1.095 | +0.013 | pass | pass |
| driver_mu_min | ff | ngspice(lrlc) | >= 1 1 | 1.057 | 1.051 | -0.006 | pass | pass |
