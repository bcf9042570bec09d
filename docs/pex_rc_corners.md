## What the RC extraction corner does

Run: `python -m kerf.pexreport --rc-corners --copy docs/pex_rc_corners.md --jobs 6`, 2026-12-17.

Pairing (kerf/corners.py, design/chain/spec.yaml `corners:`): tt on ngspice(); ss on ngspice(hrhc); ff on ngspice(lrlc); the supply sweep and the Monte Carlo on tt's.

Per block, the three RF nets (design/rf_nets.yaml) with the most capacitance in the nominal extraction, and all of the block's nets together ('all nets'). R: the sum of the net's extracted resistor segments (its routing; not a port-to-port resistance). C: to the substrate plus coupling to other nets (a coupling capacitor counts on both of its nets; in 'all nets' once). Read from the unreduced extracted netlists (build/pex/<block>/<style>/<block>.pex.spice).

### attenuator

| net | R ngspice() (ohm) | R ngspice(hrhc) (ohm) | R ngspice(lrlc) (ohm) | C ngspice() (fF) | C ngspice(hrhc) (fF) | C ngspice(lrlc) (fF) |
|---|---|---|---|---|---|---|
| AP1 | 1516.1 | 3190.8 | 839.0 | 472.9 | 524.9 | 421.4 |
| AN1 | 1516.1 | 3190.8 | 839.0 | 472.9 | 524.8 | 421.3 |
| AP2 | 1463.1 | 3081.8 | 809.9 | 454.6 | 504.4 | 405.0 |
| all nets | 147832.7 | 219050.8 | 84753.0 | 3302.4 | 3656.3 | 2949.7 |

conv_gain_db (tran_one_tone, the attenuator's extraction in the chain's bench, the other blocks' schematics; 169 s wall, cached runs count 0):

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| conv_gain_db | tt | ngspice() | >= 12 dB | 21.276 | 21.276 | one run | pass | pass |
| conv_gain_db | ss | ngspice(hrhc) | >= 12 dB | 15.663 | 15.658 | -0.005 | pass | pass |
| conv_gain_db | ff | ngspice(lrlc) | >= 12 dB | 24.865 | 24.839 | -0.026 | pass | pass |

### mixer

| net | R ngspice() (ohm) | R ngspice(hrhc) (ohm) | R ngspice(lrlc) (ohm) | C ngspice() (fF) | C ngspice(hrhc) (fF) | C ngspice(lrlc) (fF) |
|---|---|---|---|---|---|---|
| A2 | 1600.2 | 3199.0 | 879.0 | 312.8 | 348.6 | 277.2 |
| A1 | 1600.0 | 3198.8 | 878.8 | 312.6 | 348.4 | 277.1 |
| GPA | 8704.4 | 14321.0 | 4768.2 | 221.5 | 244.7 | 198.3 |
| all nets | 167914.6 | 200238.3 | 143068.0 | 1689.4 | 1866.2 | 1512.3 |

conv_gain_db (tran_one_tone, the mixer's extraction in the chain's bench, the other blocks' schematics; 149 s wall, cached runs count 0):

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| conv_gain_db | tt | ngspice() | >= 12 dB | 6.790 | 6.790 | one run | FAIL | FAIL |
| conv_gain_db | ss | ngspice(hrhc) | >= 12 dB | 0.492 | -1.183 | -1.675 | FAIL | FAIL |
| conv_gain_db | ff | ngspice(lrlc) | >= 12 dB | 10.616 | 12.628 | +2.012 | FAIL | pass |

### driver

| net | R ngspice() (ohm) | R ngspice(hrhc) (ohm) | R ngspice(lrlc) (ohm) | C ngspice() (fF) | C ngspice(hrhc) (fF) | C ngspice(lrlc) (fF) |
|---|---|---|---|---|---|---|
| X2 | 6801.6 | 11977.8 | 3750.4 | 221.2 | 244.6 | 198.0 |
| OD | 764.2 | 1557.5 | 420.4 | 154.0 | 170.4 | 137.6 |
| NX2 | 477.3 | 947.0 | 260.9 | 74.2 | 82.0 | 66.4 |
| all nets | 60043.1 | 78347.6 | 45335.0 | 878.1 | 965.5 | 792.1 |

conv_gain_db (tran_one_tone, the driver's extraction in the chain's bench, the other blocks' schematics; 112 s wall, cached runs count 0):

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| conv_gain_db | tt | ngspice() | >= 12 dB | 4.736 | 4.736 | one run | FAIL | FAIL |
| conv_gain_db | ss | ngspice(hrhc) | >= 12 dB | -1.661 | -4.309 | -2.649 | FAIL | FAIL |
| conv_gain_db | ff | ngspice(lrlc) | >= 12 dB | 8.892 | 10.902 | +2.010 | FAIL | FAIL |

### chain

| net | R ngspice() (ohm) | R ngspice(hrhc) (ohm) | R ngspice(lrlc) (ohm) | C ngspice() (fF) | C ngspice(hrhc) (fF) | C ngspice(lrlc) (fF) |
|---|---|---|---|---|---|---|
| IFA_N | 2147.3 | 4675.3 | 1192.0 | 302.5 | 334.4 | 270.9 |
| IFA_P | 2160.6 | 4705.2 | 1199.3 | 301.9 | 333.7 | 270.3 |
| IFP | 1095.7 | 2370.0 | 607.7 | 205.0 | 226.8 | 183.2 |
| all nets | 990228.8 | 1137125.3 | 850909.7 | 6420.6 | 7088.8 | 5761.2 |

conv_gain_db (tran_one_tone, the whole chain extracted; 7 s wall, cached runs count 0):

| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | nominal | paired |
|---|---|---|---|---|---|---|---|---|
| conv_gain_db | tt | ngspice() | >= 12 dB | -8.359 | -8.359 | one run | FAIL | FAIL |
| conv_gain_db | ss | ngspice(hrhc) | >= 12 dB | -15.309 | -19.642 | -4.333 | FAIL | FAIL |
| conv_gain_db | ff | ngspice(lrlc) | >= 12 dB | -4.158 | -0.244 | +3.914 | FAIL | FAIL |

