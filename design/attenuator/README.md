# IF attenuator: 3-bit, 0–14 dB in 2 dB steps, 100 MHz, 50 Ω/side

Pins of `attenuator.sym` in this order: `VDD VSS INP INN OUTP OUTN B0 B1 B2`.
B0 switches the 2 dB section, B1 the 4 dB section and B2 the 8 dB section. A 1 (= VDD) turns the attenuation on.
State k = b0 + 2·b1 + 4·b2 has a nominal attenuation of 2k dB.

## Topology

The block has two identical single-ended legs, IF+ (`INP→OUTP`) and IF− (`INN→OUTN`). Each leg has three switched-π sections
in the order 2 dB → 4 dB → 8 dB, and an rppd termination from `OUTx` to `VSS` (the common return).
The signal path sits at 0 V DC, so every NMOS switch gets the full VDD of gate drive. Every switch body goes to `VSS`.

Each section, per leg (nodes `a` → `b`):

```
 a ──┬── MB (bypass, gate BkN, on when the section is off) ──┬── b
     │                                                        │
     ├── RS ── MS (series switch, gate BkD, on when atten.) ──┤
     │                                                        │
     RA                                                       RB      (shunt arms, rppd)
     │                                                        │
     MA (gate BkD) ── VSS                        MC (gate BkD) ── VSS
```

Control: `Bk → inverter → BkN → inverter → BkD` (sg13_lv_pmos 4u/ng2 and sg13_lv_nmos 2u/ng2, L = 0.13u).
`BkN` drives the bypass gates and `BkD` drives the series and shunt switch gates. Each pin therefore sees only one small inverter input.

### Why differential
The mixer takes IF+ and IF−. With two matched legs, any even-order product or leakage that reaches both legs stays common-mode.
Each switch gate node is shared by the two legs, so the differential signal coupled into it through Cgs/Cgd cancels on that node.
The differential attenuation is the average of the two legs, so mismatch averages out (see the Monte Carlo table).

### Why a series switch MS in the π branch (Ron tracking)
A plain switched π (bypass switch across RS) puts Ron of the bypass switch into the 0 dB reference state only. Ron of the shunt switches also reduces the attenuation. Both make every step too small, by an amount proportional to Ron.
Ron changes by about ×1.7 from tt to ss/125 °C. My first version used a plain π with 200 µm and then 600 µm bypass switches. Its state-7 error was −0.4 dB at tt, spread from −0.22 to −0.71 dB over the corners, and most of that came from temperature.
To fix this, a switch MS in series with RS is on only in the attenuating state. It adds Ron back into the attenuating state with the opposite sign.
MS is sized so that d(attenuation)/d(Ron) = 0 to first order, with MB, MS, MA and MC all the same device at the same Vgs.
The step then depends almost only on the resistor ratios. The remaining corner spread (about ±0.15 dB at state 7) comes from the absolute rppd value against the fixed external 50 Ω source.

## Hand calculation

Matched π for Z0 = 50 Ω and K = 10^(A/20): R_series = Z0·(K²−1)/(2K) and R_shunt = Z0·(K+1)/(K−1).

| A | K | R_series | R_shunt |
|---|---|---|---|
| 2 dB | 1.2589 | 11.61 Ω | 436.2 Ω |
| 4 dB | 1.5849 | 23.85 Ω | 221.0 Ω |
| 8 dB | 2.5119 | 52.84 Ω | 116.1 Ω |

Switch on-resistance, measured (tt, 27 °C, Vgs = 1.2 V, Vds ≈ 0): Ron·W ≈ 626 Ω·µm at L = 0.13 µm.
The off switch is about 0.73 fF/µm from drain to ground (Cgd overlap + junction).
For each section I solved a resistor-plus-Ron model (ABCD matrices; `Ron = 626/W`; 50 Ω source and load) for three unknowns: RS, RA = RB and W(MS). The three conditions were:
1. Step = A at nominal Ron.
2. ∂step/∂Ron = 0.
3. Re Zin = 50 Ω in the attenuating state.

The bypass width (400 µm) and the shunt widths were chosen first. Wider bypass switches give lower IL0 but more capacitance: 600 µm gave 0.11 dB less IL0, but Sdd11 at the band edge fell to −15.8 dB at ss.
The simulated step errors at tt came out within 0.02 dB, so no further tuning was needed.

