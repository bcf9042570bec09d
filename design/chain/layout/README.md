# Chain top layout

`chain.tcl` is a Magic script for the chain's top cell (`design/chain/chain.sch`). It places the three block layouts (attenuator `xatt`, mixer `xmix`, driver `xdrv`) and the IREF splitter (`MN0`, `MN1`, `MP0`, `MP1`, `MP2`), then routes them. Everything it builds goes into `build/layout/chain/`, which git ignores. Nothing built is committed, except the picture `docs/chain_layout.png`.

```
make layout BLOCK=chain   # builds (or reuses) the three blocks, then the chain: area, guard rings
make drc    BLOCK=chain   # the kit's full KLayout deck minus density/fill (antenna on)
make lvs    BLOCK=chain   # the kit's KLayout LVS against chain.sch, through the hierarchy
make png    BLOCK=chain   # KLayout picture: build/layout/chain/chain.png and the small docs/chain_layout.png
python -m kerf check --block chain --figure area_mm2    # the spec figure, measured from the layout
```

Results on this machine (Magic 8.3.629, KLayout 0.30.8):

| check | result | time |
|---|---|---|
| layout | bounding box 783.2 × 894.0 µm = **0.700 mm²** (limit 0.8 mm², no pads; 0.663 mm² before session 10: the driver's larger L_DRV_IN and the mixer's longer IF pair) | Magic 6–10 s with the blocks cached |
| DRC | **0 markers**, 893 rules: main deck, sg13g2_maximal, recommended, antenna (density/fill skipped) | about 175–205 s |
| LVS | **PASS**: 128 devices (123 from the blocks, 5 from the splitter), 73 nets, all 11 pins, plus the mixer's 2 tied-off dummy groups | about 27 s |
| guard rings | every MOS group inside a closed p+ ring | 1 s |

## How the blocks get in
`kerf.layout` netlists `chain.sch`. Each call of a block that has its own layout script (`xatt`, `xmix`, `xdrv`) becomes a `kind block` entry in `params.tcl`. That block is built first by its own script, or reused if its cache is current. Its GDS is then copied into `build/layout/chain/blocks/`. In the copy every sub-cell is renamed `<block>__<cell>`, so that the blocks' generated device cells cannot collide. The copy's bounding box and pin boxes also go into `params.tcl`.

The script reads these copies with `gds readonly true`, so Magic writes each block out exactly as it was built (a test XORs every layer). It types no block coordinate. The floorplan comes from the bounding boxes and pin boxes, and the splitter's sizes come from the schematic. If `chain.sch` ever connects a block port differently, the script stops and names the port.

