"""RC extraction ("pex" view) of a laid-out block, and the pre- vs post-layout comparison.

Flow (outputs in git-ignored build/pex/<block>/<style>/, one folder per extraction style - nominal, hrhc,
lrlc -, each cached by the hash of the GDS, the style and everything below):
  1. kerf.layout.build(block) gives build/layout/<block>/<block>.gds (itself cached);
  2. a KLayout script (under $PYTHON_EXE) writes a flat copy, flat.gds, for Magic:
     - every shape of the block except the spiral cells (Magic inductor2 cells carrying the IND
       recognition layers that kerf.layout.mark_spirals adds); texts of the top cell only (the
       generators' own S/D/G labels would name nets arbitrarily); the PR boundary of the top cell only;
     - flat, because Magic reads GDS per cell: the rppd generator's poly and the EXTBlock of our rppd
       wrapper are in different cells, and Magic recognises no rppd unless they are in one;
     - for every spiral terminal (its IND pin box where the lead leaves the keep-out): a marker inside
       the emptied keep-out, a TopMetal1 stub joined to our lead extension, under it a small MIM
       capacitor whose Metal5 bottom plate is an island labelled KERFSP_<LA|LB>_<instance>. The MIM is
       extracted as a cap_cmim device whose top-plate terminal is a node of the routed net AT the spiral
       terminal (extresist gives every device terminal its own sub-node), so the spiral is later put
       exactly where its lead meets our routing. A label alone would not do: a net keeps one drive point
       only, and a Magic metal resistor (rm6) as a marker crashes `extract do resistance`;
  3. Magic (kit magicrc, PDK=ihp-sg13g2) extracts flat.gds with resistance and coupling capacitance in the
     extraction style asked for (the kit's `ngspice` style: () nominal, (hrhc) high R and high C, (lrlc)
     low R and low C; kerf.corners pairs each MOS corner with one), read back from the .ext Magic writes:
     extract style <style>; extract do resistance; extract all; ext2sim labels on; ext2sim; extresist tolerance 10;
     extresist all; ext2spice lvs; ext2spice cthresh 0; ext2spice extresist on; ext2spice -o rc.spice;
  4. every capacitor of rc.spice is replaced by the capacitances of Magic's <block>.ext, substrate and
     coupling (kerf.pexrc.rebuild_caps; extresist's own are wrong, see there), then
     rc.spice is rewritten as `.subckt <block> <ports>` with the ports in the order the layout states (Magic
     port indices, written into the GDS by kerf.layout; check() compares them with the schematic's), the markers and every parasitic on their islands removed, and each spiral as
     our lumped model `X<inst> <net at LA> <net at LB> <SUB pin> <spirals.yaml name>` (hand/spiral.py,
     included by the engine's models_include). Then it is checked against the schematic (check()):
     pins present, MOS (W, L, fingers per device), rppd (w, l), cap_cmim (w, l), every spiral present,
     and the device connections of every net (a small LVS on net signatures). Any difference is a
     one-line KerfError naming the file and what is wrong. Tied-off dummies (every terminal of the
     finger on one ground/supply net, kerf.lvs's rule) stay in the netlist and are set aside from the
     comparison (tied_off); a dummy with any terminal elsewhere is compared, and so rejected.

A hierarchical schematic (the chain: attenuator, mixer and driver instances plus the IREF splitter) is
flattened first (kerf.lvs.flatten_cdl: devices `<instance>/<name>`), and its top cell is extracted flat,
blocks and top-level routing in one run (the chain: about 50 s, 3.6 MB); spirals are named by their
instance path (xdrv/LO). The benches run a reduced copy of the extracted netlist (kerf.pexrc.reduce,
<block>.pex.red.spice, view 'pex'); view 'pexfull' runs the netlist as extracted and checked.

What the extracted view captures and what it does not is written into the report (NOTES below).
`python -m kerf.pex --block B` extracts and prints the counts; `--compare` also runs the block's
figures on both views (build/pex_<block>.md).
"""

from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from kerf import env
from kerf.errors import KerfError

BUILD = env.REPO / "build" / "pex"
DESIGN = env.REPO / "design"
VERSION = "pex-6"          # bump when the flow below changes: it is part of the cache key
MARK = "KERFSP_"           # label prefix of the spiral-terminal marker islands
# the kit's Magic extraction styles for parasitics (ihp-sg13g2-extract.tech: `style ngspice variants
# (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)`); (lvs) is left out: it gives the MIM an area capacitance, for LVS
STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)", "ngspice(hrlc)", "ngspice(lrhc)")


def style_tag(style: str) -> str:
    """The folder name of an extraction style: 'nominal' for ngspice(), else the variant (hrhc, lrlc, ...)."""
    if style not in STYLES:
        raise KerfError("extraction style", f"'{style}' is not one of the kit's parasitic extraction styles "
                                            f"({', '.join(STYLES)})")
    return "nominal" if style == "ngspice()" else style[len("ngspice("):-1]


def paired_styles() -> list[str]:
    """The extraction styles the corners use (kerf.corners: tt, ss, ff), nominal first."""
    from kerf.corners import CORNERS, RC_NOMINAL

    return [RC_NOMINAL] + sorted({c.rc for c in CORNERS.values()} - {RC_NOMINAL})