Final sizes (each leg; both legs identical). R is the kit symbol's value expression (typ): `70e-6/w + 260·l/(w+6n)`.

| section | RS (rppd w/l) | MS | MB (bypass) | RA = RB (rppd w/l) | MA = MC (shunt) |
|---|---|---|---|---|---|
| 2 dB (B0) | 10.5 Ω (20u/0.54u) | 335u, ng 67 | 400u, ng 80 | 398 Ω (2u/2.8u) | 60u, ng 12 |
| 4 dB (B1) | 22.6 Ω (10u/0.60u) | 280u, ng 56 | 400u, ng 80 | 209 Ω (2u/1.34u) | 120u, ng 24 |
| 8 dB (B2) | 50.9 Ω (5u/0.71u) | 200u, ng 40 | 400u, ng 80 | 112 Ω (3u/1.02u) | 240u, ng 48 |

- Termination RTP/RTN: 49.9 Ω (rppd 10u/1.65u) from `OUTx` to `VSS`. The 0.3 pF mixer gate is 5.3 kΩ at 100 MHz, so the section sees 50 Ω.
- All MOS have L = 0.13 µm and a 5 µm finger width.
- All rppd have w ≥ 2 µm and l ≥ 0.5 µm (Rppd.a and Rppd.e).

## Benches and definitions

Each bench is in `benches/`. Each one has the block as `x1`, `Vdd VDD 0 dc {vdd}`, and `Vb0/Vb1/Vb2 Bk 0 dc {bk}`. `VSS` is node 0.
Each output has a 0.3 pF ideal capacitor to 0 (`CLP`, `CLN`) as the mixer-gate load. There is no other output load.

- **`sp_states.sch`** (`.sp lin 11 50e6 150e6`, 10 MHz steps, so point 6 = 100 MHz).
  - I chose a 2-port bench: ngspice `sp` refuses a single port ("Only one RF Port is found, we need at least two").
  - Port 1 = `Vport1` on `INP`, port 2 = `Vport2` on `INN`, each `portnum n z0 50` to ground.
  - The engine reads `s_1_1 s_1_2 s_2_1 s_2_2` and forms the differential-mode input reflection (100 Ω reference): **Sdd11 = (S11 − S12 − S21 + S22)/2**.
  - The common-mode term (50/2 Ω reference) is Scc11 = (S11 + S12 + S21 + S22)/2.
  - "S11" below means Sdd11 (it was −22 to −34 dB at tt; Scc11 was similar).
  - I checked this against the input impedance taken from `ac_transfer`: both gave 106.9 − j14.7 Ω, i.e. −22.1 dB, for state 0 at tt.
- **`ac_transfer.sch`** (`.ac lin 21 50e6 150e6`; point 11 = 100 MHz).
  - Source: `Vsig SRC 0 dc 0 ac 1` is the differential EMF. Ideal bench E-sources set `SP = +v(SRC)/2` and `SN = −v(SRC)/2`, then 50 Ω (`RSP`, `RSN`) goes to `INP`/`INN`.
  - Saved vectors: `v(outp) v(outn) v(inp) v(inn) v(src)`. The transfer is **H = (v(outp) − v(outn)) / v(src)** at 100 MHz.
  - An ideal matched lossless path gives H = 0.5.
  - **Insertion loss of the 0 dB state: IL0 = −20·log10|2·H0|** (dB beyond the ideal matched 6.02 dB).
  - **Attenuation of state k: att_k = 20·log10(|H0|/|Hk|). Step error = att_k − 2k dB. Phase change = arg(Hk/H0) in degrees.**
- **`noise_out.sch`**: the same source and load as `ac_transfer`, with `.noise v(outp,outn) Vsig dec 10 1e6 1e9`.
  - Input-referred noise is referred to the differential EMF `Vsig`.
  - Note for the engine: with the plain `run; write out.raw`, ngspice writes only the last plot (`noise2`). That plot holds `onoise_total` and `inoise_total` integrated over 1 MHz–1 GHz; I measured 27.5 µV rms at the output at tt, state 0.
  - The spectral densities (`onoise_spectrum`) are in plot `noise1`. To write both, use `write out.raw noise1.all noise2.all`, or use `setplot noise1` before `write`.
- **`op_supply.sch`**: `.op` with `.save i(vdd) ...`. The block's total supply current is **−i(vdd)** (ngspice current flows into the source's + node, so the value is negative while the block draws current).
  - The supply is only the six static inverters, so the current is leakage (tenths of a µA).