## Floorplan (x = 0 is the mixer's axis)
- **Mixer** at the origin. **Driver** to its right, moved up or down so that its `RFIN` is at the height of the mixer's `RFO`.
- **RFI (24 GHz)**: one straight TopMetal2 line, 3 µm wide (the pins' width), 43.5 µm long, across the gap between the blocks. It crosses only the two guard rings.
- **Attenuator**, turned 90°, sits under the mixer on the axis with its outputs pointing up.
  - IF lines `OUTP → IFP` and `OUTN → IFN` are exact mirror images. Each runs from a Metal2…TopMetal1 stack over TopMetal1 (4 µm) under the mixer, then up a TopMetal2 column (4.8 µm) beside the mixer into its pin.
- **LO**: `LOP` and `LON` run straight down beside the mixer on TopMetal2 (4.8 µm) to pins on the bottom edge. They are mirror images.
  - Each LO line has the same neighbour at 2 µm: `IB_MIX` on the left, and on the right a VSS line drawn as its mirror image.
  - A wider line would fall under TM2.bR, which asks for 5 µm spacing.
- **Crossings** are all at right angles and on another metal:
  - each IF line (TopMetal1) passes once under its LO line (TopMetal2);
  - the quiet nets cross signal lines only where they must: `IB_DRV` under both IF columns and `LON`, `IB_MIX` over the `IFP` band, the bottom VDD line under `LOP`, `IFP`, `IREF`, and over the control bits.
- **Splitter**: one row in its own closed p+ ring, left of the attenuator near the bottom. It uses the mixer's proven `drow`.
  - `IB_MIX` goes up to the mixer's `IB`.
  - `IB_DRV` goes up, across under the mixer, and up beside the driver to its `IBIAS`.
  - `IREF` goes down to the bottom edge.
- **Pins**: all on TopMetal2 at the chain's edge.
  - left edge: `VDD`;
  - bottom edge: `VDD`, `LOP`, `IREF`, `IFP`, `B2`, `B1`, `B0`, `VSS`, `IFN`, `LON`;
  - right edge: `VSS`, `RFOUT`, `VDD` (the driver's strips carried on, so `RFOUT` sits between its own ground and supply).
- **Empty area**: the corner under the driver (about 470 × 420 µm) is empty. It is part of the 0.700 mm² because the driver's height is set by the RF alignment and the attenuator column sets the total height.

## Power and rings (lessons from the attenuator's extraction: wide metal, via arrays, no single cuts)
- **VSS**:
  - the mixer's bottom rail carries on as a 20 µm TopMetal2 strap down the axis, over the attenuator;
  - TopVia2 arrays (18 × 20 µm every 40 µm) join the strap to the attenuator's TopMetal1 VSS plane;
  - the strap ends in the bottom `VSS` pin;
  - the driver's 5.5 µm VSS strip goes on to the right-edge `VSS` pin;
  - the rings join these VSS nets on Metal1, through stacks where the strap or strip crosses a ring, plus a Metal1/Metal2 bridge across the gap.
- **VDD**:
  - an 8 µm TopMetal2 column on the left edge feeds the mixer's VDD rail;
  - a TopMetal2 line along the top runs down the gap above the RF line into the driver's VDD strip, which goes on to the right-edge `VDD` pin;
  - a 4 µm TopMetal1 line along the bottom feeds the attenuator and the splitter.
- **Guard rings**:
  - every block has a 2 µm p+ ring, 3 µm outside its bounding box, tied to VSS;
  - the rings around the mixer and the driver (the blocks with spirals) are cut once at the top, so no closed loop surrounds an inductor;
  - the attenuator's ring and the splitter's ring are closed.

## LVS through the hierarchy
- The reference is `chain.sch`'s xschem LVS netlist, flattened by `kerf.lvs.flatten_cdl`:
  - devices are named `<instance>/<name>`;
  - block ports land on the caller's nets, and internal nets become `<instance>/<net>`;
  - spiral calls stay calls.
- The layout keeps its hierarchy. The kit deck's `align` flattens every layout cell that has no counterpart in the flat reference, which is all of ours. No cell is a black box, and every device of every block is compared for W/L and fingers.
- The mixer's tied-off dummies are recognised as they are in the mixer's own LVS.
- The port order is compared too (see below).

## Port order
The script states the chain's port order where it draws the pins: `set PORTS {VDD VSS IFP IFN LOP LON RFOUT B0 B1 B2 IREF}`, the order of `chain.sym`. `PIN` makes each pin label a Magic port whose index is the pin's place in that list, and stops on a name that is not in it. A port with several labels gets the same index on each: `VDD` (left edge, bottom edge, right edge) and `VSS` (bottom edge, right edge). Before writing the GDS the script reads Magic's port indices back from the drawn cell (`KERF_PORT <index> <name>`). `kerf.layout` writes them into the GDS as a property of each pin text, and LVS (`kerf.lvs`) compares that order with the `.subckt chain` line, name by name. The kit deck pairs pins by name only, so it cannot see a swap.

## Planted fault and damaged copies (tests/test_layout_chain.py)
Nothing in the script builds a fault. The planted layout fault is a patch in `tests/faults/` that the test applies to a copy of `design/` (`kerf.plant.apply_patch`); the patch's first line says that it is a deliberate test bug. The copy holds the chain, its three blocks (built again from the copy) and `design/spiral/` (the symbol the mixer's and the driver's schematics call).

| fault (tests/faults/) | drawn wrong | caught by |
|---|---|---|
| `chain_rf_line_open.patch` | the mixer RFO → driver RFIN TopMetal2 line left out | LVS: `net RFI <-> layout $1.RFO: Mismatch`, the driver's `RFIN` an unpaired net of its own |

The tests also damage a copy of the chain's LVS reference netlist (xschem's hierarchical netlist of `chain.sch`, flattened by `kerf.lvs`), against the chain's own GDS (whose full DRC is clean in the same module; its sha256 is taken when that DRC runs and compared):
- the splitter nmos MN1's `w` 1.5e-6 off its 8 µm, larger and smaller: LVS fails with `device MN1 <-> layout $1 (sg13_lv_nmos): W layout 8 vs schematic 8.000012` (7.999988 for smaller);
- 0.5e-6 off, each side: LVS passes (the size tolerance is the kit deck's own, 1e-6 of the mean);
- IFP and IFN swapped in the `.subckt chain` line: LVS fails with the one line `port order: IFN and IFP swapped (...)`, which the deck's own verdict (PASS) misses;
- the undamaged copy passes, with the layout's port order equal to the `.subckt` line's.

## Found on the way
- Before this change, the mixer's `drow` put each gate riser at the device centre. With an even finger count that point lies between two gate-contact pads of the strap, which left 0.15 µm Metal2 notches (M2.b): 20 markers in the mixer (its 2-finger OTA loads and a 2-finger device near the axis).
- Both scripts (mixer and chain) now put the riser on a gate contact. The mixer is DRC-clean again and its LVS still passes.