NOTES = """\
What the extracted view captures:
- every MOS finger, rppd and cap_cmim as Magic extracts them from the GDS, with the kit's models
  (sg13_lv_nmos/pmos with the drawn finger W, L and as/ad/ps/pd and the kit's post-layout switch
  pre_layout=0, which takes out the overlap/fringe estimate the extraction now supplies; rppd w, l;
  cap_cmim w, l);
- the resistance of every routed net (extresist, tolerance 10);
- the capacitance of every net as Magic's .ext has it (kerf.pexrc.rebuild_caps): to the substrate (VSS),
  spread over the net's extresist nodes by their area share, and every coupling capacitance between two
  nets as a capacitor between them, placed where the two nets are within 5 um of their closest approach
  (extresist's own capacitors are not used: they drop the substrate capacitance of unlabelled nets and
  ground every coupling capacitance);
- each spiral as our lumped model (hand/spiral.py, from design/spirals.yaml) between the routed-net
  nodes where its two leads meet our TopMetal1 lead extensions, its substrate terminal on the
  schematic's net (a pin);
- for a hierarchical schematic (the chain), the whole top cell flat: every block, the splitter and the
  top-level routing between them in one extraction, checked against the flattened schematic.

What the simulated netlist changes (kerf.pexrc.reduce; 'pexfull' runs the unreduced one):
- the fingers of one device are one instance (m = fingers): the metal joining the fingers of one device
  is shorted, the routing between devices keeps its R and C; Monte Carlo draws one mismatch per device,
  as the schematic does;
- internal RC nodes faster than 0.1 ps are eliminated (TICER), coupling capacitors under 0.01 fF go to
  ground at both ends.

What it does not capture:
- the spiral's own geometry: its coupling to neighbours (other spirals, routing under or beside it),
  the mutual inductance between spirals and its real substrate loss. The spiral cell is removed before
  extraction; the model's L, R, Cs, Cox, Rsub stand for it, as in the schematic view;
- the inductance of the routing (Magic extracts R and C only): the long TopMetal1/TopMetal2 runs at
  24 GHz add series L that is in neither view;
- the substrate as a resistive network: Magic ties substrate capacitance to the substrate net, which the
  p+ rings make VSS (so the VSS net's extracted resistance includes paths through the p-well);
- the capacitance of each rppd body: it is a node without a DC path (ngspice cannot solve it); it is
  dropped with its capacitors (count and total in the header of the netlist), as the kit's rppd model
  already has the body-to-substrate capacitance (its postsim switch is left 0: head and contact
  resistance stay in the model);
- a pin drawn with several labels (pads of one pin, bonded to one external net) is one port attached at
  every label: extresist names the rnode of each labelled point after the label, so all of them are the
  port node (seen in the attenuator's and the chain's .res.ext: two `rnode "VSS"` in the chain, at the
  bottom pad and at the driver's edge pad); the bond wires and the package are not modelled (the summary
  lists such pins);
- instance names differ from the schematic's (figures reading a schematic device's operating point do
  not apply).
"""


@dataclass
class PexResult:
    block: str
    netlist: Path                   # build/pex/<block>/<style>/<block>.pex.spice
    gds: Path
    cached: bool
    seconds: float                  # extraction wall time (of the run that made the cached file)
    counts: dict = field(default_factory=dict)
    spirals: dict = field(default_factory=dict)   # instance -> {model, LA, LB, SUB}
    style: str = "ngspice()"        # the Magic extraction style it was extracted in

    @property
    def text(self) -> str:
        return self.netlist.read_text()

    def summary(self) -> str:
        c = self.counts
        sp = ", ".join(f"{n} {d['model']} ({d['LA']} - {d['LB']})" for n, d in sorted(self.spirals.items()))
        return (f"pex {self.block} [{self.style}]: {self.netlist} ({'cached, ' if self.cached else ''}extraction "
                f"{self.seconds:.1f} s)\n"
                f"  devices: {c.get('mos', 0)} MOS fingers in {c.get('mos_devices', 0)} devices, {c.get('rppd', 0)} rppd, "
                f"{c.get('cap_cmim', 0)} cap_cmim, {c.get('spirals', 0)} spirals\n"
                + (f"  tied-off dummies (kept in the netlist, not compared): {c.get('dummy_fingers', 0)} fingers: "
                   + "; ".join(c["dummies"]) + "\n" if c.get("dummies") else "")
                + f"  parasitics: {c.get('r', 0)} R (total {c.get('r_total_ohm', 0):.1f} ohm), {c.get('c', 0)} C "
                f"(total {c.get('c_total_ff', 0):.1f} fF), {c.get('nodes', 0)} nodes\n"
                + (f"  dropped: {c.get('floating_nodes', 0)} rppd body nodes without a DC path, "
                   f"{c.get('floating_c', 0)} C ({c.get('floating_c_ff', 0):.2f} fF)\n")
                + (f"  spirals: {sp}\n" if sp else "")
                + (f"  pins with several labels (one port, attached at every label): "
                   + ", ".join(f"{p} ({n})" for p, n in c["multi_label_pins"].items()) + "\n"
                   if c.get("multi_label_pins") else ""))