## First measurements (before the engine)

All results are at 100 MHz, over all 8 states. The runs are `ac_transfer` + `sp_states` + `op_supply`, netlisted from this folder with exactly the engine additions from `design/README.md`.
Corners:
- tt: mos_tt / res_typ / cap_typ, 27 °C
- ss: mos_ss / res_wcs / cap_wcs, 125 °C
- ff: mos_ff / res_bcs / cap_bcs, −40 °C
- mismatch: mos_tt_mismatch / res_typ_mismatch / cap_typ, 27 °C, `setseed N` + `reset`

| run | worst step error dB (state) | worst phase change ° | worst Sdd11 @100 MHz dB | worst Sdd11 50–150 MHz dB | IL0 dB | max supply current nA |
|---|---|---|---|---|---|---|
| tt 27 °C 1.2 V | +0.020 (7) | 0.93 | −22.1 | −19.4 | 0.43 | 237 |
| ss 125 °C 1.08 V | −0.139 (7) | 0.94 | −18.3 | −16.9 | 0.22 | 88 |
| ff −40 °C 1.32 V | +0.168 (7) | 0.95 | −23.8 | −20.4 | 0.76 | 672 |
| tt 27 °C 1.0 V | +0.024 (7) | 0.94 | −21.4 | −19.1 | 0.56 | 88 |
| tt 27 °C 1.32 V | +0.019 (7) | 0.93 | −22.3 | −19.5 | 0.39 | 336 |
| ss 125 °C 1.0 V | −0.137 (7) | 0.94 | −17.9 | −16.7 | 0.30 | 45 |
| mismatch seed 1 | +0.020 (4) | 0.95 | −21.8 | −19.2 | 0.39 | 248 |
| mismatch seed 2 | −0.043 (4) | 0.92 | −21.9 | −19.3 | 0.39 | 230 |
| mismatch seed 3 | +0.073 (6) | 0.92 | −22.0 | −19.4 | 0.42 | 238 |
| mismatch seed 4 | +0.023 (6) | 0.92 | −22.1 | −19.4 | 0.43 | 230 |
| mismatch seed 5 | +0.016 (2) | 0.91 | −22.0 | −19.4 | 0.41 | 233 |
| mismatch seed 6 | −0.011 (4) | 0.95 | −21.9 | −19.3 | 0.41 | 223 |
| mismatch seed 7 | −0.014 (7) | 0.94 | −22.0 | −19.4 | 0.42 | 234 |
| mismatch seed 8 | −0.043 (7) | 0.91 | −22.0 | −19.4 | 0.42 | 226 |
| mismatch seed 9 | −0.043 (5) | 0.94 | −21.9 | −19.3 | 0.41 | 234 |
| mismatch seed 10 | −0.023 (7) | 0.94 | −22.1 | −19.4 | 0.43 | 234 |

Step errors per state (k = 0..7):
- tt: 0, +0.003, +0.011, +0.012, +0.008, +0.010, +0.020, +0.020 dB
- ss: 0, −0.052, −0.048, −0.099, −0.042, −0.094, −0.088, −0.139 dB
- ff: 0, +0.054, +0.065, +0.116, +0.052, +0.105, +0.118, +0.168 dB

The phase change grows monotonically to 0.93–0.95° at state 7.
Sdd11 is worst in state 0, because the 3 × 1.6 Ω of bypass Ron is in series and the switch capacitance adds a reactive part (Zdiff ≈ 107 − j15 Ω at tt). Attenuating states are −25 to −34 dB.
IL0 follows the rppd corner, because the termination and the series path scale together against the fixed 50 Ω source.

## Limits and interface notes
- **DC level.** The outputs are at 0 V DC, referenced to `VSS` through the 50 Ω terminations. If the mixer's IF gates need a DC bias, the mixer must AC-couple them (series MIM plus a bias resistor), or the whole path would have to be biased up, which costs switch gate drive.
- **Signal swing.** With 0 V DC bias, a negative excursion beyond about −0.3 V per side starts to turn on the off switches (gate at 0 V) and to forward-bias the drain junctions. The block is meant for small IF levels (tens of mV per side). Large-signal compression has not been simulated.
- **Gate leakage.** Gate leakage of the large switches gives a DC offset of about 10 µV at the outputs. This is negligible.
- **Noise figure against its limit (issue 12).** The table froze the attenuator's NF allocation at 3 dB at
  Milestone 1; it was eased to 4.5 dB four minutes after the freeze (commit 7eb38c1), which the project's rules
  forbid, and is restored to 3 dB. The attenuator alone is matched and nearly lossless (NF = its loss, about
  0.5 dB), but the bench measures it with the 50 Ω/side termination at the mixer's gates, whose own noise makes
  half the output noise: 3 dB plus the loss, 3.6-3.7 dB over the corners (hand/README.md, budget). The row is on
  the list of what is not met (`make unmet`); meeting it needs the termination's noise out of the measured path
  (a noiseless match is not possible with a resistive one), or the mixer's gates to present the match. The
  marks of atten_nf_db in the tables below are against the restored 3 dB.
