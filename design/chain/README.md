# The 24 GHz transmit chain: attenuator → self-switching mixer → current-mirror driver

Pins of `chain.sym`, in order: `VDD VSS IFP IFN LOP LON RFOUT B0 B1 B2 IREF` — the pins a user bonds.
- `IFP`/`IFN`: IF 100 MHz, 100 Ω differential (the attenuator's 50 Ω/side terminations).
- `LOP`/`LON`: LO 23.9 GHz, 4 dBm per side from 50 Ω (`p_lo_dbm` in the specification table).
- `RFOUT`: 24.0 GHz into 50 Ω, DC-blocked inside the driver.
- `B0 B1 B2`: the attenuator's control bits at 1.2 V logic (state k = b0 + 2 b1 + 4 b2, 2k dB).
- `IREF`: 100 µA into the pin; the only reference. Everything else is biased on chip from it.

`chain.sch` instantiates the three blocks (`xatt`, `xmix`, `xdrv`) and the IREF splitter: `MN0` (diode)
and `MN1` mirror IREF into the PMOS diode `MP0`; `MP1` and `MP2` source 100 µA each into the mixer's `IB`
and the driver's `IBIAS`. The splitter devices are 8 µm / 1 µm (NMOS) and 40 µm / 1 µm (PMOS): with the
first 4 µm / 10 µm sizes the PMOS diode needed 0.84 V of V_SG at ss (1.08 V, 125 °C), pulled MN1 into
triode and lost 26 % of IREF, which cost 1.5 dB of gain at ss.

No ideal element is inside any block. The benches (below) hold the ideal sources: the IF source as an
ideal differential EMF behind 2 × 50 Ω, the LO sources behind 50 Ω, the 50 Ω load, IREF.

## Benches (`benches/`, one question each; conventions in design/README.md)

| bench | what it asks | analysis |
|---|---|---|
| `tran_one_tone.sch` | conversion gain, OP1dB sweep, LO leakage, supply current with the LO on | `.tran 1p`, 60 ns settling, then a 10 ns coherent record (100 MHz grid; 23.9 GHz is on it) |
| `tran_two_tone.sch` | OIP3 from IM3 at LO + 90 and LO + 120 MHz | `.tran 1p`, 60 ns settling, then 100 ns (10 MHz grid) |
| `sp_if.sch` | S11 at IF, all eight states (differential from a 2-port) | `.sp lin 11 50e6 150e6` |
| `sp_rf.sch` | S22 over 23.5–24.5 GHz | `.sp lin 21 23.5e9 24.5e9` |
| `noise_out.sch` | output noise (LO off) at RFOUT around 24 GHz, and the IF-band noise at the mixer's summing nodes referred to the IF source | two `.noise` |

- **Time step.** 1 ps. At 2.5 ps the gain varied by ±0.6 dB from one IF level to the next (truncation
  error of the large LO signal leaking into the RF bin): it faked a gain expansion near −40 dBm and IM3
  products 35 dB below the tones. At 1 ps the gain agrees with a 0.5 ps run within 0.1 dB and is flat with level.
- **Settling.** The OTA loops settle with τ ≈ 10 ns at ss; after 60 ns the RF tone is within 0.02 dB of a
  250 ns run.
- **Dynamic range.** ngspice has no periodic noise analysis. The output noise is the LO-off noise at RFOUT
  plus the IF-band noise at the summing nodes referred to the source and up-converted with the measured
  conversion gain, +3 dB for the bands the switches fold (kerf/figures.py `dynamic_range_db`).

## CI short form
`design/chain/spec.yaml` gives each chain figure a `short:` form that CI runs (tests/test_chain.py):
tt, ss and ff for every bench; OP1dB from −30/−16/−10 dBm; OIP3 from −40/−30 dBm; LO leakage with 4 fixed
seeds. A figure's limits are the same in both forms.

## Results
`make main` prints the whole table (tt, ss, ff, the supply sweep, 40 mismatch seeds of the LO leakage with
its yield report) into `build/check_chain.md`, keeps a copy of its results in `docs/results/`, and ends with the
list of what is not met (`make unmet`), which is the one place that says where the chain stands.

Whole table of 2026-12-17 (schematic view, 1303 runs, 3070 s on 6 cores; worst value, margin):

| figure | worst | corner | margin |
|---|---|---|---|
| idd_total_ma | 42.9 mA | ff | +2.1 |
| conv_gain_db | 15.7 dB | ss | +3.65 |
| op1db_dbm | -2.32 dBm | vdd1.00 | **-4.32** (fails at tt 1.29, ss -2.26, ff 1.93, 1.00-1.20 V; 2.48 at 1.32 V) |
| oip3_dbm | 6.81 dBm | ss | **-3.19** (tt 11.4, ff 12.8) |
| dr_20mhz_db | 51.8 dB | ff | **-18.2** (tt 56.7, ss 60.6) |
| atten_nf_db | 3.70 dB | ff | **-0.70** against the restored 3 dB (attenuator README) |
| s11_if_db / atten_s11_db | -17.5 / -18.3 dB | ss | +7.5 / +8.3 (MC worst of 40: -21.8) |
| s22_db | -15.3 dB | ss | +5.3 |
| s12_db / driver_mu_min | -37.2 dB / 1.04 | ss / ff | +7.2 / +0.04 |
| lo_leak_dbc | -28.0 dBc (p95 of 40) | MC | +3.0 (yield 40/40, 91-100 %) |
| step_error_db / phase_change_deg | 0.168 dB / 0.96 deg | ff / MC | +0.33 / +9.0 |
| area_mm2 | 0.700 mm2 | layout | +0.10 |