# ---------------------------------------------------------------- step 2: the flat copy (KLayout)
_PREP = r"""
import json, sys
import klayout.db as db
src, dst, cell = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout(); ly.read(src)
top = ly.cell(cell)
if top is None:
    raise SystemExit(f"no cell {cell} in the GDS")
ind, ipin, itxt = ly.find_layer(27, 0), ly.find_layer(27, 2), ly.find_layer(27, 25)
def is_spiral(c):
    return (ind is not None and ipin is not None and itxt is not None and not c.shapes(ind).is_empty()
            and sorted(s.text.string for s in c.shapes(itxt).each() if s.is_text()) == ["LA", "LB"])
spiral_cells = {c.cell_index() for c in ly.each_cell() if is_spiral(c)}
out = db.Layout(); out.dbu = ly.dbu
oc = out.create_cell(cell)
for li in ly.layer_indexes():
    info = ly.get_info(li)
    lo = out.layer(info)
    it = top.begin_shapes_rec(li)
    if spiral_cells:
        it.unselect_cells(list(spiral_cells))
    while not it.at_end():
        s = it.shape()
        own = it.cell_index() == top.cell_index()
        if (s.is_text() or info.layer == 189) and not own:
            it.next()
            continue
        oc.shapes(lo).insert(s, it.trans())
        it.next()
m6, m5, mim, v5, m5txt = out.layer(126, 0), out.layer(67, 0), out.layer(36, 0), out.layer(125, 0), out.layer(67, 25)
um = lambda v: int(round(v / ly.dbu))
spirals = []
iit = top.begin_instances_rec()
while not iit.at_end():
    inst = iit.current_inst_element().inst()
    if inst.cell_index in spiral_cells:
        path = [e.inst().property(61) for e in iit.path()] + [inst.property(61)]
        c = ly.cell(inst.cell_index)
        if any(p is None for p in path):
            raise SystemExit(f"spiral cell {c.name} is placed without an instance name (GDS property 61)")
        name = "/".join(str(p) for p in path)
        tr = iit.trans() * inst.cplx_trans
        bb = db.Region(c.shapes(ind)).merged().bbox()
        pins = {}
        for t in c.shapes(itxt).each():
            if not t.is_text():
                continue
            p = db.Point(t.text.x, t.text.y)
            boxes = [s.bbox() for s in c.shapes(ipin).each() if not s.is_text() and s.bbox().contains(p)]
            if len(boxes) != 1:
                raise SystemExit(f"spiral {name}: no single IND pin box under its {t.text.string} text")
            b = boxes[0]
            if b.bottom < bb.bottom < b.top: edge, d = ("y", bb.bottom), 1
            elif b.bottom < bb.top < b.top: edge, d = ("y", bb.top), -1
            elif b.left < bb.left < b.right: edge, d = ("x", bb.left), 1
            elif b.left < bb.right < b.right: edge, d = ("x", bb.right), -1
            else:
                raise SystemExit(f"spiral {name}: pin box {t.text.string} does not straddle the IND edge")
            def band(a0, a1, inset=0.0):   # the lead's width, from a0 to a1 um inside the IND edge
                e = um(inset)
                q0, q1 = edge[1] + d * um(a0), edge[1] + d * um(a1)
                if edge[0] == "y":
                    return db.Box(b.left + e, min(q0, q1), b.right - e, max(q0, q1))
                return db.Box(min(q0, q1), b.bottom + e, max(q0, q1), b.top - e)
            lbl = "KERFSP_" + t.text.string + "_" + name.replace("/", "__")
            oc.shapes(m6).insert(tr * db.Polygon(band(-0.2, 2.4)))
            oc.shapes(m5).insert(tr * db.Polygon(band(0.4, 2.4)))
            oc.shapes(mim).insert(tr * db.Polygon(band(0.8, 2.0, 0.4)))
            cc = band(0.8, 2.0).center()
            oc.shapes(v5).insert(tr * db.Polygon(db.Box(cc.x - um(0.21), cc.y - um(0.21), cc.x + um(0.21), cc.y + um(0.21))))
            oc.shapes(m5txt).insert(db.Text(lbl, db.Trans(tr * band(0.4, 0.8).center())))
            pins[t.text.string] = lbl
        spirals.append({"name": name, "cell": c.name, "pins": pins})
    iit.next()
out.write(dst)
labels = {}
for li in ly.layer_indexes():
    for s in top.shapes(li).each():
        if s.is_text():
            labels[s.text.string] = labels.get(s.text.string, 0) + 1
json.dump({"spirals": spirals, "labels": labels}, sys.stdout)
"""

# ---------------------------------------------------------------- step 3: Magic
_TCL = """\
# generated by kerf.pex; do not edit
crashbackups stop
drc off
extract style {style}
extract style
gds read {gds}
load {cell}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o rc.spice
puts KERF_PEX_DONE
quit -noprompt
"""


def _hash(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p if isinstance(p, bytes) else str(p).encode())
        h.update(b"\0")
    return h.hexdigest()[:16]


def block_dir_for(block: str, design_root: Path | None = None) -> Path:
    """build/pex/<block>/ (a copy of design/: build/pex/<block>-<hash of its path>/): the block's layout
    build of a copy, its xschem LVS netlist, and one folder per extraction style."""
    root = Path(design_root).resolve() if design_root else DESIGN
    if root == DESIGN.resolve():
        return BUILD / block
    return BUILD / f"{block}-{_hash(str(root))[:8]}"


def out_dir_for(block: str, design_root: Path | None = None, style: str = "ngspice()") -> Path:
    """The folder of one extraction: build/pex/<block>/<style tag>/."""
    return block_dir_for(block, design_root) / style_tag(style)


def schematic(block: str, design_root: Path | None = None, out_dir: Path | None = None) -> tuple[list[str], dict, str]:
    """The block's pins (xschem's order) and devices (kerf.lvs.parse_cdl) from its xschem LVS netlist."""
    from kerf.lvs import flatten_cdl, hierarchical_calls, load_spiral_table, lvs_netlist, parse_cdl

    root = Path(design_root) if design_root else DESIGN
    sch = root / block / f"{block}.sch"
    text = lvs_netlist(sch, (out_dir or block_dir_for(block, design_root)) / "xschem", root)
    if hierarchical_calls(text):        # the chain: its blocks' devices as <instance>/<name> (kerf.lvs)
        text = flatten_cdl(text, str(sch))
    m = re.search(r"^\.subckt\s+" + re.escape(block) + r"\s+(.*)$", text, re.M | re.I)
    pins = m.group(1).split() if m else []
    if not pins:
        raise KerfError(str(sch), "the block's subcircuit has no pins")
    spirals = load_spiral_table(root) if re.search(r"^X", text, re.M) else None
    return pins, parse_cdl(text, str(sch), spirals), text