- **Switching speed.** The control inverters are small (2u/4u) and drive up to about 0.9 pF of switch gates. They are meant for static control only: the switching time is on the order of ns, which was not simulated.

## Layout and extraction

Layout: `layout/attenuator.tcl` (see `layout/README.md`). Checks on the final layout: kit KLayout DRC, full deck
without density/fill, 893 rules, **0 markers** (44 s); kerf LVS **PASS**, 56 devices / 37 nets, W/L, w/l and fingers
per device (5.7 s); guard-ring check passes (3 groups); Magic DRC 0. Bounding box 344.4 × 50.4 µm = 0.0174 mm²
(was 344.4 × 44.9 µm = 0.0155 mm²). RC extraction (`python -m kerf.pex`) takes 19 s (was 12–16 s).

The first layout met every row on the schematic but failed after extraction. Almost all of the failure came from wiring
resistance. With every extracted R set to zero, the extracted netlist reproduced the schematic (step error 0.009 dB,
Sdd11 −20.7 dB, NF 3.61 dB at tt), so capacitance was not the problem. Measured on the extracted networks (effective
resistance, `kerf.pex` output):

| path | first layout | now |
|---|---|---|
| VSS pin → shunt-switch sources (MA/MC, per device) | 6.4–16.4 Ω | 0.6–1.6 Ω |
| VSS pin → RT bottom | 19.5 Ω | 2.2 Ω |
| INP pin → RA0 top | 18.5 Ω | 3.5 Ω |
| node A1: worst terminal-to-terminal | 34.3 Ω | 6.0 Ω |
| node A1: MB0 source ↔ MB1 drain | 5.8 Ω | 0.9 Ω |

What was fixed:
- VSS was a 1.2 µm Metal2 rail reached by long Metal3 verticals. It is now a Metal4+Metal5 spine and a TopMetal1 plane
  (the VSS pin is a TopMetal1 label).
- Each resistor port was joined through one Via2 cut, about 9 Ω. It now has a pad with Via1/Via2 arrays.
- The narrow node rails were replaced by Metal3/Metal4 plates and bands, with Via2 along every stripe.

What is left in the resistances above:
- The rppd generator's single contact row, which is 15 Ω per cut in Magic (about 1 Ω for w = 5 µm, 2.5 Ω for w = 2 µm).
- The per-column lump of the switches (see below).

Pre- vs post-layout (`python -m kerf check --block attenuator --compare-views --corners tt,ss,ff --jobs 4`; no
Monte Carlo, supply sweep not run on the extracted view):

| figure | corner | limit | schematic | extracted, first layout | extracted, now |
|---|---|---|---|---|---|
| step_error_db | tt | ≤ 0.5 dB | 0.020 | 1.293 FAIL | 0.205 |
| step_error_db | ss | ≤ 0.5 dB | 0.139 | 1.327 FAIL | 0.036 |
| step_error_db | ff | ≤ 0.5 dB | 0.168 | 1.305 FAIL | 0.367 |
| phase_change_deg | tt | ≤ 10° | 0.932 | 1.133 | 1.011 |
| phase_change_deg | ss | ≤ 10° | 0.935 | 1.098 | 1.012 |
| phase_change_deg | ff | ≤ 10° | 0.946 | 1.193 | 1.031 |
| atten_s11_db | tt | ≤ −10 dB | −22.13 | −9.79 FAIL | −18.25 |
| atten_s11_db | ss | ≤ −10 dB | −18.29 | −9.03 FAIL | −15.60 |
| atten_s11_db | ff | ≤ −10 dB | −23.85 | −10.46 | −20.59 |
| atten_nf_db | tt | ≤ 3 dB | 3.608 FAIL | 4.865 FAIL | 3.927 FAIL |
| atten_nf_db | ss | ≤ 3 dB | 3.686 FAIL | 4.931 FAIL | 3.995 FAIL |
| atten_nf_db | ff | ≤ 3 dB | 3.700 FAIL | 4.919 FAIL | 4.020 FAIL |

