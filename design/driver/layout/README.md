# Driver layout

`driver.tcl` is a Magic script that draws the whole 24 GHz driver (`design/driver/driver.sch`). Its GDS is built into `build/layout/driver/`, which git ignores. Nothing built is committed.

```
make layout BLOCK=driver   # python -m kerf.layout --block driver: netlist -> params.tcl -> Magic -> driver.gds, area, guard rings
make drc    BLOCK=driver   # python -m kerf.drc --block driver: the kit's KLayout DRC, full deck minus density (antenna on)
make lvs    BLOCK=driver   # python -m kerf.lvs --block driver: the kit's KLayout LVS (deep) against the xschem LVS netlist
```

Results on this machine (Magic 8.3.629, KLayout 0.30.8):

| check | result | time |
|---|---|---|
| layout | 499.0 × 447.0 µm = **0.223 mm²** (bounding box; most of it the five spirals' IND keep-outs; 470.5 µm wide until L_DRV_IN grew to 100 µm in session 10) | Magic 1.6 s |
| DRC | **0 markers**, 893 rules: main deck, sg13g2_maximal, recommended, antenna (density/fill skipped) | 27 s |
| LVS | **PASS**: 21 devices, 12 nets, 5 pins. W/L and gate fingers per MOS, w/l per cap and rppd, spiral geometry against `spirals.yaml`, and the port order | 6 s |
| guard rings | every MOS group is inside a closed p+ ring tied to VSS | 1 s |

`tests/test_layout_driver.py` runs all of the above plus the planted faults and the damaged LVS references: 19 tests, 33 s with `pytest -n 2` on this machine shared with other jobs, with one shared DRC run.

## The block's interface (port order)
`driver.tcl` states the ports in the order of `design/driver/driver.sym`: `set PORTS {VDD VSS RFIN RFOUT IBIAS}`. `PIN` makes each pin label a Magic port whose index is the pin's place in that list, and stops on a pin that is not in it. Before `gds write` the script reads Magic's port indices back from the drawn cell and prints them (`KERF_PORT <i> <name>`). `kerf.layout` writes them into the GDS as text properties, and `kerf.lvs` compares that order with the reference's `.subckt` line (a mismatch reads `port order: A and B swapped (...)`). The kit deck pairs pins by name only, so this comparison is the one that sees a swap.

## Where the sizes come from
The script contains no device size.

- **MOS, cap and rppd sizes.** As for the attenuator, `kerf.layout` writes `params.tcl` from the xschem LVS netlist, e.g. `set DEV(M4) {kind nmos model sg13_lv_nmos w 250 l 0.13 m 1 ng 100 nets {OD X2 VSS VSS}}`. Caps are `kind cap_cmim ... w 44.7 l 44.7`.
- **Spirals.**
  - A spiral instance is netlisted as `XLRES X2 NR VSS L_RES`. `kerf.lvs.parse_cdl` takes its geometry from `design/spirals.yaml` (through `hand.spiral.load_spirals`, the same reader the model uses): `set DEV(LRES) {kind spiral model L_RES w 8 s 2.1 d 59.8 dout 96 turns 2 ...}`.
  - `d` is `SpiralGeometry.d_in_um`, the inner diameter that Magic's `inductor2` takes as `diameter`.
  - The same YAML entry is written into the LVS reference. The layout and the model therefore read one source.

## What comes from the kit, and what is ours
- **From the kit:** only the generators, through `magic::gencell_makecell sg13g2::`:
  - `sg13_lv_nmos` and `sg13_lv_pmos` (guard 1, conn_gates 1, gate straps on Metal2);
  - `rppd`, in the attenuator's wrapper with the EXTBlock mask hint;
  - `cap_cmim`;
  - `inductor2`.
- **Ours:** everything else. That is the S/D stripes, buses, via stacks, TopMetal1 and TopMetal2 routing, the group p+ rings, the ring taps and the pin labels.
- **Three facts about the generators, and what is done about each:**
  1. **`cap_cmim` clamps w and l to 30 µm by default.** Its `wmax`/`lmax` are raised to 75 µm. The kit's only size rule is MIM.g (≤ 5625 µm² per device). The caps are drawn at their schematic sizes (19.15–44.7 µm).
  2. **`inductor2` must be called with `units internal`.** With microns, its leads run to −200× the keep-out: the lead bottom is computed with `magic::u2i` and then set through `box values`.
  3. **`inductor2` with more than one turn violates TM2.b for every width above 4 µm.**
     - Each crossover cuts the TopMetal2 rings, and the ring ends stick out `w/2 − 2` µm beyond their TopVia2 areas.
     - There they come 0.587 µm from the crossover diagonal for w = 8 µm (the KLayout deck reports 9 TM2.b markers per spiral).
     - The script erases that stub: TopMetal2 only, inside the generated cell, two boxes per crossover. The ring then ends on its via area, exactly 2.0 µm from the diagonal, as the generator intends for narrow widths.
     - No other shape of the cell changes. Turns, width, space and diameter are untouched, and the LVS extraction confirms them (below).

## How the spirals are recognised in LVS
The kit deck extracts a two-port inductor device named `inductor`, with parameters `w s d nr_r` (`rule_decks/ind_extraction.lvs`, `custom_extractor.lvs: calc_ind_params`). It needs four things:
- the IND layer (27/0);
- IND pin boxes (27/2) where the leads cross the IND edge;
- IND texts `LA`/`LB` (27/25);
- a TEXT (63/0) label `inductor2*` inside IND.

Magic writes only 27/0; its GDS output has no rule for the other layers. So `kerf.layout.mark_spirals` adds them after Magic, in each generated `inductor2` cell, from the cell's own leads:
- a pin box of the lead's width, from 1 µm inside to 1 µm outside the IND edge;
- the two texts;
- the `inductor2` label.

Nothing else of the cell is touched. The deck then:
- takes the spiral's metal inside IND out of the routing;
- connects the device through the pin boxes to our TopMetal1 lead extensions;
- ties its substrate terminal to the substrate (VSS, through the p+ rings).

**Reference netlist.** `kerf.lvs.reference_cdl` rewrites each spiral call into the deck's device with the YAML geometry:
- `XLRES X2 NR VSS L_RES` becomes `LLRES X2 NR VSS inductor w=8u s=2.1u d=59.8000u nr_r=2 m=1`;
- xschem's empty `.subckt spiral` stub is dropped.

**Terminal order.** The deck orders the two ports by x: the left one is terminal 1. So every spiral is placed with LA on the left. The top row is drawn as generated, with the leads down. The bottom row is mirrored in y, never rotated.

**Comparison.** The deck compares w, s and d within 5 %, and `nr_r` with KLayout's default 1e-6 (the kit's `run_lvs.py` on the driver's GDS against its reference with `nr_r=3` for the 2-turn L_RES, all else equal, gave Status FAIL on 2026-12-17; the unchanged reference gave PASS). `kerf.lvs.spiral_problems` adds a comparison against `spirals.yaml`:
- turns exactly;
- width and outer diameter within 0.5 %;
- space within the deck's 5 %.

The outer diameter is d + 2(n−1)s + 2nw, which does not depend on the measured s. The space gets the looser tolerance because the deck measures s as the minimum TopMetal2 space in the coil. At the crossovers that is the TM2.b minimum of 2.0 µm, not the ring space of 2.1 µm.

Extracted on the real layout (yaml in brackets):

| spiral | w | s | d (inner) | turns |
|---|---|---|---|---|
| LIN (L_DRV_IN) | 6.0 (6) | 2.001 (2.1) | 43.50 → d_out 71.5 (71.5) | 2 (2) |
| LD2 (L_DRV_D2) | 6.0 (6) | 2.001 | 91.00 → 119.0 (119) | 2 |
| LX2 (L_DRV_X2) | 9.998 (10) | 2.1 | 67.00 → 87.0 (87) | 1 |
| LRES (L_RES) | 7.997 (8) | 2.005 | 60.00 → 96.0 (96) | 2 |
| LO (L_DRV_OUT) | 7.997 (8) | 2.005 | 78.00 → 114.0 (114) | 2 |

## Floorplan
A device strip, y 0…90 µm, runs between two rows of spirals. The spirals' leads point into the strip.

| column | top row (leads down) | strip | bottom row (mirrored, leads up) |
|---|---|---|---|
| A | LIN (RFIN, NIN) | stage 1 (M2 ×2 rows, M1) with its own p+ ring; CIN under the NIN lead | bias block (MB1/MB0 nmos L = 2 µm, MP1/MP0 pmos, CPB) in one p+ ring |
| B | LD2 (VDD, D2) | VDD spine on TopMetal1 joining the two VDD leads; CC on the D2 lead; CO on the OD line; RLO between the spine and the OD line | LO (VDD, OD) |
| C | LX2 (X2, NX2) | X2 spine on TopMetal1 joining the two X2 leads; stage 2 (M4 ×10 rows, M3 ×2 rows) and MP2 in one p+ ring, left of the spine; CX2 and CB right of it | LRES (X2, NR) |

Spirals of one column share their lead x, so X2 (LX2 and LRES) and VDD (LD2 and LO) each join on one straight spine across the strip.

**MOS stacks.** M4/M3, M2/M1, MB1/MB0 and MP1/MP0 each share gate and source, and each pair is one stack of generator rows. Each row has:
- a source stripe (lower half) on the even columns;
- a drain stripe (upper half) on the odd columns;
- Via1 on every column.

Shared elements and connections:
- A gate line on Metal2 joins both gate straps of every row.
- A source bus runs beside the gate line. The drain buses are on the far side.
- A diode row's drain stripe goes to the gate line instead.
- Each row's generator guard ring is tied to its source stripe.
- Each stack's group p+ ring is tied to VSS through the source bus.

M4 is drawn as 10 rows of 10 fingers (W/ng = 2.5 µm, as the schematic). LVS sees one device: W 250 µm, 100 fingers.

**Long runs** use TopMetal2 tracks across the strip:
- VDD (top) and VSS (bottom), 5.5 µm;
- D2, X2 and PB, 2.5 µm;
- RFOUT, 5 µm, to the block's right edge.

Tracks narrower than 2.5 µm keep 2.0 µm from each other. A track next to a wider one keeps 5.0 µm, following the recommended rule TM2.bR.

**Pins**, with the schematic's names, sit on TopMetal2 at the block edge: VDD, VSS, RFIN, IBIAS on the left, RFOUT on the right.

## Current paths (about 25 mA from VDD, 18.6–20.5 mA in M4)
TopMetal1 and TopMetal2 carry 15 and 16 mA/µm (process spec 2.15, quoted in `spirals.yaml`).

- **Output path.**
  - LO lead 8 µm, OD line on TopMetal1 6 µm.
  - The M4 drain bus is 8 µm wide, with Metal3–TopMetal1 stacked over its full length.
  - In every M4 row, the drain and source stripes are Metal2 + Metal3 + Metal4 in parallel (3 × 0.8 µm). A stripe collects its row's 2 mA and carries all of it where it enters its bus: 0.83 mA per µm of width.
- **VDD path.** VDD rail 5.5 µm on TopMetal2; spine 9 µm on TopMetal1.
- **VSS path.** Stage-2 source bus 8 µm, stacked to TopMetal1, then TopVia2 onto the 5.5 µm VSS rail.
- **Stage 1.** M2 carries 3.7 mA: 2 rows, stripes on three levels, D2 on a 2.5 µm TopMetal2 track.

The kit's limits for Metal1–Metal5 were not at hand in readable form here; the process spec is a PDF. The thin-metal paths above were sized for ≤ 1 mA/µm. Two exceptions:
- M3's diode rows carry 0.83 mA each on a 0.8 µm Metal2 stripe. This is the highest thin-metal density in the block.
- M1's single diode row carries 0.83 mA on a 0.8 µm Metal2 stripe.

Check both against the spec's Metal2 limit before tape-out.

## Planted faults
Nothing in the script builds a fault. Each planted layout fault is a unified diff of `driver.tcl` under `tests/faults/`, whose first line says that it is a deliberate test bug. The tests apply it to a copy of `design/` (the driver and the spiral symbol its schematic instantiates) with `tests/damage.py` (`patched_build`, `kerf.plant.apply_patch`) and build that copy. When the switch was removed (2026-12-17), a KLayout XOR of every layer (and of the texts) found each patched build identical to what the script's former environment switch drew for the same fault, and the real layout identical to the one drawn before; that comparison was a one-off KLayout script outside the repository, not a test.

Results (tests/test_layout_driver.py, and tests/test_pex.py for the gate feed):

| fault (tests/faults/) | drawn wrong | caught by |
|---|---|---|
| `driver_m4_fewer_fingers.patch` | M4 with 90 fingers and W 225 µm (schematic 100 fingers, 250 µm) | LVS: `device M4 <-> layout $4 (sg13_lv_nmos): W layout 225 vs schematic 250; fingers layout 90 vs schematic ng=100 m=1` |
| `driver_m4_drawn_narrower.patch` | M4 240 µm wide (schematic 250) | LVS: `device M4 <-> layout $4 (sg13_lv_nmos): W layout 240 vs schematic 250` |
| `driver_lres_smaller_diameter.patch` | LRES with inner diameter 50 µm (`spirals.yaml`: 59.8) | LVS, deck status FAIL too: `device LRES <-> layout $13 (spiral L_RES): outer diameter layout 86.200 vs spirals.yaml 96 um (inner: layout 50.202, yaml 59.8)` |
| `driver_lres_one_turn.patch` | LRES with 1 turn (`spirals.yaml`: 2) | LVS, the turns comparison against `spirals.yaml` (`kerf.lvs.spiral_problems`): `device LRES <-> layout $13 (spiral L_RES): turns layout 1 vs spirals.yaml 2; outer diameter layout 75.800 vs spirals.yaml 96 um (inner: layout 59.806, yaml 59.8)` |
| `driver_stage2_without_ring.patch` | stage 2 (M4, M3, MP2) without its p+ ring; the ring's Metal1 and its taps stay | guard-ring check: 2 MOS groups without a closed p+ ring |
| `driver_x2_gate_feed_top_only.patch` | the M4/M3 gate line fed from the X2 spine at its top only, without the per-row bridges (LVS passes it: the gate line is one net either way) | `tests/test_pex.py::test_extracted_driver_gain_needs_the_per_row_gate_feed`: the extracted driver's peak S21 at tt must fall by more than 2 dB |
| `spirals.yaml` edited in a copy (L_DRV_OUT d_out 114 → 120), the layout unchanged | — | LVS of the real GDS: `LO ... vs spirals.yaml 120` |

## The LVS reference damaged in a copy (tests/test_layout_driver.py)
The block's own GDS (the one the module's full DRC run passed, by its sha256) is checked against a copy of its xschem LVS netlist, damaged by `tests/damage.py`:

| copy | caught by |
|---|---|
| undamaged | passes LVS: 21 devices; ports `VDD VSS RFIN RFOUT IBIAS` in the layout, the build and the `.subckt` line |
| the MIM capacitor CC's `w` (37.4 µm) 1.5 × `SIZE_REL` (1e-6) larger, and smaller | LVS: `device CC <-> layout $6 (cap_cmim): w layout 37.4 vs schematic 37.4000561` (`37.3999439` for smaller) |
| CC's `w` 0.5 × `SIZE_REL` larger, and smaller | passes LVS (inside the tolerance) |
| RFIN and RFOUT swapped in the `.subckt` line | LVS, one line only: `port order: RFOUT and RFIN swapped (the schematic's .subckt line has RFOUT at position 3 and RFIN at 4; the layout has RFIN at 3 and RFOUT at 4)`; the deck's own status is PASS |

## Open points
- **Area.** The five spirals' keep-outs take half of the 0.21 mm². The generator draws each one 30 µm beyond the coil.
  - Neighbouring keep-outs sit 2 µm apart. Between octagons that leaves about 35 µm of metal-free space.
  - Packing the octagons diagonally, or placing caps in the corner triangles, would save perhaps 10–15 %.
- **Layout parasitics are not yet in the driver's simulation.**
  - The X2 and OD connections each run about 60–100 µm inside the strip.
  - C_B and the L_DRV_X2/L_DRV_OUT diameters are the trims after extraction (design/driver/README.md).