def extract(block: str, design_root: Path | None = None, force: bool = False, style: str = "ngspice()") -> PexResult:
    """Extract the block's layout in one Magic extraction style into build/pex/<block>/<style tag>/<block>.pex.spice
    (cached) and check it. A copy of design/ (design_root, e.g. a planted fault's) is extracted into
    build/pex/<block>-<hash of its path>/<style tag>/."""
    import fcntl

    from kerf import layout

    style_tag(style)                    # an unknown style fails here
    env.setup()
    base = block_dir_for(block, design_root)
    out = out_dir_for(block, design_root, style)
    out.mkdir(parents=True, exist_ok=True)
    root = Path(design_root) if design_root else DESIGN
    with open(base / ".lock", "w") as lock:     # the styles of one block share its layout and xschem netlist
        fcntl.flock(lock, fcntl.LOCK_EX)
        if root.resolve() == DESIGN.resolve():
            lb = layout.build(block)
        else:                           # a planted copy of design/: its own layout build beside the extraction
            lb = layout.build(block, out_dir=base / "layout", design_root=root)
        pins, devs, _ = schematic(block, design_root)
    with open(out / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _extract(block, lb, pins, devs, out, force, style)


def _extract(block: str, lb, pins: list[str], devs: dict, out: Path, force: bool, style: str) -> PexResult:
    from kerf import layout
    from kerf.lvs import klayout_python

    gds = lb.gds
    magic = env.require_tool("magic")
    rc = layout.magicrc()
    final = out / f"{block}.pex.spice"
    keyfile = out / f"{block}.pex.key"
    key = _hash(VERSION, style, gds.read_bytes(), json.dumps([pins, lb.ports, devs], sort_keys=True), _PREP, _TCL,
                (Path(__file__).parent / "pexrc.py").read_bytes(),
                magic, os.stat(magic).st_mtime_ns, rc, os.stat(rc).st_mtime_ns)
    if not force and final.is_file() and keyfile.is_file():
        stored = json.loads(keyfile.read_text())
        if stored.get("key") == key:
            return PexResult(block, final, gds, True, stored["seconds"], stored["counts"], stored["spirals"], style)
    for f in [final, keyfile, out / "rc.spice", out / "flat.gds"]:
        if f.exists():
            f.unlink()
    t0 = time.time()
    flat = out / "flat.gds"
    p = subprocess.run([klayout_python(), "-c", _PREP, str(gds), str(flat), lb.cell],
                       capture_output=True, text=True, timeout=600)
    if p.returncode != 0:
        tail = (p.stderr.strip().splitlines() or ["?"])[-1]
        raise KerfError(str(gds), f"flat copy for extraction failed: {tail}")
    prep = json.loads(p.stdout)
    for old in out.glob("*.ext"):
        old.unlink()
    tcl = out / "extract.tcl"
    tcl.write_text(_TCL.format(gds=flat.name, cell=lb.cell, style=style))
    e = dict(os.environ, PDK=env.PDK_NAME)
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], cwd=out, env=e,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=3600)
    log = p.stdout + p.stderr
    (out / "magic.log").write_text(log)
    raw = out / "rc.spice"
    if p.returncode != 0 or "KERF_PEX_DONE" not in log or not raw.is_file():
        tail = [ln for ln in log.splitlines() if ln.strip() and not ln.startswith(("Reading", "Adding"))][-1:]
        why = "crashed (signal %d; extresist is known to crash on antenna diodes)" % -p.returncode if p.returncode < 0 \
            else f"exit {p.returncode}"
        raise KerfError(str(out / "magic.log"), f"Magic extraction of {block} {why}: {' '.join(tail)}")
    seconds = time.time() - t0
    ext = (out / f"{lb.cell}.ext").read_text()
    ran = ext_style(ext)
    if ran != style:
        raise KerfError(str(out / f"{lb.cell}.ext"), f"extracted in style {ran or '(none stated)'}, not the {style} "
                                                     f"asked for (magic.log: {_style_said(log) or 'no style line'})")
    # the subcircuit's ports in the order the layout states (Magic port indices, kerf.layout); check() then
    # compares them with the schematic's, name by name and in order
    text, spirals, stats = assemble(raw.read_text(), block, lb.ports, devs, prep["spirals"], where=str(raw),
                                    ext=ext,
                                    res_ext=(out / f"{lb.cell}.res.ext").read_text()
                                    if (out / f"{lb.cell}.res.ext").is_file() else "")
    final.write_text(f"* kerf.pex: RC-extracted view of {block} from {gds.name} (GDS sha256 "
                     f"{hashlib.sha256(gds.read_bytes()).hexdigest()[:16]}), Magic with the kit's rules\n"
                     f"* kerf.pex: extraction style {ran}\n" + text)
    counts = {**check(final, block, pins, devs), **stats,
              "multi_label_pins": {p: n for p, n in prep.get("labels", {}).items() if p in pins and n > 1}}
    keyfile.write_text(json.dumps({"key": key, "seconds": seconds, "counts": counts, "spirals": spirals}))
    return PexResult(block, final, gds, False, seconds, counts, spirals, style)


def ext_style(ext: str) -> str:
    """The extraction style a Magic .ext file states on its `style` line ('' if none)."""
    m = re.search(r"^style\s+(\S+)\s*$", ext, re.M)
    return m.group(1) if m else ""


def _style_said(log: str) -> str:
    said = re.findall(r'The current style is "([^"]+)"', log)
    return said[-1] if said else ""


def netlist_style(text: str) -> str:
    """The extraction style an extracted netlist of kerf.pex states in its header ('' if none)."""
    m = re.search(r"^\* kerf\.pex: extraction style (\S+)\s*$", text, re.M)
    return m.group(1) if m else ""


# ---------------------------------------------------------------- step 4: the block's subcircuit
def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def _node(n: str) -> str:
    """A Magic node name made safe for ngspice ('#' of generated names dropped)."""
    return n.replace("#", "")