The remaining step error is +0.19 dB at state 7 compared with the schematic (tt). Setting one group of extracted nets
to zero resistance at a time splits it into three parts: the series-branch nets (MS drain ↔ RS) add 0.22 dB, the node
nets add 0.09 dB, and the shunt-arm nets take back 0.12 dB. The IL0 of the extracted view is 0.54 dB at tt. No device size was changed.

Notes on the extractor (checked, `kerf/pex.py` unchanged):
- **A pin with several labels is attached at every label, not only at one.** The pex notes said otherwise until session 10; they now say so.
  - Evidence: `extresist` names each labelled point's rnode after the label (`build/pex/attenuator/nominal/attenuator.res.ext` since issue 22
    has four `rnode "VSS"`, now and three before), so all of them become the one port node.
  - The results do not depend on this. With only the TopMetal1 VSS label left (a throw-away planted copy), the tt/ss/ff
    figures were identical to 3 decimals. On the first layout, a single label moved the tt step error from 1.293 to 1.325 dB.
- **The ~3.3 Ω per source/drain column is not an extraction artefact.**
  - It is one column's 14 contacts (17 Ω each) plus the 4 Via1 cuts on its half-stripe (9 Ω each), lumped at one node.
  - It scales every switch's Ron by the same factor, which the MS Ron-tracking cancels to first order.
- **The rppd contact row is counted twice.** Magic extracts it (15 Ω per cut), and the kit's rppd model also contains it,
  because `kerf.pex` leaves the model's `postsim` switch at 0.
  - With `postsim=1` the model removes `rqrc = 4.5 Ω·µm / w` per end, which is about what Magic extracts.
  - On a copy of the netlist with `postsim=1` on every rppd, the step error became 0.125 / 0.038 / 0.279 dB
    (tt/ss/ff), against 0.205 / 0.036 / 0.367 dB. So the extracted view above is pessimistic by up to about 0.09 dB.

### Each corner on its own RC extraction (issue 22)

The whole table of the attenuator on the extracted view, each corner on its paired Magic extraction (tt
`ngspice()`, ss `ngspice(hrhc)`, ff `ngspice(lrlc)`; supply sweep and 40 Monte Carlo seeds on tt's):
`python -m kerf check --block attenuator --view pex --jobs 3`, 2026-12-17, 100 s
(`docs/results/results_attenuator_pex.json`); beside it the ss and ff corners on the nominal extraction
(`docs/pex_rc_attenuator.md`, `python -m kerf.pexreport --rc-table --block attenuator`):

| figure | limit | tt | ss nominal → hrhc | ff nominal → lrlc | supply (tt extraction) | MC worst of 40 |
|---|---|---|---|---|---|---|
| step_error_db | ≤ 0.5 dB | 0.206 | 0.035 → 0.111 | 0.366 → 0.293 | 0.206 (all four) | 0.255 |
| phase_change_deg | ≤ 10° | 1.262 | 1.297 → 1.368 | 1.254 → 1.214 | 1.257–1.281 | 1.291 |
| atten_s11_db | ≤ −10 dB | −19.48 | −16.41 → −15.52 | −22.11 → −22.68 | −18.81 … −19.70 | −19.26 |
| atten_nf_db | ≤ 3 dB | 3.754 FAIL | 3.830 → 3.939 FAIL | 3.841 → 3.802 FAIL | (not in the table) | (no MC) |

Every row but the noise figure passes at every corner; the NF row fails on the schematic already (Limits and
interface notes). The high-R high-C extraction adds 0.11 dB to the NF and 0.08 dB to the step error at ss;
the low-R low-C one takes 0.07 dB off the step error at ff (not split by net). The RF nets with
the most capacitance are the π-section nodes AP1/AN1 (473 fF at nominal, 525 fF hrhc, 421 fF lrlc) and AP2
(455 fF) (`docs/pex_rc_corners.md`). At 100 MHz the capacitance hardly matters: with the attenuator alone
extracted in the chain's bench, the chain's gain moves by less than 0.03 dB between the nominal and the paired
extraction.
