# Mixer layout

`mixer.tcl` is a Magic script that draws the whole self-switching up-mixer (`design/mixer/mixer.sch`). Its GDS is built into `build/layout/mixer/`, which git ignores. Nothing built is committed.

```
make layout BLOCK=mixer   # python -m kerf.layout --block mixer: netlist -> params.tcl -> Magic -> mixer.gds, area, guard rings
make drc    BLOCK=mixer   # the kit's KLayout DRC, full deck minus density (antenna on)
make lvs    BLOCK=mixer   # the kit's KLayout LVS (deep) against the xschem LVS netlist
```

Results on this machine (Magic 8.3.629, KLayout 0.30), with the schematic as of this writing:

| check | result | time |
|---|---|---|
| layout | 190.5 × 419.1 µm = **0.080 mm²** (bounding box; 0.032 mm² of it is the spiral's 180 µm keep-out; 189.9 × 400.3 µm until the IF pair became 450/0.2 µm in session 10) | Magic 3 s |
| DRC | **0 markers**, 893 rules: main deck, sg13g2_maximal, recommended, antenna (density/fill skipped) | 26–40 s |
| LVS | **PASS**: 46 devices, 29 nets, 8 pins; W/L and fingers per MOS, w/l per cap and rppd, the spiral against `spirals.yaml`; the port order; plus 2 tied-off dummy groups | 13 s (two deck runs) |
| guard rings | every MOS group inside a closed p+ ring tied to VSS | 1 s |

`tests/test_layout_mixer.py` runs all of the above plus the planted faults, a changed schematic and the damaged LVS references: 21 tests, 64–71 s (two runs) with `pytest -n 2` on this machine shared with other jobs (14 tests took 135–175 s in one process before), one shared DRC run of the real layout plus one of the spacing fault. One LVS run of the mixer takes about 6 s (two deck runs).

## The block's interface (port order)
`mixer.tcl` states the ports in the order of `design/mixer/mixer.sym`: `set PORTS {VDD VSS IFP IFN LOP LON RFO IB}`. `PIN` makes each pin label a Magic port whose index is the pin's place in that list, and refuses a pin that is not in it. Before `gds write` the script reads Magic's port indices back from the drawn cell and prints them (`KERF_PORT <i> <name>`). `kerf.layout` writes them into the GDS as text properties, and `kerf.lvs` compares that order with the reference's `.subckt` line (a mismatch reads `port order: A and B swapped (...)`). The kit deck pairs pins by name only, so this comparison is the one that sees a swap.

## Where the sizes come from
The script types no size. `kerf.layout` writes `params.tcl` from the xschem LVS netlist (and `spirals.yaml` for `LM`, model `L_MIX_OUT`), and the script computes everything from it: row counts, finger counts per unit, positions, bus offsets, the heights of the cap column, the rows of small devices. Re-running `python -m kerf.layout --block mixer` picks up a tuned schematic (the build is cached on the hash of script and parameters). While this layout was written the LO pair was re-tuned from 80 µm/32 fingers to 65 µm/26 (13 fingers per unit, an odd count); the script followed without a change. `test_layout_follows_a_changed_schematic` plants a copy of `design/` with 8 more switch fingers and checks LVS on the re-built layout.

What the script refuses, with the device's name (rather than drawing something wrong): a common-centroid pair whose two devices differ, an odd finger count (no even row split), core finger width below 1.5 µm, a multi-finger small device with W/ng below 0.75 µm, a net connection the floorplan does not draw (the nets of every placed device are checked against the netlist).

## What comes from the kit, and what is ours
From the kit: only the generators, `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` (in the attenuator's EXTBlock wrapper), `cap_cmim` (wmax/lmax raised to 75 µm, as in the driver) and `inductor2` (drawn exactly as the driver draws it; `kerf.layout.mark_spirals` adds the LVS recognition layers). Ours: stripes, buses, channels, via stacks, planes, rails, rings, ties and labels.

## Floorplan (x = 0 is the axis between the paths; path A at x < 0, path B its mirror image)
- **Top:** the output spiral `LM`, leads down: LA (VDD) onto the VDD rail, LB (OUT) straight down onto the top plate of `CO`, which sits under it in the band above the core.
- **Core** (centre, one p+ ladder ring with a rung between arrays), bottom to top: the LO pair `MNA/MNB`, the IF pair `MPA/MPB`, the switches `MSA/MSB`.
- **Sides:** per path the IF cap `CI`, the LO cap `CL` and its DC-block cap `CDL` with `RT` between them, `RB` in the gap beside the ladder, and below the caps the A-sense filter `RF`/`CF`, `RO` and the OTA row.
- **Bottom:** the A1/A2 joins under the core, the bias row, a channel of four Metal4 lines (VBP, VB2, VREF, IB) across the block, the bias caps `CREF`, `CB2`, `CBP` with the divider `RR1`/`RR2`, the VSS rail.
- **Pins** on TopMetal2 at the edges: IFP, LOP left; IFN, LON right at the mirrored heights; VDD (rail), VSS (rail), IB left; RFO right.

## Common centroid and dummies
Each pair is split into R rows (R even, dividing ng; R is chosen so that a unit has about 20 fingers: IF pair 10 × 18 (180 fingers since session 10), LO pair 2 × ng/2, switches 2 × 20). Each row is `dummy | unit | gate channel | unit | dummy`. The left unit is A in even rows and B in odd rows, so A and B each have R/2 units on each side in alternating rows. Their centroids coincide with the array centre. `test_matched_pairs_are_common_centroid_with_dummies` checks this from the instance positions.

Rows abut with their generator rings shared (row pitch W/ng + 1.18 µm), and each dummy (two fingers, same W/L) shares its unit's ring side. A dummy's three columns and both gate straps are tied to its ring by a Metal2 plate. In the IF and LO arrays that plate continues into the array's VDD/VSS bus; the switch dummies sit on the substrate (VSS). So every terminal of a dummy is on one supply net.

**LVS of the dummies** (`kerf.lvs`, generic):
- A *tied-off dummy* is a MOS device of the extracted layout whose four terminals are all on the ground or a supply net.
- When the first deck run does not match, `run_lvs` looks up exactly these in the deck's own extracted netlist.
- It adds each one to the reference as the same device on the same net (`MKERF_DUMMY<k> VSS VSS VSS VSS sg13_lv_nmos w= l=`) and runs the deck once more.
- The result lists them (`LvsResult.dummies`, and a note).
- Every schematic device, net and pin is still compared. Nothing else is accepted: a dummy on a signal net, or one with a terminal elsewhere, stays a mismatch.
- Blocks without dummies run the deck once, as before.

The OTA input pairs are **not** common-centroid. Their devices have one finger each (ng = 1), so they cannot be split without changing the schematic. They sit side by side in one row, in the same orientation.

## The gate channel and the balance of A and B
The two units of a row are separated by a 4.8 µm channel with four vertical Metal3 lines:
- Left side: outer line = A's gate, inner line = B's. Right side: inner = A's, outer = B's.
- Every unit drops Via2 (two cuts) from each of its two gate straps onto its own line.
- Above the array: track t1 joins A's two lines, t2 joins B's, and t3 carries A's gate out to the left and B's to the right (Metal4). The gate nets (GPA/GPB, GLA/GLB) thus have the same length and vias per unit, mirrored.

A1/A2 run the same way:
- Each side has three buses. The inner one carries the array's common net. Then come P_in (the side's own path net) and P_out (the other path's net).
- Each unit stripe crosses to its bus on Metal3/Metal4 and lands with Via2–Via4 arrays.
- Under the core, A1 joins left P_in to right P_out and A2 joins left P_out to right P_in (Metal4 1.6 µm, via stacks). Each then leaves to its own side's filter resistor `RF`.

Outside the core, path B is the exact mirror of path A: caps, resistors, OTA, the IF/LO routes and the gate exits. `test_paths_are_mirror_images` XORs the two sides layer by layer. The only differences allowed are these:
- the A1/A2 exits on their two join tracks (Metal4/Via3 in the join band);
- TopMetal2, which carries the power straps and the one-sided VDD/VSS/IB/RFO pins.

## The VDD plane's slot (session 10)
With the IF pair at 180 fingers (10 rows) the TopMetal1 VDD plane over it became 36 µm tall and 53 µm wide,
over the 30 µm that TopMetal1 may be wide without a slit (Slt.c.TM1). A plane taller than 28 µm is now drawn
with a 2.8 µm slot on the axis, joined above and below by 4 µm bands. Its TopVia1 areas over the C buses
stop 0.35 µm (was 0.1 µm) short of the plane's ends: Magic centres the cut array in an area, so with 0.1 µm
the TopMetal1 enclosure (TV1.d, 0.42 µm) depended on the area's length and failed at 0.30 µm on the new one.

## Low-resistance routing (after the attenuator's extraction)
- **A1/A2:**
  - Bus: Metal2 + Metal5, 2 µm each, continuous through all three arrays.
  - Stripes: Metal2 + Metal3 + Metal4 (0.8 µm) in every unit, with a Via1 per column and Via2/Via3 along the whole stripe.
  - Landing: full Via2–Via4 arrays on the bus.
- **OUT:**
  - Switch drains go to their inner buses, then TopVia1 arrays along the full bus length onto a TopMetal1 bar over the switch array (about 38 × 6 µm).
  - A 6 µm TopMetal1 tab joins CO's top plate and the 8 µm LB lead.
- **VDD:**
  - IF-pair buses, then TopVia1 arrays onto a TopMetal1 plane over the IF pair.
  - TopVia2 into two 2 µm TopMetal2 straps over the ladder sides, and on to the VDD rail, the OTA rows and the bias row.
- **VSS:**
  - LO-pair buses and the ladder's Metal1–Metal5 sides, then a TopMetal1 plane over the LO pair.
  - A 4 µm TopMetal2 strap at the centre to the 4 µm bottom rail. The bias row taps the strap on its way.
- **Gates:**
  - The LO route is CL bottom plate → Metal5 tab → Via4 array → Metal4 exit (0.8 µm) → Metal3 lines (0.9 µm) → two Via2 per strap, on both straps of every unit.
  - The IF route is the same from CI.
- **Resistor ports:** every rppd head is carried 1.6 µm beyond its EXTBlock on Metal2 with a Via2 array onto Metal3. A single cut on the generator's bar was about 9 Ω in the attenuator's extraction.
- **No single via anywhere on a signal path:**
  - Small devices: each column has one Via1/Via2 landing (W ≥ 0.75 µm), or a pad for the 1-finger nmos.
  - Tracks: Via3 areas of 0.2 × 0.6 µm (two cuts) or larger.

## Small devices (OTA rows, bias row)
`drow` places a row of generator devices with the kit's gate contacts on both sides. Each column gets a riser straight down to one of two levels: the source side on a Metal2 bar, the drain side on a Metal3 bar. One drop per terminal runs to the net's Metal4 track below the row, and the gate riser goes up to its track above. Nets on both sides get a Metal3 connector at the row's end.
- Multi-finger and pmos devices keep the generator's own ring (n+ rings tied to the source).
- The 1-finger nmos (the 0.4 µm `MB3` among them) use the generator without its ring, with their columns carried out beyond the gate contacts on Metal1. The row's p+ ring is their substrate tie.
- Each row sits in one p+ ring tied to its VSS track.

Two generator facts found on the way:
- `botc 0` (gate contacts on top only) produces pSD.i/pSD.j and M1.b errors inside the generated cell.
- `viasrc/viadrn 100` produce M2.b/M2.d errors.

Neither option is used.

The bottom channel: the rows drop onto their lines on Metal3 from above, and the caps row rises onto them on Metal5 from below. Risers from the two sides can therefore never meet, whatever x the rows end at after a size change.

## Planted faults (tests/test_layout_mixer.py)
| fault | how | caught by |
|---|---|---|
| IF+ and IF− shorted | a TopMetal2 loop outside the block from the IFP pin route to the IFN pin route | LVS (IFP/IFN mismatches) |
| metal spacing below its rule | a 0.10 µm slit cut 1 µm into path A's inner bus (Metal2) | DRC, M2.b only |
| a net opened | A1's join cut at the axis (Metal4) | LVS (A1 split) |
| a key device mis-sized | `tests/faults/mixer_switch_pair_drawn_narrower.patch`: MSA and MSB (both units of the pair) drawn 90 µm wide, schematic 100 µm; the test checks that the patch's width is 90 % of the schematic's | LVS: `device MSA <-> layout $3 (sg13_lv_nmos): W layout 90 vs schematic 100`, the same for MSB |
| a guard ring removed | `tests/faults/mixer_core_without_ring.patch`: the core's ladder ring and rungs drawn as Metal1 only (no Activ, pSD, Cont) | guard-ring check: both halves of the IF pair (200 gate fingers each) without a closed p+ ring |
| schematic changed | planted `design/` copy, switches with 8 more fingers | must still pass LVS |

A planted layout fault is a unified diff of `mixer.tcl` under `tests/faults/`. Its first line says that it is a deliberate test bug. The tests apply it to a copy of `design/` (the mixer and the spiral its schematic instantiates) with `tests/damage.py` (`patched_build`, `kerf.plant.apply_patch`) and build that copy. The script itself has no fault switch. When the switch was removed (2026-12-17), a KLayout XOR of every layer (and of the texts) found each patched build identical to what the script's former environment switch drew for the same fault, and the real layout identical to the one drawn before; that comparison was a one-off KLayout script outside the repository, not a test.

## The LVS reference damaged in a copy (tests/test_layout_mixer.py)
The block's own GDS (the one the module's full DRC run passed, by its sha256) is checked against a copy of its xschem LVS netlist, damaged by `tests/damage.py`:

| copy | caught by |
|---|---|
| undamaged | passes LVS: 46 devices; ports `VDD VSS IFP IFN LOP LON RFO IB` in the layout, the build and the `.subckt` line |
| MPA's `l` (0.2 µm) 1.5 × `SIZE_REL` (1e-6) larger, and smaller | LVS: `device MPA <-> layout $7 (sg13_lv_pmos): L layout 0.2 vs schematic 0.2000003` (`0.1999997` for smaller); the deck itself fails too, with net lines for A1, GPA and VDD |
| MPA's `l` 0.5 × `SIZE_REL` larger, and smaller | passes LVS (inside the tolerance) |
| LOP and LON swapped in the `.subckt` line | LVS, one line only: `port order: LON and LOP swapped (the schematic's .subckt line has LON at position 5 and LOP at 6; the layout has LOP at 5 and LON at 6)`; the deck's own status is PASS |

The script prints `KERF_INFO` lines (core width, join band, side window, bus position, rows per pair). `kerf.layout.script_info` reads them so that the tests never retype a coordinate.

## Open points
- **Area.** The bias caps row (about 190 × 47 µm) could move into the free corners beside the OTA rows, saving perhaps 10 %.
- **Extraction (kerf.pex).** `python -m kerf.pex --block mixer` extracts the layout and its check passes.
  - `kerf.pex.check` applies the same tied-off-dummy rule as `kerf.lvs`: a MOS finger whose four terminals are all on one ground or supply net is a dummy.
  - The dummies (40 fingers) stay in the extracted netlist, because their capacitance is real, but they are left out of the comparison with the schematic.
  - A "dummy" with a terminal on any other net is still rejected (`tests/test_pex.py`).
  - The mixer has no benches of its own; its figures come from the chain's.
- **Gate risers in `drow`.** A riser at the centre of a device with an even finger count sat between two gate-contact pads and left 0.15 µm Metal2 notches (M2.b, 20 markers with the kit deck as of the chain layout). It now sits on a gate contact.
- **LO gate path.** The Metal4 exit and the Metal3 channel lines are 0.8–0.9 µm wide, about 4 Ω from the cap to the channel. Widen them if extraction shows LO loss at the gates.