def assemble(raw: str, block: str, pins: list[str], devs: dict, prep_spirals: list[dict], where: str,
             ext: str | None = None, res_ext: str | None = None) -> tuple[str, dict, dict]:
    """Magic's rc.spice -> `.subckt <block> <pins>` with the spirals as our model instances.
    With the .ext and .res.ext texts, every capacitor of rc.spice is replaced by the .ext's own substrate
    and coupling capacitances (kerf.pexrc.rebuild_caps: extresist's are wrong)."""
    lines = [ln for ln in _lines(raw) if ln.strip() and not ln.startswith("*")]
    body = [ln for ln in lines if not ln.lower().startswith((".subckt", ".ends", ".end"))]
    # markers: cap_cmim whose bottom terminal is a KERFSP island; its top terminal is the routed net there
    at: dict[str, str] = {}
    keep: list[str] = []
    island = re.compile(re.escape(MARK) + r"\w+")
    for ln in body:
        toks = ln.split()
        if toks[0][0] in "Xx" and len(toks) >= 4 and toks[3] == "cap_cmim" and island.fullmatch(toks[2].split(".")[0]):
            lbl = toks[2].split(".")[0]
            if lbl in at:
                raise KerfError(where, f"spiral marker {lbl} extracted twice")
            at[lbl] = toks[1]
            continue
        nodes = toks[1:-1] if toks[0][0] in "RrCc" else toks[1:]
        if any(island.fullmatch(n.split(".")[0]) for n in nodes):
            if toks[0][0] in "Xx":
                raise KerfError(where, f"device {toks[0]} touches a spiral marker island: {ln[:80]}")
            continue          # the island's own R and C (it is not part of the circuit)
        keep.append(ln)
    cap_stats = {}
    if ext is not None:
        from kerf import pexrc

        nodes = set()
        for ln in keep:
            toks = ln.split()
            nodes.update(toks[1:3] if toks[0][0] in "RrCc" else [t for t in toks[1:-1] if "=" not in t])
        keep = [ln for ln in keep if ln.split()[0][0] not in "Cc"]
        caps, cap_stats = pexrc.rebuild_caps(nodes, pexrc.read_ext(ext), pexrc.read_rnodes(res_ext or ""),
                                             GROUND, lambda n: bool(island.fullmatch(n)))
        keep += [f"Ck{i} {a} {b} {c * 1e15:.6g}f" for i, (a, b, c) in enumerate(caps, 1)]
    spirals: dict[str, dict] = {}
    sch_sp = {n: d for n, d in devs.items() if d["kind"] == "spiral"}
    lay = {s["name"]: s for s in prep_spirals}
    for name in sorted(set(lay) - set(sch_sp)):
        raise KerfError(where, f"the layout has spiral {name} ({lay[name]['cell']}), which is not a spiral of the schematic")
    for name, d in sorted(sch_sp.items()):
        if name not in lay:
            raise KerfError(where, f"spiral {name} ({d['model']}) of the schematic is not in the layout")
        nodes = {}
        for t in ("LA", "LB"):
            lbl = lay[name]["pins"].get(t)
            if lbl not in at:
                raise KerfError(where, f"spiral {name}: terminal {t} was not extracted (marker {lbl} missing)")
            nodes[t] = _node(at[lbl])
        sub = d["nets"][2]
        if sub not in pins:
            raise KerfError(where, f"spiral {name}: substrate terminal net {sub} is not a pin of {block}")
        spirals[name] = {"model": d["model"], "LA": nodes["LA"], "LB": nodes["LB"], "SUB": sub}
    # nodes with a DC path (a resistor or a device terminal); a node with capacitors only is an island
    # with no DC path (each rppd's body, whose substrate capacitance the kit's rppd model already has):
    # it and its capacitors are dropped, as ngspice cannot solve its operating point
    dc = set(pins)
    for ln in keep:
        toks = ln.split()
        if toks[0][0] in "Rr":
            dc.update(toks[1:3])
        elif toks[0][0] in "Xx":
            dc.update(t for t in toks[1:-1] if "=" not in t)
    stats = {"floating_nodes": 0, "floating_c": 0, "floating_c_ff": 0.0}
    floating = set()
    out = [f"* ports in the order the layout states (Magic port indices); spirals as hand/spiral.py models between the extracted nets;",
           f"* MOS with pre_layout=0 (the kit models' post-layout setting: overlap parasitics come from extraction)",
           f".subckt {block} {' '.join(pins)}"]
    body_out = []
    for ln in keep:
        toks = ln.split()
        if toks[0][0] in "Cc" and not (toks[1] in dc and toks[2] in dc):
            from kerf.lvs import spice_number
            floating.update(n for n in toks[1:3] if n not in dc)
            stats["floating_c"] += 1
            stats["floating_c_ff"] += spice_number(toks[3]) * 1e15
            continue
        if toks[0][0] in "RrCc":
            body_out.append(" ".join([toks[0]] + [_node(n) for n in toks[1:3]] + toks[3:]))
        else:
            k = next((i for i, t in enumerate(toks) if "=" in t), len(toks))
            extra = [" pre_layout=0"] if toks[k - 1] in ("sg13_lv_nmos", "sg13_lv_pmos") else []
            body_out.append(" ".join([toks[0]] + [_node(n) for n in toks[1:k - 1]] + toks[k - 1:]) + "".join(extra))
    stats["floating_nodes"] = len(floating)
    if cap_stats:
        stats.update({"c_from_ext": True, "c_sub_ff": cap_stats["sub_f"] * 1e15, "c_cpl_ff": cap_stats["cpl_f"] * 1e15,
                      "c_lost_ff": cap_stats["lost_f"] * 1e15})
        out.insert(2, f"* capacitance from {block}.ext (kerf.pexrc.rebuild_caps): {cap_stats['sub_f'] * 1e15:.1f} fF to "
                      f"substrate, {cap_stats['cpl_f'] * 1e15:.1f} fF coupling between nets; "
                      f"{cap_stats['lost_f'] * 1e15:.2f} fF on nets not in the netlist")
    out.insert(2, f"* dropped: {len(floating)} nodes without a DC path (rppd bodies) and their "
                  f"{stats['floating_c']} capacitors, {stats['floating_c_ff']:.2f} fF in total")
    out += body_out
    for name, s in sorted(spirals.items()):
        out.append(f"X{name} {s['LA']} {s['LB']} {s['SUB']} {s['model']}")
    out.append(f".ends {block}")
    return "\n".join(out) + "\n", spirals, stats


