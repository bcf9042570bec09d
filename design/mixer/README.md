# 24 GHz self-switching up-conversion mixer

Pins of `mixer.sym`, in order: `VDD VSS IFP IFN LOP LON RFO IB`.
- `IFP`/`IFN` take the attenuator's outputs (0 V DC, 50 Ω/side terminations inside the attenuator); the mixer AC-couples them.
- `LOP`/`LON` take the LO, 23.9 GHz, 4 dBm per side from 50 Ω (the bench's ideal sources; no balun in the block).
- `RFO` is DC-blocked and drives the driver's low-impedance mirror input (`RFIN`, ≈117 Ω at 24 GHz).
- `IB` takes 100 µA into the pin (from the chain's IREF splitter).

Kit devices only (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`) plus our `spiral/spiral.sym` (`L_MIX_OUT`, geometry in `design/spirals.yaml`).
The schematic is drawn in the lab-pin style of the other blocks; the sizes below are its attributes.

## Topology (thesis Sec. 3.2.1, Figs. 3.7–3.10, eq. 3.1–3.8)

Per path (A: IF+, LO+; B: IF−, LO−):

```
 VDD ──────────┬───────────────────────────────── LM (L_MIX_OUT) ── OUT ──||CO── RFO
               MP (IF gm, PMOS)                                     │
 IFx ─||CI─ G ─┘  (G biased from VBP through RB)                    │ (shared by A and B)
               A (summing node) ──────── MS (self-switch, gate VB2) ─┘
 LOx ─||CL─ GL ─ MN (LO gm, NMOS) ─ A
            RT to VBL (decoupled by CDL); VBL = OTA output through RO
 OTA: + input = A (through RF/CF low-pass), − input = VREF
```

- The IF current of the PMOS and the LO current of the NMOS sum at node A (thesis Fig. 3.7: the PMOS and the NMOS share the DC current).
- The self-switch MS, gate at VB2, source at A, conducts when the summed current pulls A down: it is switched by the polarity of its own input (eq. 3.5–3.6).
- The switch drains of both paths join at `OUT`; the two paths' LO terms (±B/2 of eq. 3.5–3.6) cancel there, and the mixing terms add (eq. 3.7).
- `LM` from VDD resonates the switch drains at 24 GHz and carries their DC; `CO` couples the RF current into the driver.

### Bias, all from IB
- `MB0` (diode) takes IB. `MB1` sinks 31 µA from the PMOS diode `MPD` (2.5 µm, one finger of the IF device): `VBP`.
  The IF PMOS (450/0.2 µm, 180 fingers) runs at 120 × the diode's current (MPD is 3.75/0.2 µm): 3.4 mA per path (tt).
- `VREF = VDD/2` from the rppd divider `RR1`/`RR2` (10 kΩ each), decoupled by `CREF`.
- `VB2 = VREF + V_GS(threshold density)` from the replica `MREP` (one 2.5 µm finger of the switch, source on VREF), fed 20 µA by `MPRR`.
  The switches are therefore biased at the same current density as the replica, tracking process and temperature (thesis: V_GS3 = V_TH3).
- The feedback (thesis Fig. 3.9) holds each summing node at VREF. Our OTA drives the LO NMOS's gate bias (`VBL`, through `RO` = 2 kΩ and the LO termination `RT`), not the IF PMOS's gate:
  - the LO gate is already a low-impedance, decoupled node (`CDL` is the LO termination's AC ground), so the loop has one dominant pole there and settles in ≈ 10 ns (τ measured at ss), which keeps the chain's transients short;
  - the IF gate keeps a plain AC coupling (`CI` 4 pF, `RB` 20 kΩ), so the loop never sees the IF coupling's 80 ns time constant;
  - the loop gain at the 100 MHz IF is small, so the loop does not cancel the IF current.
- `RO` (2 kΩ) isolates the OTA from the LO node. With `RO` = 100 Ω the two loops oscillated differentially near 20 GHz (seen in a transient as a growing oscillation); with 2 kΩ they are stable at every corner.

### Sizes (L = 0.13 µm unless stated)

| device | W / L | ng | role |
|---|---|---|---|
| MPA, MPB | 450 µm / 0.2 µm | 180 | IF transconductors (3.4 mA each, tt); 300 µm / 0.13 µm until session 10, see "LO leakage under mismatch" |
| MNA, MNB | 65 µm | 26 | LO transconductors |
| MSA, MSB | 100 µm | 40 | self-switches |
| MOIP/MOIM (A, B) | 32 µm / 1 µm | 4 | OTA input pairs |
| MOLD/MOLO (A, B) | 16 µm / 1 µm | 2 | OTA mirror loads |
| MOTA, MOTB | 4 µm / 1 µm | 1 | OTA tails, 100 µA |
| MB0 / MB1 / MB3 | 4 / 1.25 / 0.4 µm, L 1 µm | 1 | reference mirror |
| MPD | 3.75 µm / 0.2 µm | 1 | VBP diode (1/120 of an IF device) |
| MPR / MPRR | 2 / 4 µm, L 1 µm | 1 | replica feed |
| MREP | 2.5 µm | 1 | switch replica |

| passive | value | drawn |
|---|---|---|
| CIA, CIB (IF coupling) | 4 pF | cap_cmim 51.6 µm square |
| RBA, RBB (IF gate bias) | 20 kΩ | rppd 1 × 77.6 µm |
| CLA, CLB (LO coupling) | 1 pF | cap_cmim 25.8 µm |
| RTA, RTB (LO termination) | 100 Ω | rppd 4 × 1.28 µm |
| CDLA, CDLB (VBL decoupling) | 1 pF | cap_cmim 25.8 µm |
| ROA, ROB (OTA isolation) | 2 kΩ | rppd 1 × 7.5 µm |
| RFA/CFA, RFB/CFB (OTA input filter) | 5 kΩ / 0.2 pF | rppd 1 × 19.2 µm / cap_cmim 11.5 µm |
| RR1, RR2 (VREF) | 10 kΩ | rppd 1 × 38.7 µm |
| CBP, CB2, CREF | 2 pF | cap_cmim 36.5 µm |
| CO (RF coupling) | 1 pF | cap_cmim 25.8 µm |
| LM | L_MIX_OUT: d_out 120 µm, w 8 µm, 1 turn, 0.277 nH, Q 11.5 | TopMetal2 |

## How the sizes were found (scratch simulations of the whole chain, then the engine)

- **Output tank.** An AC injection at `OUT` into the real driver gave the current gain to the 50 Ω load as a function of the tank spiral. With 40 switch fingers the best spiral is ≈ 0.28 nH (one turn, 120 µm): 18.0 dB, against 14.0 dB with the 0.5 nH first guess.
- **Switch width.** 40 fingers instead of 20 lowered the compression (the summing node's impedance falls, so more of the LO current reaches the switch) and, with the tank retuned, cost no gain.
- **Compression.** Where it comes from was measured by replacing blocks: with an ideal IF current source the mixer compressed the same, so the PMOS is not the cause; the summing node swings from about 0.15 to 0.9 V at the LO rate, so the transconductors leave saturation as the IF grows. More LO current helps (+6 dB LO power made the chain linear to −14 dBm), so does a larger switch; the driver's stage 1 had to go from 1:4 to 1:6 for gain (design/driver/README.md).
- **LO leakage under mismatch.** Mismatch was switched on for one device group at a time (the kit's per-instance `mm_ok`), 8 seeds each, at −15 dBm IF:

  | mismatch only in | median | worst of 8 |
  |---|---|---|
  | OTA (4 µm / 0.5 µm input pair) | −24.7 dBc | −17.8 dBc |
  | IF PMOS pair | −30.3 | −20.8 |
  | switches | −33.3 | −24.4 |
  | LO NMOS pair | −36.6 | −28.6 |
  | bias devices | −42.1 | −40.7 |
  | none | −42.2 | −40.9 |

  The OTA's offset moves one summing node against the other, and with it the switch's threshold current: it dominated. The OTA input pair is now 32 µm / 1 µm (σ(ΔV_T) ≈ 0.7 mV): over the same 8 seeds the whole chain went from median −27.6 / worst −16.3 dBc to median −33.0 / worst −26.9 dBc.
  A 600 µm IF PMOS at the same current would halve the PMOS term too, but cost 1 dB of gain at every corner; at ss the gain has no dB to give.
- **Simulation accuracy.** The benches use a 1 ps step. At 2.5 ps the chain's gain moved by ±0.6 dB from one IF level to the next (trapezoidal truncation errors of the large LO leaking into the RF bin), which faked a gain expansion and IM3 products; at 1 ps the gain agrees with a 0.5 ps run within 0.1 dB and is flat with level.

## LO leakage under mismatch (session 10): the IF pair is the largest share
Mismatch switched on for one device group at a time (the kit's per-instance `mm_ok`, 10 fixed seeds,
chain at tt, IF −15 dBm; design as of the driver's cold-end feeds, IF pair still 300/0.13 µm):

| mismatch only in | median | worst of 10 |
|---|---|---|
| all MOS (passives typical) | −29.6 dBc | −24.8 dBc |
| IF PMOS pair MPA/MPB | −28.2 | −25.8 |
| LO NMOS pair MNA/MNB | −38.1 | −30.7 |
| switches MSA/MSB | −40.3 | −31.3 |
| OTAs (input pairs, loads, tails, RO, RF) | −43.9 | −32.3 |
| LO terminations RTA/RTB | −44.2 | −44.0 |
| every rppd and cap_cmim (MOS typical) | −44.1 | −41.2 |

The IF pair alone gives almost the whole spread. Its current mismatch does not reach the switches (each
loop holds its summing node at VREF, so both switches see the same V_GS); it moves each path's LO NMOS
bias by the difference, and with it that path's LO current, which the two paths no longer cancel. The IF
devices work at 100 MHz, so they can be longer: 450/0.2 µm has the same W/L (the same current at the same
gate bias) and 2.3 times the area (σ(ΔV_T) / 1.5). Over the same 10 seeds the LO leakage went from p95
−24.3 / median −29.8 dBc to −29.2 / −35.6 dBc (at L = 0.195 µm; 0.2 µm is the generator's grid). It costs
about 1.1 dB of conversion gain at tt and ss (the longer drain adds capacitance at the summing node), which the
driver's re-resonated input (L_DRV_IN d_out 100 µm, design/driver/README.md) more than returns. A 600/0.26 µm
pair (4 times the area) reached −30.5 dBc but cost 2.6 dB at ss, more than the table leaves.

## A measured option, not taken: a larger LO termination (RT)
`RT` (the LO pin's 100 Ω termination to the bias node) sets the LO swing at the NMOS gates: 0.67 V peak
from the 4 dBm / 50 Ω source. With a larger RT the gate sees more of the source's EMF (the port then is
a capacitive gate, S11 near −2 dB instead of about −6 dB; the table has no LO-match row). In the chain
(session 10 design, engine decks, IF −40 … −8 dBm, OP1dB interpolated on that sweep):

| RT | gain tt / ss / ff / 1.0 V | OP1dB tt / ss / ff / 1.0 V | supply current at ff |
|---|---|---|---|
| 100 Ω (as drawn) | 21.3 / 15.7 / 25.0 / 18.4 dB | 1.2 / −2.6 / −1.7 / −2.3 dBm | 43.1 mA |
| 300 Ω | 20.1 / 15.4 / 22.2 / 17.9 dB | 1.7 / −1.5 / 3.1 / −2.0 dBm | 44.0 mA |
| 400 Ω | 19.9 / 15.3 / 21.8 / 17.7 dB | 2.0 / −1.4 / 3.1 / −1.8 dBm | 44.2 mA |
| 400 Ω, M2 50 µm | 18.6 / 13.6 / 20.8 / 16.5 dB | 1.6 / −2.9 / 3.8 / −2.5 dBm | 43.1 mA |

More LO current (B) lifts the compression where the mixer limits it and flattens the gain (ff −3 dB: the
dynamic range at ff would gain about 8 dB), but the LO's rectified current raises the ff supply to within
0.8 mA of the 45 mA limit, and OP1dB still misses 2 dBm at ss and 1.0 V. Cutting stage 1's current to pay for
it (M2 60 → 50 µm) gives the OP1dB at ss back. Not adopted: it trades a passing row's margin for failing
rows that stay failing; it belongs with a bias that does not rise 25 % from 1.0 to 1.32 V.

## Post-layout: the mixer's wiring per RC corner (issue 22)

The chain's conversion gain (`tran_one_tone`, 0 dB state) with the mixer alone extracted and the other
blocks' schematics (`docs/pex_rc_corners.md`, `python -m kerf.pexreport --rc-corners`, 2026-12-17): tt 6.8 dB
against 21.3 dB on the schematic, so the mixer's layout alone costs 14.5 dB at tt; ss 0.5 dB on the nominal
extraction and −1.2 dB on `ngspice(hrhc)`; ff 10.6 dB on the nominal and 12.6 dB on `ngspice(lrlc)`. Its
heaviest signal nets are the summing nodes A1/A2 (313 fF each at nominal, 349 fF hrhc, 277 fF lrlc) and the
IF PMOS gate GPA (222 fF). Where these dB go has not been split net by net yet: that is the mixer's part of
the layout pass the driver's README describes (Post-layout).

## Measured
See `build/check_chain.md` (`make main`) for the table over corners and mismatch; the closing numbers of the current design are in the chain's README.

## Open: the bias loop sets the noise floor (dynamic-range row)
Measured on 2026-12-16, not yet taken into the design (it moves a passing row to its edge; see the last point).

- **Where the noise comes from.** `.noise` at the summing nodes A1–A2 over 90–110 MHz (the bench `noise_out`, tt, LO off), input-referred to the 100 Ω IF source: 12.7 nV/√Hz, so NF ≈ 20 dB at the summing node; the IF source itself is ≈ 1 % of the output noise.
  About 80 % comes from the OTA loop: the OTA's output current charges `CDL` (1 pF), so the LO gate sees the OTA's input noise (its devices and the 5 kΩ `RF`) times g_m,OTA/(ωC_DL) ≈ 1.6 at 100 MHz, and the LO NMOS turns it into current at the summing node.
- **What moves it** (same bench, one change at a time):

  | change | input-referred noise at A1–A2 |
  |---|---|
  | as drawn | 12.7 nV/√Hz |
  | `CDL` 4 pF | 7.0 nV/√Hz |
  | `CDL` 4 pF and `CF` 2 pF (RF·CF pole 16 MHz) | 6.5 nV/√Hz, but the loop then has two poles and rings: the summing nodes settle in ≈ 120 ns instead of ≈ 20 ns (tran, tt) |
  | `RF` 500 Ω, `CF` 2 pF, `CDL` 4 pF | 6.5 nV/√Hz, and `RF` now loads A at 24 GHz: −2.3 dB gain |

- **The catch.** With `CDL` 4 pF (chain short form, tt/ss/ff): DR 65.7 / 66.2 / 59.6 dB (as drawn 56.0 / 62.8 / 49.6 in the same short form), LO leakage nominal −41 dBc, but conversion gain 17.9 / 12.3 / 21.5 dB instead of 20.2 / 13.7 / 24.8 dB.
  The loop's gain at the 100 MHz IF is near 1 with `CDL` 1 pF, and its peaking adds 2–3 dB to the conversion gain (and widens the gain spread over corners to 11 dB). A slower loop removes that, and the gain row at ss keeps only 0.3 dB of margin.
- **Next step.** A slow, single-pole loop (`CDL` 4 pF or more) plus about 2 dB of gain from elsewhere (the driver's stage-1 ratio 1:6 → 1:7 costs about 1.5 mA; ff is at 44 of 45 mA). Even then the dynamic range stays below 70 dB at ff: DR = OP1dB − G − NF + 101 dBm in 20 MHz. With G ≈ 21 dB at ff, passing needs NF ≤ 8 dB after the 3 dB folding allowance, or a higher OP1dB. The row needs the mixer's compression fixed first (summing-node swing, see above).
