# Attenuator layout

`attenuator.tcl` is a Magic script that draws the whole block. Its GDS is built into `build/layout/attenuator/`, which git ignores. Nothing built is committed.

```
make layout   # python -m kerf.layout: xschem LVS netlist -> params.tcl -> Magic -> attenuator.gds, area, guard-ring check
make drc      # python -m kerf.drc: the kit's KLayout DRC, full deck minus density (antenna on)
make lvs      # python -m kerf.lvs: the kit's KLayout LVS against the xschem LVS netlist
```

## How the script gets its sizes
The script contains no device size.

`kerf.layout` netlists `attenuator.sch` with xschem in LVS mode (`--tcl 'set lvs_netlist 1'`). It then writes `params.tcl` with one line per device, for example:

```
set DEV(MB0P) {kind nmos model sg13_lv_nmos w 400 l 0.13 m 1 ng 80 nets {INP B0N AP1 VSS}}
```

The script sources that file through `KERF_PARAMS`. It draws each device by its schematic name, with the finger width set to W/ng and nf set to ng. Because of this, the layout and the schematic cannot drift apart. The GDS goes to `KERF_GDS`.

## What comes from the kit and what is ours
From the kit, the script uses only the generators:
- `magic::gencell_makecell sg13g2::sg13_lv_nmos`
- `sg13_lv_pmos`
- `rppd`

Everything else is drawn by the script itself: the stripes, plates, vias, node bands, the VSS spine and TopMetal1 plane, the bus, the rings, the taps and the labels.

The rppd generator's EXTBlock is missing from Magic 8.3.629's GDS. The kit's cifoutput rule for it, `bloat-all`, produces nothing. The LVS deck needs that layer to recognise an rppd. So each rppd sits in a small wrapper cell of ours. The wrapper carries EXTBlock as a Magic mask hint, covering the resistor's poly plus 0.18 µm (rule Rppd.d).

## Floorplan
- **Layout of the legs.** Leg P (`INP` → `OUTP`) is drawn in y > 0. Leg N is drawn by the same code, with y negated and every device mirrored. The two legs are therefore exact mirror images about y = 0. `tests/test_layout.py` checks this with an XOR.
- **Row 1, the switches.** Each section has MA, MB, MS and MC in a row. Each switch uses the kit generator with its own guard ring and gate straps on Metal2. Metal2 stripes run across the fingers: the upper stripe takes the drain columns and the lower stripe the source columns. Metal2 jumpers take the gates down to the control bus.
- **Row 2, the resistors.** RA sits over MA, RS over MS, and RB over MC. RT sits over the right half of MC2. Each resistor port has a Metal1/Metal2 pad beside the generator's bar (outside the EXTBlock) with Via1 and Via2 arrays: the bar alone takes one Via2 cut.
- **Source/drain plates.** Via2 runs along the whole of every switch's upper (drain) and lower (source) Metal2 stripe, onto one Metal3 plate per stripe; the lower plate also gets Via3 onto Metal4. Upper-stripe nets leave upward on Metal3 (MB to its node band, MS/MA/MC to the bottom pad of the resistor above), lower-stripe nets on Metal4 (MB/MS up to the next node, MA/MC down into the VSS spine).
- **Node bands.** Above the resistors each node (IN, A1, A2, OUT) is a 5 µm band: Metal3 where the node is an upper-stripe or resistor-top net, Metal4 where it is a lower-stripe net, both (joined by a Via3 array) over MC/MA between the two. The IN and OUT pins are Metal2 stubs with Via2 arrays at the band ends.
- **VSS.** A Metal4 + Metal5 spine along the centre line (over the control bus) takes the MA/MC sources of both legs and, through Via4/TopVia1 strips, a TopMetal1 plane over the whole block (three bands ≤ 30 µm joined by bridges, rule Slt.c). RT's bottom pad drops on Metal4 into MC2's source pad. The leg rings' wide top sides carry Metal2..Metal5 with alternating Via1–Via3 and Via4/TopVia1 segments; the control ring's left side has a stack onto the spine. The VSS pin labels: TopMetal1 at the left end of the centre band, plus the ring labels.
- **Control bus.** Six Metal3 lines run along the centre line: B0N, B0D, B1N, B1D, B2N and B2D.
- **Inverters.** The six inverters sit in their own p+ ring on the left, with an n-well tap strip for VDD.
- **Guard rings.** Each MOS group has a closed p+ substrate ring tied to VSS: leg P, leg N and the control block.

## The block's interface
The script states its port order where it draws the pins: `set PORTS {VDD VSS INP INN OUTP OUTN B0 B1 B2}`, the order of `attenuator.sym`. `PIN` makes each pin label a Magic port whose index is the pin's place in that list, and stops on a name that is not in it. Before writing the GDS the script reads Magic's port indices back from the drawn cell (`KERF_PORT <index> <name>`). `kerf.layout` writes them into the GDS as a property of each pin text, and LVS (`kerf.lvs`) compares that order with the schematic's `.subckt` line, name by name. The kit deck pairs pins by name only, so it cannot see a swap.

## Planted faults and damaged copies
Nothing in the script builds a fault. Each planted layout fault is a patch in `tests/faults/` that a test applies to a copy of `design/` (`kerf.plant.apply_patch`); the patch's first line says that it is a deliberate test bug. The check that must catch each:

| fault (tests/faults/) | drawn wrong | caught by |
|---|---|---|
| `attenuator_ra0p_drawn_longer.patch` | shunt resistor RA0P 3.2 µm long (schematic 2.8) | LVS: `l layout 3.2 vs schematic 2.8` on RA0P |
| `attenuator_mb1n_drawn_narrower.patch` | bypass switch MB1N 392 µm wide (schematic 400) | LVS: `W layout 392 vs schematic 400` on MB1N |
| `attenuator_mb1n_one_step_wide.patch` | MB1N one finger step wide, 400.8 µm | LVS: `W layout 400.8 vs schematic 400` |
| `attenuator_rs0p_one_step_wide.patch` | series resistor RS0P one grid step wide, 20.01 µm | LVS: `w layout 20.01 vs schematic 20` |
| `attenuator_mc2p_fewer_fingers.patch` | MC2P with 40 fingers (schematic 48), same total W | LVS finger count (the deck alone passes it) |
| `attenuator_leg_n_without_ring.patch` | leg N without its p+ ring (Metal1 kept) | guard-ring check: leg N's switches |
| `attenuator_ports_inp_inn_swapped.patch` | the layout states INN before INP | LVS port order (the deck alone passes it) |
| `attenuator_no_port_readback.patch` | no port indices read back | `kerf.layout.build` refuses: no port order |
| `attenuator_b2_not_in_ports.patch` | B2 drawn but left out of PORTS | the script stops: `pin B2 is not in PORTS` |

`tests/test_layout.py` also damages a copy of the block's LVS reference netlist, against the block's own GDS (whose full DRC is clean in the same module): the series resistor RS0P's `w` 1.5e-6 off its 20 µm, larger and smaller, fails LVS with the device line; 0.5e-6 off, each side, passes (the size tolerance is the kit deck's own, 1e-6 of the mean); INP and INN swapped in the `.subckt` line fail with `port order: INN and INP swapped`, which the deck's own verdict (PASS) misses. The undamaged copy passes. GDS edits of a copy (a Metal1 shape too close, OUTP shorted to OUTN, INP cut open, a ring removed or broken) are in the same file.