# ---------------------------------------------------------------- the check against the schematic
@dataclass
class Parsed:
    pins: list[str]
    mos: list[dict]           # per finger: model, d, g, s, b, w, l (um)
    rppd: list[dict]
    caps: list[dict]
    spirals: list[dict]       # name, model, LA, LB, SUB
    r: list[float]
    c: list[float]
    nodes: set


def _um(v: str) -> float:
    from kerf.lvs import spice_number
    return spice_number(v) * 1e6


def parse(path: Path, block: str) -> Parsed:
    """Read an extracted .subckt <block> (this module's format). Errors name the file and the line."""
    from kerf.lvs import spice_number

    where = str(path)
    if not Path(path).is_file():
        raise KerfError(where, "extracted netlist not found (run python -m kerf.pex --block " + block + ")")
    lines = _lines(Path(path).read_text())
    heads = [ln for ln in lines if ln.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0].split()[1] != block:
        raise KerfError(where, f"expected exactly one '.subckt {block}', found {[h.split()[1] for h in heads] or 'none'}")
    pins = heads[0].split()[2:]
    mos, rppd, caps, sps, rs, cs, nodes = [], [], [], [], [], [], set()
    for ln in lines:
        toks = ln.split()
        if not toks or ln[0] in "*." or ln.lower().startswith(".subckt"):
            continue
        try:
            kw = dict(t.split("=", 1) for t in toks if "=" in t)
            pos = [t for t in toks if "=" not in t]
            k = toks[0][0].upper()
            if k == "R":
                rs.append(spice_number(pos[3])); nodes.update(pos[1:3])
                continue
            if k == "C":
                cs.append(spice_number(pos[3])); nodes.update(pos[1:3])
                continue
            if k != "X":
                raise ValueError(f"element type {toks[0][0]}")
            model = pos[-1]
            nets = pos[1:-1]
            nodes.update(nets)
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                mos.append({"name": pos[0], "model": model, "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                            "w": _um(kw["w"]), "l": _um(kw["l"]), "m": int(spice_number(kw.get("m", "1")))})
            elif model == "rppd":
                rppd.append({"name": pos[0], "nets": nets, "w": _um(kw["w"]), "l": _um(kw["l"])})
            elif model == "cap_cmim":
                caps.append({"name": pos[0], "nets": nets, "w": _um(kw["w"]), "l": _um(kw["l"])})
            elif len(nets) == 3 and not kw:
                sps.append({"name": pos[0][1:], "model": model, "LA": nets[0], "LB": nets[1], "SUB": nets[2]})
            else:
                raise ValueError(f"model {model}")
        except (KeyError, ValueError, IndexError) as e:
            raise KerfError(where, f"line '{ln[:60]}': unreadable ({e})")
    return Parsed(pins, mos, rppd, caps, sps, rs, cs, nodes)


class _UF:
    def __init__(self):
        self.p: dict[str, str] = {}

    def find(self, a: str) -> str:
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[max(ra, rb)] = min(ra, rb)


def _r2(x: float) -> float:
    return round(x, 3)


def _mos_groups(items, net) -> dict:
    """MOS devices merged by (model, L, gate, {drain, source}, bulk): W total and finger count."""
    g: dict = {}
    for d in items:
        key = (d["model"], _r2(d["l"]), net(d["g"]), frozenset((net(d["d"]), net(d["s"]))), net(d["b"]))
        w, n = g.get(key, (0.0, 0))
        g[key] = (w + d["w"] * d.get("m", 1), n + d["ng"] * d.get("m", 1))
    return g


def _signatures(mos: dict, rppd: list, caps: list, sps: list, pins: list, net) -> Counter:
    """Net -> multiset of (device class, size, terminal) it connects; returns the multiset of net signatures."""
    sig: dict[str, list] = {}
    for (model, l, g, sd, b), (w, n) in mos.items():
        dev = (model, _r2(w), l, n)
        sig.setdefault(g, []).append(dev + ("g",))
        for x in sd:
            sig.setdefault(x, []).append(dev + ("sd" if len(sd) == 2 else "sd2",))
        sig.setdefault(b, []).append(dev + ("b",))
    for r in rppd:
        for x in r["nets"][:2]:
            sig.setdefault(net(x), []).append(("rppd", _r2(r["w"]), _r2(r["l"]), "r"))
    for c in caps:
        for i, x in enumerate(c["nets"][:2]):
            sig.setdefault(net(x), []).append(("cap_cmim", _r2(c["w"]), _r2(c["l"]), i))
    for s in sps:
        for t in ("LA", "LB", "SUB"):
            sig.setdefault(net(s[t]), []).append((s["model"], t))
    for p in pins:
        sig.setdefault(net(p), []).append(("pin", p))
    return {n: tuple(sorted(v, key=str)) for n, v in sig.items()}


# Tied-off dummies: the same rule as kerf.lvs (tied_dummies). An extracted MOS finger whose four
# terminals (D, G, S, B) all resolve to one net, and that net is the ground or a supply pin of the block,
# carries no current and has no function: it is a dummy. It stays in the extracted netlist (its junction
# and routing capacitance on the supply are real) but is left out of the comparison with the schematic.
# Anything else (a "dummy" with a terminal on a signal net, or on two different nets) must still match.
# A schematic device tied off in the same way would still be compared: dummies are only set aside from
# groups (model, L, net) the schematic does not have.
GROUND, SUPPLIES = "VSS", ("VDD",)


def tied_off(x: "Parsed", net, supplies: set[str], schematic_keys: set) -> list[dict]:
    """Extracted MOS fingers whose four terminals are on one supply net (dummies)."""
    out = []
    for f in x.mos:
        t = {net(f[k]) for k in ("d", "g", "s", "b")}
        if len(t) == 1 and next(iter(t)) in supplies:
            n = next(iter(t))
            if (f["model"], _r2(f["l"]), n, frozenset((n,)), n) not in schematic_keys:
                out.append(f)
    return out


def check(path: Path, block: str, pins: list[str], devs: dict,
          ground: str = GROUND, supplies: tuple[str, ...] = SUPPLIES) -> dict:
    """Check an extracted netlist against the schematic's devices; returns counts. KerfError on any difference.
    Tied-off dummies (all four terminals on `ground` or one of `supplies`) are counted, not compared."""
    where = str(path)
    x, uf, sch, sg, dummies, real, xg = _prepare(path, block, pins, devs, ground, supplies)
    if x.pins != pins:
        from kerf.lvs import port_order_problems
        what = (port_order_problems(pins, x.pins, "the extracted netlist") or ["pins differ"])[0]
        raise KerfError(where, f"{what}: the subcircuit must have the pins of {block}.sym in xschem's order {' '.join(pins)}")
    for p in pins:
        if p not in x.nodes:
            raise KerfError(where, f"pin {p} is connected to nothing in the extracted netlist (its label is not on the layout?)")
    if not x.r or not x.c:
        raise KerfError(where, f"no parasitic {'R' if not x.r else 'C'} in the extracted netlist (resistance/capacitance extraction did not run)")
    ms = Counter((k[0], _r2(v[0]), k[1], v[1]) for k, v in sg.items())
    mx = Counter((k[0], _r2(v[0]), k[1], v[1]) for k, v in xg.items())
    if ms != mx:
        a, b = sorted((ms - mx).elements()), sorted((mx - ms).elements())
        fmt = lambda t: f"{t[0]} W={t[1]:g}u L={t[2]:g}u ng={t[3]}"
        raise KerfError(where, "MOS devices differ from the schematic: "
                        + (f"schematic has {fmt(a[0])} not extracted" if a else f"extracted {fmt(b[0])} not in the schematic")
                        + f" ({sum(ms.values())} schematic vs {sum(mx.values())} extracted devices)")
    for kind, key in (("rppd", "rppd"), ("cap_cmim", "caps")):
        cs = Counter((_r2(d["w"]), _r2(d["l"])) for d in sch[key])
        cx = Counter((_r2(d["w"]), _r2(d["l"])) for d in getattr(x, key))
        if cs != cx:
            a, b = sorted((cs - cx).elements()), sorted((cx - cs).elements())
            raise KerfError(where, f"{kind} devices differ from the schematic: "
                            + (f"schematic w={a[0][0]:g}u l={a[0][1]:g}u not extracted" if a else
                               f"extracted w={b[0][0]:g}u l={b[0][1]:g}u not in the schematic")
                            + f" ({len(sch[key])} schematic vs {len(getattr(x, key))} extracted)")
    sn = {s["name"]: s for s in sch["sps"]}
    xn = {s["name"]: s for s in x.spirals}
    for name, s in sorted(sn.items()):
        if name not in xn:
            raise KerfError(where, f"spiral {name} ({s['model']}) of the schematic has no instance in the extracted netlist")
        if xn[name]["model"] != s["model"]:
            raise KerfError(where, f"spiral {name}: model {xn[name]['model']}, the schematic has {s['model']}")
        if uf.find(xn[name]["LA"]) == uf.find(xn[name]["LB"]):
            raise KerfError(where, f"spiral {name}: its two terminals are on one extracted net (ports shorted)")
    for name in sorted(set(xn) - set(sn)):
        raise KerfError(where, f"spiral instance {name} is not a spiral of the schematic")
    # connectivity: every net's device signature must occur as often as in the schematic
    ss = _signatures(sg, sch["rppd"], sch["caps"], sch["sps"], pins, lambda n: n)
    xs = _signatures(xg, x.rppd, x.caps, x.spirals, pins, uf.find)
    if Counter(ss.values()) != Counter(xs.values()):
        bad_s = [n for n, v in ss.items() if v not in Counter(xs.values()) or Counter(ss.values())[v] > Counter(xs.values())[v]]
        bad_x = [n for n, v in xs.items() if v not in Counter(ss.values()) or Counter(xs.values())[v] > Counter(ss.values())[v]]
        n = sorted(bad_s)[0] if bad_s else None
        hint = f"schematic net {n} connects {_sigtext(ss[n])}" if n else ""
        if bad_x:
            m = sorted(bad_x)[0]
            hint += ("; " if hint else "") + f"extracted net {m} connects {_sigtext(xs[m])}"
        raise KerfError(where, f"connections differ from the schematic: {hint}")
    # spirals between the right nets: the signature of each terminal's net equals the schematic's
    for name, s in sn.items():
        for t in ("LA", "LB"):
            if ss[s[t]] != xs[uf.find(xn[name][t])]:
                raise KerfError(where, f"spiral {name} terminal {t}: extracted net {xn[name][t]} connects "
                                       f"{_sigtext(xs[uf.find(xn[name][t])])}, schematic net {s[t]} connects {_sigtext(ss[s[t]])}")
    nets_x = {uf.find(n) for n in x.nodes}
    dg = _mos_groups(dummies, uf.find)
    return {"mos": len(real), "mos_devices": len(xg), "dummy_fingers": len(dummies),
            "dummies": sorted(f"{k[0]} W={_r2(v[0]):g}u L={k[1]:g}u ({v[1]} fingers) on {k[2]}" for k, v in dg.items()),
            "rppd": len(x.rppd), "cap_cmim": len(x.caps),
            "spirals": len(x.spirals), "r": len(x.r), "c": len(x.c), "r_total_ohm": sum(x.r),
            "c_total_ff": sum(x.c) * 1e15, "nodes": len(x.nodes), "nets": len(nets_x)}


def _prepare(path: Path, block: str, pins: list[str], devs: dict, ground: str = GROUND,
             supplies: tuple[str, ...] = SUPPLIES):
    """What check() and net_names() compare: the parsed netlist, its nets (nodes joined by the parasitic
    resistors; a pin's net carries the pin's name), the schematic's devices by kind, both sides' MOS groups,
    and the extracted tied-off dummies (set aside) and the other fingers."""
    x = parse(path, block)
    uf = _UF()
    for ln in _lines(Path(path).read_text()):
        t = ln.split()
        if t and t[0][0] in "Rr":
            uf.union(t[1], t[2])
    for p in pins:                      # a pin's net carries the pin's name
        r = uf.find(p)
        uf.p[r] = p
        uf.p[p] = p
    sch = {"mos": [], "rppd": [], "caps": [], "sps": []}
    for name, d in devs.items():
        if d["kind"] in ("nmos", "pmos"):
            n = d["nets"]
            sch["mos"].append({"name": name, "model": d["model"], "d": n[0], "g": n[1], "s": n[2], "b": n[3],
                               "w": d["w"], "l": d["l"], "ng": d["ng"], "m": d["m"]})
        elif d["kind"] == "rppd":
            sch["rppd"].append({"name": name, "nets": d["nets"], "w": d["w"], "l": d["l"]})
        elif d["kind"] == "cap_cmim":
            sch["caps"].append({"name": name, "nets": d["nets"], "w": d["w"], "l": d["l"]})
        elif d["kind"] == "spiral":
            n = d["nets"]
            sch["sps"].append({"name": name, "model": d["model"], "LA": n[0], "LB": n[1], "SUB": n[2]})
    for f in x.mos:
        f["ng"] = 1
    sg = _mos_groups(sch["mos"], lambda n: n)
    dummies = tied_off(x, uf.find, {n for n in (ground, *supplies) if n in pins}, set(sg))
    dummy_ids = {id(f) for f in dummies}
    real = [f for f in x.mos if id(f) not in dummy_ids]
    xg = _mos_groups(real, uf.find)
    return x, uf, sch, sg, dummies, real, xg


def _sigtext(sig: tuple) -> str:
    return "{" + ", ".join("/".join(str(v) for v in s) for s in sig[:6]) + (", ..." if len(sig) > 6 else "") + "}"


# ---------------------------------------------------------------- the engine's view switch
VIEWS = ("sch", "pex", "pexfull")
# "pex": the extracted netlist reduced for simulation (kerf.pexrc.reduce: fingers of one device lumped,
# quick internal RC nodes eliminated), the view every figure runs on; "pexfull": the extracted netlist as
# checked against the schematic (one instance per finger, every RC node), to validate the reduction on
# benches that can afford it (S-parameters, noise, short transients).
SOLVER = ".options klu"     # the extracted views' decks: KLU factors the RC meshes about 3x faster than SPARSE


def reduced(block: str, design_root: Path | None = None, style: str = "ngspice()") -> tuple[Path, dict]:
    """The block's extracted netlist (in the given style) reduced for simulation (cached beside it): path and counts."""
    import fcntl

    from kerf import pexrc

    pex = extract(block, design_root, style=style)
    out = pex.netlist.with_name(f"{block}.pex.red.spice")
    meta = out.with_suffix(".json")
    key = _hash(pex.text, (Path(__file__).parent / "pexrc.py").read_bytes())
    with open(pex.netlist.parent / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if out.is_file() and meta.is_file():
            m = json.loads(meta.read_text())
            if m.get("key") == key:
                return out, m["stats"]
        t0 = time.time()
        text, stats = pexrc.reduce(pex.text, block, GROUND)
        stats["seconds"] = time.time() - t0
        out.write_text(text)
        meta.write_text(json.dumps({"key": key, "stats": stats}))
    return out, stats


def use_view(netlist: str, block: str, view: str, design_root: Path | None = None, where: str = "netlist",
             style: str = "ngspice()") -> str:
    """A bench netlist with its block's subcircuit from the given view: 'sch' returns it unchanged,
    'pex' (reduced) and 'pexfull' replace xschem's `.subckt <block> ... .ends` with the one extracted in
    `style` (inline, so the deck text and the run cache's hash differ between the views and the styles)."""
    if view == "sch":
        return netlist
    if view not in VIEWS:
        raise KerfError("view", f"'{view}' is not a view (one of {', '.join(VIEWS)})")
    rx = re.compile(r"^\.subckt\s+" + re.escape(block) + r"\b.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    if not rx.search(netlist):
        raise KerfError(where, f"the bench has no '.subckt {block}' to replace with the extracted view")
    if view == "pexfull":
        path = extract(block, design_root, style=style).netlist
    else:
        path, _ = reduced(block, design_root, style)
    sub = path.read_text()
    if netlist_style(sub) != style:     # the file states the style Magic ran (its .ext), kerf.pex writes it
        raise KerfError(str(path), f"the extracted netlist states style '{netlist_style(sub)}', not {style}")
    return rx.sub(lambda _m: f"* ---- {block}: extracted view '{view}', extraction style {style} ({path})\n" + sub,
                  netlist, count=1)


# ---------------------------------------------------------------- command line (make pex)
def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m kerf.pex", description="RC extraction of a block's layout")
    ap.add_argument("--block", default="attenuator")
    ap.add_argument("--force", action="store_true", help="extract again even if the cache matches")
    ap.add_argument("--style", help="one extraction style (default: every style the corners are paired with)")
    ap.add_argument("--compare", action="store_true",
                    help="also run the block's figures on both views (kerf.pexreport, build/pex_<block>.md)")
    ap.add_argument("--corners", default="tt", help="corners of the comparison (comma list)")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    try:
        for st in [a.style] if a.style else paired_styles():
            print(extract(a.block, force=a.force, style=st).summary())
        if a.compare:
            from kerf.pexreport import compare_views

            text, ok = compare_views(a.block, a.corners.split(","), jobs=a.jobs)
            print(text)
            return 0 if ok else 1
    except KerfError as e:
        print(f"kerf.pex: error: {e}")
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
