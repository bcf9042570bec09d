# 24 GHz driver: two cascaded current-mirror stages

Pins of `driver.sym`, in order: `VDD VSS RFIN RFOUT IBIAS`. All pins are `iopin`.
- `RFIN` is the low-impedance mirror input. It sits at 0.74–0.78 V DC, and the block feeds that DC itself, so the mixer supplies no DC current here.
- `RFOUT` is DC-blocked inside the block and drives a 50 Ω load.
- `IBIAS` takes 100 µA into the pin. The pin sits at 0.53–0.70 V.

The block uses kit devices only (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`) plus our `spiral/spiral.sym`. Every spiral's SUB pin goes to VSS.

## Topology (after the PA paper Fig. 1, thesis Fig. 3.22)

```
 VDD ─────────┬──────────────┬─────────────────────────────┬───────────┬────────
              LD2            MP1 (PB)        MP2 (PB)       LO  ‖ RLO   │
              │              │               │              │           │
 RFIN ──┬─────┼── M1 diode   │    CC         │              │           │
        │     D2 ────────────┼────||──── X2 ─┼── M3 diode    OD ──||── RFOUT
  LIN   │     │              │               │                 CO
   │    M2 (gate RFIN)       │      LX2      │  M4 (gate X2, drain OD)
  NIN ──┼────────────────────┘       │       │
  CIN   │                          NX2 ──────┘
   │    VSS                         CX2       LRES ── CB : X2 to OD (gate–drain, thesis eq. 3.21)
  VSS   (M1 gate = drain = RFIN; M2 gate = RFIN; MP1 -> NIN and MP2 -> NX2: the feeds' DC reaches
         M1 and M3 through LIN and LX2)
```

- **Stage 1 (1:4).** The diode `M1` sets RFIN, which is where the mixer's current enters. `M2` = 4×`M1`.
  - `LIN` + `CIN` shunt RFIN to VSS and resonate the node capacitance at 24 GHz.
  - `M2`'s drain (D2) gets its DC from the choke `LD2` to VDD, so M2 sits at V_DS ≈ VDD.
  - `CC` couples D2 into X2.
- **Stage 2 (1:10).** The diode `M3` sits at X2. `M4` = 10×`M3` = 250 µm.
  - `LX2` + `CX2` shunt X2 to VSS and resonate the large gate capacitance of M3+M4.
  - `LRES` (the shared `L_RES` spiral) in series with `CB` runs from gate to drain of M4. It resonates C_GD (thesis eq. 3.21–3.23).
  - The drain choke is `LO` to VDD, with `RLO` (rppd) in parallel.
  - `CO` is the series output capacitor. With `LO` it forms the high-pass L-match and the DC block to RFOUT.
- **Why M2's drain is not tied to X2.** With D2 = X2, X2 would need a PMOS feed of I(M2)+I(M3). M3's current would then be the *difference* of two mirrored currents, and M4 = 10×M3 would carry ten times its error. With the AC coupling through CC, each stage's DC current is set by its own mirror.
- **Bias, all on chip from IBIAS.**
  - The diode `MB0` takes the 100 µA. `MB1` (2×) sinks 200 µA from the PMOS diode `MP0`.
  - `MP1` (×4.375) feeds the RFIN diode (0.83 mA). `MP2` (×8.75) feeds the X2 diode (1.66 mA).
  - Both feeds end at the *cold* end of the node's shunt spiral: MP1's drain on NIN (LIN's end on CIN),
    MP2's drain on NX2 (LX2's end on CX2). The DC current reaches M1 and M3 through the spiral
    (0.3 Ω), and the PMOS drain capacitance (about 40 fF and 70 fF) sits on the decoupled end, not on
    the RF node. See "Feeds at the cold ends" below for what that bought.
  - `CPB` decouples the PMOS gate line PB to VDD.
  - A PMOS current feed was chosen over resistive feed from VDD. A resistor would make I(M3), and so I(M4), follow VDD: about ±25 % over 1.08–1.32 V. It would also load the RF nodes with its conductance.
  - No DC current flows through the RFIN pin.

### Sizes (L = 0.13 µm unless stated; finger width 2.5 µm for the RF devices, 2 µm for the PMOS)

| device | W / L | ng | DC current (tt / ss / ff) | role |
|---|---|---|---|---|
| MB0 | 8 µm / 2 µm | 2 | 0.100 mA | IBIAS diode |
| MB1 | 16 µm / 2 µm | 4 | 0.197 / 0.186 / 0.205 mA | to the PMOS diode |
| MP0 | 16 µm / 0.3 µm | 8 | = MB1 | PMOS diode (PB) |
| MP1 | 70 µm / 0.3 µm | 35 | 0.83 / 0.74 / 0.89 mA | feeds RFIN (M1) |
| MP2 | 140 µm / 0.3 µm | 70 | 1.66 / 1.50 / 1.78 mA | feeds X2 (M3) |
| M1 | 10 µm | 4 | = MP1 | stage-1 diode (RFIN) |
| M2 | 40 µm | 16 | 3.7 / 3.2 / 4.1 mA | stage-1 output |
| M3 | 25 µm | 10 | = MP2 | stage-2 diode (X2) |
| M4 | 250 µm | 100 | 18.6 / 16.3 / 20.5 mA | output device |

| passive | value | drawn |
|---|---|---|
| CIN (RFIN shunt DC block) | 2.0 pF | cap_cmim 36.5×36.5 µm |
| CC (D2→X2) | 2.1 pF | cap_cmim 37.4×37.4 µm |
| CX2 (X2 shunt DC block) | 3.0 pF | cap_cmim 44.7×44.7 µm |
| CB (C_B of the neutralisation) | 0.55 pF | cap_cmim 19.15×19.15 µm |
| CO (output series / DC block) | 1.57 pF | cap_cmim 32.35×32.35 µm |
| CPB (PB decoupling) | 1.0 pF | cap_cmim 25.8×25.8 µm |
| RLO (across LO) | 552 Ω typ (was 1.67 kΩ, see below) | rppd w 2 µm, l 4 µm |

Spirals (`design/spirals.yaml`; L_RES is the existing shared entry, the L_DRV_* entries are new; figures from `python -m hand.spiral`):

| name | use | geometry (d_out / w / s / turns) | L | Q(24 GHz) | SRF |
|---|---|---|---|---|---|
| L_DRV_IN | RFIN shunt | 100 / 6 / 2.1 / 2 (71.5 until session 10) | 0.626 nH | 9.7 | 60 GHz |
| L_DRV_D2 | M2 drain choke | 119 / 6 / 2.1 / 2 | 0.817 nH | 9.2 | 48 GHz |
| L_DRV_X2 | X2 shunt | 87 / 10 / 2.1 / 1 | 0.164 nH | 11.8 | 169 GHz |
| L_RES | M4 gate–drain | 96 / 8 / 2.1 / 2 (unchanged) | 0.497 nH | 11.4 | 65 GHz |
| L_DRV_OUT | M4 drain choke (20 mA) | 114 / 8 / 2.1 / 2 | 0.661 nH | 11.2 | 52 GHz |

## Change for the chain (issue 4): stage 1 raised from 1:4 to 1:6

In the chain the mixer's output current enters RFIN, and the chain's conversion gain at ss (125 °C, 1.08 V)
fell short of 12 dB with the 1:4 stage. M2 is now 60 µm (24 fingers), M1 unchanged: stage-1 current gain
+3.5 dB for +1.8 mA (M2 5.5 mA at tt). The driver's own rows were re-run on the changed block through the
engine: S12 worst in band −38.2 / −36.6 / −38.8 dB (tt/ss/ff, limit −30), μ min 1.05 / 1.06 / 1.04 (limit 1).
With a current drive (a 2 kΩ Norton source, as the mixer is), the driver alone compresses at an output of
6.2 dBm (tt, 1:4 stage) with 1.9 mA into RFIN: in the chain the mixer, not the driver's stage 1, compresses
first (design/mixer/README.md). The tables below are the 1:4 design's, kept for the record.

## Feeds at the cold ends (issue 4/6, session 10)

The PMOS feeds used to end on the RF nodes: MP1's drain on RFIN, MP2's on X2. A PMOS drain of 70 µm and
140 µm adds junction and overlap capacitance to the two mirror inputs, which the tanks then had to
resonate out with less Q to spare. Both feeds now end on the *cold* end of the node's shunt spiral (NIN on
CIN, NX2 on CX2). The DC current reaches M1 and M3 through LIN and LX2; the feeds' capacitance sits on the
decoupling caps. Nothing else changed: no size, no spiral, no bias current.

Measured on the engine's decks (driver alone, `sp_band`, 50 Ω source; before → after):

| corner | S21 at 24 GHz | S12 worst in band | S22 worst in band (driver alone) | μ min |
|---|---|---|---|---|
| tt | 16.0 → 16.8 dB | −38.5 → −38.3 dB | −15.4 → −13.1 dB | 1.05 → 1.05 |
| ss | 13.1 → 14.1 dB | −36.9 → −37.2 dB | −13.1 → −11.9 dB | 1.06 → 1.06 |
| ff | 17.5 → 18.3 dB | −39.1 → −39.3 dB | −14.8 → −14.8 dB | 1.04 → 1.04 |

The driver's large-signal capability, driven as the mixer drives it (two equal tones at 23.8 and
24.0 GHz, the mixer's two sidebands, from a Norton current source behind a model of the mixer's output:
L_MIX_OUT, 150 fF, 2 kΩ, 1 pF), output 1 dB compression per tone: ss 0.08 → 1.11 dBm, VDD 1.0 V −0.60 →
1.48 dBm, ff 2.21 → 4.10 dBm. In the chain (build/check_chain.md, full sweep) OP1dB moved from 0.72 / −3.31 /
1.63 dBm to 1.78 / −2.90 / 3.52 dBm (tt/ss/ff) and from −3.74 to −1.95 dBm at 1.0 V; the chain's S22 from
−12.3 / −10.5 / −12.3 dB to −15.0 / −13.6 / −16.6 dB. Supply current and gain are unchanged (43.9 mA at ff).

**RFIN re-resonated.** With MP1's drain gone from RFIN, LIN (d_out 71.5 µm, 0.363 nH) resonated the node
well above 24 GHz, and the chain (current drive into RFIN) lost gain to it; the driver alone with its 50 Ω
source hardly noticed (S21 within 0.2 dB for LIN 71.5–100 µm, S12 and μ unchanged). In the chain at −40 dBm
(IF pair already 450/0.2 µm): LIN 71.5 / 78 / 85 / 92 / 100 µm gave 12.3 / 13.9 / 15.0 / 15.6 / 15.8 dB at ss,
19.1 / 20.4 / 21.1 / 21.4 / 21.4 dB at tt and 23.7 / 24.6 / 25.0 / 25.2 / 25.0 dB at ff: 100 µm (0.626 nH)
also narrows the spread over corners.

**Why the driver cannot carry OP1dB ≥ 2 dBm at 1.0 V.** The mixer is double-sideband: the driver amplifies
two tones of equal power (LO ± IF), so its per-tone 1 dB point lies 4–6 dB below its one-tone point. At
VDD 1.0 V the drain of M4 sits at about 0.90 V and can swing to about 0.25 V; a per-tone output of 2 dBm
into the drain's ≈ 50 Ω load needs a two-tone peak of 2·√(2·1.6 mW·50 Ω) ≈ 0.8 V, and about 16 mA of
peak current per tone. A lower load line (25–30 Ω) fits the voltage but needs 23–25 mA in M4 at 1.0 V,
i.e. about 29 mA at ff with today's supply sensitivity (+19 % over 1.0–1.32 V, below), while ff already
draws 43.9 of 45 mA. A random search over the bias and the output network (40 points: feed ratios, M1, the
five spirals, RLO, CO, CB; driver alone, S22 ≤ −12 dB, S12 ≤ −33 dB, μ ≥ 1.02) did not take the per-tone
OP1dB at 1.0 V above 2.0 dBm at any current the ff corner can afford. Longer (1 µm) PMOS feeds and wider
bias mirrors (tried) cut the supply sensitivity of M4's current only from +24 % to +19 %: what is left is
M4/M3's own channel-length modulation (+6.7 %), MB1's (+6 %) and MP2's (+4 %).

## Against the hand analysis (hand/README.md)

| item | hand | simulated design | why it moved |
|---|---|---|---|
| output device | 250 µm at 20 mA | 250 µm; 18.6 mA tt, 16.3 mA ss, 20.5 mA ff | The supply limit is ≤ 28 mA at ff. The mirror chain's V_DS dependence gives +10 % at ff and −12 % at ss (below), so tt sits at 18.6 mA. |
| stage-2 mirror | 1:10 (25 → 250 µm) | 1:10 (DC ratio 11.2 from CLM, as hand §1 predicts) | — |
| stage-1 mirror | 1:3, 10 µm in, 0.8 mA | **1:4**, 10 µm in, 0.83 mA (M2 3.7 mA) | Under large signal at ss, stage 1 clipped first (M1 and M2 swung to cut-off before M4). More M2 current and gain moved the 1 dB point up. In the earlier, untuned iterations 1:3 gave ≈0.4 dB less OP1dB at ss. |
| L_RES | 483 pH + C_B 2 pF | L_RES spiral 0.497 nH + C_B **0.55 pF** | See below. |
| per-stage isolation | −27 dB/stage (Q=12) → −54 dB | −39.0 to −41.4 dB for the driver | The low-impedance mirror node (X2, 1/gm3) isolates stage 1 only partly. The −54 dB sum was optimistic. |
| stage-1 neutralisation | (not sized) | none | M2's C_GD (~16 fF) would need L_RES ≈ 2.7 nH at 24 GHz. That is not a spiral with SRF above the band (L_BIG, 1.2 nH, already has SRF 42 GHz). D2 sees the low impedance of X2 through CC, so the Miller feedback of M2 is small, and the driver meets S12 without it. |

**C_B moved from 2 pF to 0.55 pF.** By eq. 3.21, L'_RES = L_RES − 1/(ω²C_B) = 0.497 − 0.080 = 0.417 nH. That resonates 105 fF at 24 GHz, against C_GD = 95 fF from the hand analysis. The extra ~10 fF is the spiral's own Cs/Cox and M4's drain-side fringe.

C_B also sets the output match, because the neutralising branch loads the drain. Compared with 0.55 pF, the hand value of 2 pF gave S12 −38.2 dB (a shallower null) and S22 −10.7 dB at tt, and 1.1 dB less current gain. The optimum sits between 0.45 and 0.7 pF. In both of those S12 stays ≤ −37.6 dB.

**Sensitivity to L_RES** (spiral diameter ±6 %, i.e. L 0.445 / 0.551 nH):
- S12 stays ≤ −34 dB and μ stays ≥ 1.04.
- S22 degrades to −7…−10 dB. The output match depends on the neutralisation.
- After an EM check of the real spiral, C_B is the trim (eq. 3.21).

## Stability

μ (Edwards–Sinsky) ≥ 1 over 1–60 GHz at tt/ss/ff. The minimum is at 1 GHz, 1.04–1.06. There S12·S21 is negligible and μ = 1/|S22| is set by the nearly lossless output (CO in series). Elsewhere μ ≥ 1.25, and in band μ ≥ 3.6. Rollett K ≥ 6.9.

Stability comes from three things, with no lossy stabilising resistor in the signal path:
1. **Neutralisation is also stabilisation.** Removing LRES+CB drops μ to 0.52–0.60 near 15 GHz at every corner. S21 also falls to 1–4 dB and S12 to −31…−34 dB.
2. **Both mirror inputs are low-impedance nodes** (1/gm plus the spiral losses), as thesis §3.2.2 notes for node B2. Removing LX2 gives μ 0.70 at 20 GHz.
3. **Spiral losses.** The spirals have Q of 9–12.

RLO (across the output choke) is not needed for μ: without it μ is the same to 0.01. It is a de-Q of the output tank that trades in-band S22 against gain. The driver alone was tuned with 1.67 kΩ (0.7–1.0 dB of S22 for 0.1–0.2 dB gain). In the chain (mixer output current into RFIN, stage 1 at 1:6) S22 at ss was then −9.5 dB, 0.5 dB short of the row; RLO = 552 Ω (l 4 µm) gives −12.3 / −10.5 / −12.3 dB at tt/ss/ff for 0.3 dB of conversion gain (measured with the chain's sp_rf and tran_one_tone benches; 800 Ω gave −10.0 dB at ss, no margin). The thesis's series R3 was not needed. The TOOLCHAIN first-look single stage needed resistive loading because it had no low-impedance node and no neutralisation.

## Measured (engine decks: kit corners + our spiral models; schematic level, no layout parasitics)

Corners: tt 27 °C 1.2 V; ss 125 °C 1.08 V (mos_ss, res_wcs, cap_wcs); ff −40 °C 1.32 V (mos_ff, res_bcs, cap_bcs).
- Band = 23.5–24.5 GHz, from `sp_band`. μ over 1–60 GHz is from `sp_driver`.
- Current gain Ai = |I(RFOUT→50 Ω)/I(into RFIN)| = |Z21/(Z22+50)|. It does not depend on the source impedance.
- OP1dB comes from the `tran_pout` sweep p_in_dbm ∈ {−30, −20, −14, −12, −10, −9 … −2, 0}, with the small-signal gain taken at −30 dBm, interpolated.

| corner | S21 @24G (min in band) | S11 @24G | S12 worst in band | S22 worst in band | min μ 1–60 GHz | Ai @24G (min in band) | OP1dB | supply current (op) | RFIN DC | output noise @24G |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.6 dB (13.1) | −7.9 dB | **−40.7 dB** | **−16.5 dB** | **1.05** (@1 GHz; band ≥ 4.6) | **18.1 dB** (17.3) | **6.5 dBm** | **24.8 mA** | 0.76 V | 5.8 nV/√Hz (−151.8 dBm/Hz) |
| ss | 10.8 dB (10.3) | −7.1 dB | **−39.0 dB** | **−13.8 dB** | **1.06** (band ≥ 3.6) | **15.8 dB** (15.0) | **4.1 dBm** | **21.7 mA** | 0.78 V | 5.4 nV/√Hz |
| ff | 15.1 dB (14.6) | −8.7 dB | **−41.4 dB** | **−16.6 dB** | **1.04** (band ≥ 4.4) | **19.0 dB** (18.3) | **7.6 dBm** | **27.2 mA** | 0.74 V | 5.7 nV/√Hz |

Limits: S12 ≤ −30 dB (aim −40), S22 ≤ −10 dB (aim −15), μ ≥ 1, OP1dB ≥ 5 dBm at tt and ≥ 3 dBm at ss, supply ≤ 28 mA at ff.
- All are met.
- S12 at ss is 1 dB short of the −40 dB aim.
- S22 at ss is 1.2 dB short of the −15 dB aim.

Other measured figures:
- Input impedance at 24 GHz: 117+5j Ω (tt), 127−12j Ω (ss), 108+6j Ω (ff). This is the load the mixer's output current sees.
- Output impedance at 24 GHz: 63 Ω (tt), 73 Ω (ss), 59 Ω (ff).
- Pout and Idd against Pin (tt), p_in −30 … 0 dBm: Pout −16.4 … 8.9 dBm. Under drive, Idd falls from 24.8 to 23.0 mA (the mirror rectifies).
- Check of the tran settings (ss, −5 dBm):
  - 3–4 ns window vs 9–10 ns window: Pout differs by 0.01 dB.
  - 0.5 ps vs 0.25 ps step: Pout differs by 0.01 dB.

### Where the OP1dB comes from

At the 1 dB point, M4's current swings about 70 % of its bias and the drain swings to ~0.3 V. M1, M2 and M3 approach cut-off at the same time (all the mirrors run at the same relative modulation).

With S22 ≤ −10 dB the drain cannot see a load much below its own output resistance. The output is therefore class-A current- and voltage-limited at once, and OP1dB scales with M4's bias (about 1 dB per 12 % of current). That is why ss (16.3 mA at 1.08 V) is the tight corner.

The bias chain's output-side devices (MB1, MP1/MP2, M4) all have V_DS ∝ VDD. Over 1.08–1.32 V this moves the currents by −7 %/+6 %. Process adds about ±5 %. Longer bias lengths (L = 2 µm for MB0/MB1, 0.3 µm PMOS) were tried and do not remove it. I attribute it to DIBL/CLM of the output-side devices, not to the references.

### Scratch procedure (for the record; files in /tmp only)

1. The circuit was first simulated as a hand SPICE netlist, with the same element list, through `kerf.deck.build_deck` and `kerf.run.run_deck`.
2. Spiral diameters, CB, CO, CC, RLO and W(M3) were tuned with a differential-evolution search. The objective was band-minimum Ai at tt plus 3× the ss OP1dB (fast 1 ps / 2.5 ns tran, checked against the 0.5 ps / 4 ns bench to within 0.07 dB). Constraints: S22 ≤ −12 dB and S12 ≤ −38 dB at tt and ss, μ ≥ 1.03.
3. The values were then rounded to the drawn ones above.
4. The schematic was generated from the same parameter set. Its engine results are identical to the hand netlist's.

## Benches (`benches/`, design/README.md conventions)

All benches have:
- the block as `x1` (`driver/driver.sym`); its VSS pin is node 0;
- `Vdd VDD 0 dc {vdd}`;
- `IBIAS0 0 IBIAS dc 100u` (ideal, from node 0 into the pin, so it is **not** in −i(Vdd));
- one `ANALYSIS` code block.

| bench | sources / nodes | analysis |
|---|---|---|
| `sp_driver.sch` | `V1 P1 0 dc 0 ac 1 portnum 1 z0 50` → ideal `CDC1` 1 nF → `RFIN`. `V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50` directly (RFOUT is DC-blocked inside the block; a second series cap left RFOUT floating at DC and ngspice needed gmin/source stepping). | `.sp lin 119 1e9 60e9` (0.5 GHz grid, includes 23.5/24/24.5 GHz) |
| `sp_band.sch` | same as sp_driver | `.sp lin 21 23.5e9 24.5e9` |
| `tran_pout.sch` | `Vs SRC 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10,p_in_dbm/10))} 24e9)` (EMF = 2 × the matched peak, so p_in_dbm is the available power) → `RS` 50 Ω → `CDC1` 1 nF → `RFIN`; `RL RFOUT 0 50`. Bench parameter `p_in_dbm` (condition). | `.tran 0.5p 4n 3n 0.5p` + `.save v(rfout) v(rfin) i(vdd)`: the record is 3–4 ns = 24 whole periods; FFT v(rfout) at 24 GHz on a 1 GHz grid |
| `op_supply.sch` | as tran (Vs dc 0, RS, CDC1, RL) | `.op`; supply current = −i(Vdd) |
| `noise_out.sch` | `Vs SRC 0 dc 0 ac 1` → `RS` 50 Ω → `CDC1` 1 nF → `RFIN`; `RL RFOUT 0 50` | `.noise v(rfout) Vs lin 21 23.5e9 24.5e9` |

## Engine features needed (not in kerf/ yet)

- **Driver measures** (kerf/figures.py has none):
  - `s_db_max_band` on a 2-port `sp` bench for s12_db and S22;
  - min μ over the sweep (`stability_k_mu`);
  - current gain |Z21/(Z22+50)| at f;
  - OP1dB from a `p_in_dbm` sweep of `tran_pout`: resample the adaptive-step record onto a uniform grid over the saved window (tstart = 3 ns), read the coherent FFT bin at 24 GHz, take the small-signal gain at the lowest p_in, and interpolate the −1 dB crossing.
- The tran control block is fine as it is. The window is set by the bench's `.tran` tstart, and one plot is written.
- **Spiral model (hand/spiral.py, not mine).** It uses R at 24 GHz for DC too. Over L_DRV_OUT this drops 0.11 V at 18 mA, against a real R_dc drop of 0.03 V. This shows in OP1dB (pessimistic, mainly at ss) and in the drain bias. A separate DC branch (R_dc + skin ladder) would fix it.
- **Spiral symbol (`spiral/spiral.sym`).** xschem emits a stub `.subckt spiral LA LB SUB model` / `model=L_RES` / `.ends` for it (no spiral.sch exists). ngspice ignores it, but the symbol could be made a primitive (or get a `spice_ignore`d stub) to keep netlists clean.

## Open issues

- **Schematic level only.** There is no layout, so no interconnect or pad parasitics. The `cap_cmim` model has no bottom-plate parasitic, and the spiral models are within ~2× on the substrate parts (hand/spiral.py).
  - C_B, and the diameters of L_DRV_X2 and L_DRV_OUT, are the trims after extraction.
  - S22 is sensitive to L_RES (±10 % in L → S22 −7…−10 dB).
- **Thin margins.**
  - OP1dB at ss: 4.1 dBm against a limit of 3.
  - Supply at ff: 27.2 mA against a limit of 28.
  - Both come from the ±10 % VDD/process dependence of the mirror bias. A VDD-independent bias (a regulated or cascoded PMOS feed, which needs more headroom than 1.08 V leaves) would let tt/ss run at the ff limit.
- **Source impedance.** OP1dB and the gain shape were measured with a 50 Ω source. In the chain the mixer drives RFIN with a current source into about 117 Ω, and stage-1 clipping may set in differently there. The chain's tran bench decides.
- No Monte Carlo yet. M4's current follows the MB0/MB1, MP0/MP2 and M3/M4 mismatch.

## Post-layout (the extracted view, `make pex`): the driver does not survive extraction yet
Measured 2026-12-16 on `sp_driver` at tt, schematic against the extracted layout (`kerf.pex`, capacitance
from Magic's `.ext`):

| | S21 at 24 GHz | peak S21 | S22 at 24 GHz | μ min |
|---|---|---|---|---|
| schematic | 16.0 dB | 16.0 dB at 24 GHz | −18.9 dB | 1.05 |
| extracted | −1.3 dB | 5.1 dB at ≈ 20 GHz | −4.4 dB | 1.07 |

Where the 17 dB go, found by removing one kind of parasitic from the extracted netlist at a time
(ngspice, same bench; the reduced and the unreduced netlists agree within 0.15 dB):
- all parasitic C removed: 6.9 dB; all parasitic R and C removed: 13.9 dB. The rest (2 dB) is the device
  description: every finger as drawn (w 2.5 µm, as/ad/ps/pd from the layout, `pre_layout=0`) instead of one
  instance per device with `ng` fingers.
- by net: the capacitance of X2 (M3/M4 gates, 240 fF, 164 fF of it to VSS) costs 4.6 dB and that of the output
  drain OD (153 fF) 3 dB. The resistance of X2 costs 3.7 dB. The feed from the LX2 lead to the 110 gates
  is 3.3 Ω (all gates in parallel), and 1.1 Ω of that is the one TopVia1 pad where the X2 spine drops onto
  the gate line. Each Metal2 gate strap adds about 2 Ω more.
- tried in the layout, extracted view at tt: gate line stacked Metal2–Metal5 along its whole length, −1.5 dB
  (no gain); plus a 14.5 µm feed pad (more TopVia1s), −0.9 dB. Smaller spirals (retuning for the parasitic
  C): L_DRV_X2 d_out 87 → 70 µm and L_DRV_OUT 114 → 95 µm give −0.5 dB. The loss is the tanks' Q, not only
  their frequency.

So the driver needs a layout-aware second pass before sign-off: both mirror-input nodes and the output
node must carry far less routing capacitance and resistance. Options: gate straps on both sides of every
row; the X2 and OD spines as short and narrow as the current allows; the spirals placed at the devices;
no VSS metal under the X2/OD plates. Then the tanks are retuned on the extracted view. Until that is done,
the post-layout chain fails its gain-related rows. The figures are in the closing notes and in the datasheet's
pre/post table.

### Session 10: the feeds, the gate feed and the ground pin

Three changes, each measured on `sp_driver` at tt on the extracted view (reduced netlist):

| layout | S21 at 24 GHz | peak S21 | S21 at 24 GHz, ss |
|---|---|---|---|
| as in session 9 | −1.3 dB | 5.1 dB at ≈ 20 GHz | |
| feeds at the cold ends (MP1 → NIN, MP2 → NX2; RFIN lead ends at its pin) | 1.5 dB | 5.8 dB at 20 GHz | −1.2 dB |
| + M4/M3 gate line fed from the X2 spine at every row (a Metal2 bridge and a Metal2–TopMetal1 stack per row), VSS pin beside RFOUT | 2.6 dB | 9.6 dB at 20 GHz | −0.1 dB |

The gate feed took X2's resistance from the largest loss to a small one: shorting X2's extracted resistors
now adds 0.8 dB to the peak (4.4 dB before). What is left, by removing one kind of parasitic at a time:
- the capacitance of X2, OD and D2 together: without it S21 at 24 GHz is 10.9 dB (peak 11.4 dB at 23 GHz);
  with also the resistance of X2, VSS and OD removed, 13.4 dB. The schematic has 16.8 dB; about 2 dB of the
  rest is the device description (every finger as drawn, `pre_layout=0`).
- extracted node capacitances: X2 221 fF, OD 154 fF, D2 72 fF. X2 and D2 are one RF node through CC
  (2.1 pF, 3 Ω at 24 GHz): 293 fF of routing and plate capacitance against about 320 fF of M3/M4 gate
  capacitance, so the node resonates at 20 GHz instead of 24. Magic's .ext gives X2's metal as Metal2
  509 µm² with 1183 µm of edge (the gate straps, 0.275 µm from the source and drain stripes of 12 rows, and
  the gate line), Metal5 1692 µm² (CC's bottom plate, 1400 µm², and its tab) and TopMetal1 1063 µm² (the
  spine); OD's as TopMetal1 2354 µm² (the 170 µm OD line, the drain bus top, CO's top plate) and Metal5
  1079 µm² (CB's bottom plate and its line to the drain bus).
- retuning the five spirals for the extracted view (a 36-point random search before the gate-feed change)
  reached 4.4 dB at 24 GHz, and put the schematic view at 8.8 dB with S22 −5.6 dB: not adopted. The spirals
  are shared by both views, and half a node's capacitance in routing is not something a spiral can absorb.

So the second pass this block still needs is a stage-2 layout made for 24 GHz: M4/M3 with gate straps that
do not run beside the source/drain stripes (straps above the row on Metal3+, stripes on Metal1/Metal2 only
between the fingers), CC turned into the X2 node's own plate next to M4, the spirals' leads landing on the
devices, and the OD bus and line as short as the current allows. The chain's post-layout figures follow
from the driver's (`docs/datasheet.md`, pre/post table).

### Each corner on its own RC extraction (issue 22)

Since issue 22 the extracted view runs tt on the kit's nominal Magic extraction `ngspice()`, ss on
`ngspice(hrhc)` (high R, high C) and ff on `ngspice(lrlc)` (low R, low C); the supply sweep and the Monte
Carlo run on tt's (`kerf/corners.py`, the table's `corners:`). Before, ss and ff ran on the nominal
extraction. The driver's own nets per style (`docs/pex_rc_corners.md`, `python -m kerf.pexreport --rc-corners`,
2026-12-17): X2 221 / 245 / 198 fF and 6.8 / 12.0 / 3.8 kΩ of summed segment resistance (nominal / hrhc /
lrlc), OD 154 / 170 / 138 fF. Via and contact resistances roughly double from lrlc to hrhc in the kit's
tech file, so the summed R moves more than the C (±10 %).

The chain's conversion gain (`tran_one_tone`, 0 dB state) with the driver alone extracted, the other blocks'
schematics (same report): tt 4.7 dB; ss −1.7 dB on the nominal extraction, −4.3 dB on hrhc; ff 8.9 dB on the
nominal, 10.9 dB on lrlc. The whole chain extracted (CI short form, `docs/pex_rc_chain_short.md`,
`python -m kerf.pexreport --rc-table --block chain --short`, 2026-12-17), nominal → paired extraction:

| figure | ss | ff |
|---|---|---|
| conv_gain_db | −15.3 → −19.6 dB | −4.2 → −0.2 dB |
| op1db_dbm | −39.5 → −44.5 dBm | −20.4 → −16.4 dBm |
| oip3_dbm | −27.7 → −32.7 dBm | −10.3 → −6.2 dBm |
| lo_leak_dbc | −28.0 → −22.5 dBc (now FAIL) | −29.9 → −30.6 dBc |
| s22_db | −3.96 → −3.90 dB | −4.09 → −4.12 dB |
| idd_total_ma | 29.2 → 28.7 mA | 40.7 → 41.0 mA |

The wiring corner widens the spread of the extracted chain's gain by about 8 dB (from 11 dB to 19 dB between
ss and ff). The layout pass this block needs (above) must be judged on the paired extractions: at ss the
driver's gate and drain nodes lose another 2.6 dB of chain gain to the high-R high-C wiring.
