"""LVS of a block's GDS against its xschem schematic with the kit's KLayout deck.

Reference netlist: xschem in LVS mode (`--tcl 'set lvs_netlist 1'`, which makes xschem use each kit
symbol's `lvs_format`: `M<name> d g s b sg13_lv_nmos w= l= ng= m=`, `R<name> a b <value> $SUB=sub!
$[rppd] w= l= b= m=`). One substitution is applied to that text, and it is stated in the result:
the rppd substrate terminal `sub!` is renamed to the block's ground net (VSS), because the layout's
p+ rings tie the substrate to VSS and the deck extracts the rppd substrate terminal onto that net.

Run: `$PYTHON_EXE <kit>/libs.tech/klayout/tech/lvs/run_lvs.py --layout=X.gds --netlist=X.cdl
--topcell=X --run_mode=deep --run_dir=L`. The deck exits 0 even on a mismatch, so the verdict is
read from the .lvsdb with KLayout's own reader (a small script run under $PYTHON_EXE): every
circuit/net/pin/device pair of the cross-reference must be a match. On top of the deck's own device
comparison, each matched device pair is compared here for W and L (MOS), w and l (rppd), and the
number of gate fingers: the deck does not compare ng (a 4-finger layout passes against ng=2), so
the layout finger count (1 + the devices the deck combined into it) is compared with the
schematic's ng. Sizes agree within SIZE_REL of their mean, the deck's own rule, so the device line
names the device the deck flags. A deck that crashes or writes no .lvsdb is a failure with its reason.

The block's interface: the deck pairs top-level pins by name only, so the order of the ports (by which
every instance of the block connects) is compared here: the reference's .subckt line against the order
the layout states (Magic port indices, written into the GDS by kerf.layout; layout_ports), name by name
and in order (port_order_problems). A layout that states no order fails.

The reference is the block's schematic, netlisted here, or a netlist file given in its place (a CDL,
or a copy of the xschem LVS netlist: the tests damage such copies).

MIM capacitors (cap_cmim) are compared by w and l. Our spirals (xschem subcircuit calls `X<name> LA LB SUB
<model>`) are written into the reference as the kit deck's own two-port device `inductor` with the
geometry of their design/spirals.yaml entry; the layout's inductor2 cells carry the deck's recognition
layers (kerf.layout.mark_spirals), and the extracted turns, width, space and outer diameter are compared
with the YAML (spiral_problems).

Tied-off dummies (dummy fingers beside matched devices, every terminal on the ground or a supply net)
are recognised in the deck's own extracted layout netlist and written into the reference as the same
devices on the same nets; the deck then runs once more. Nothing else of the comparison changes (see
tied_dummies and run_lvs); a block without dummies runs the deck once.
"""

from __future__ import annotations

import fcntl
import json
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from kerf import env
from kerf.errors import KerfError

SUB_NET = "sub!"


@dataclass
class LvsResult:
    passed: bool
    cell: str
    mismatches: list[str] = field(default_factory=list)   # one line each
    devices: int = 0               # matched device pairs
    nets: int = 0                  # matched net pairs
    status_line: str = ""          # the deck's own "Status" (PASS/FAIL), for reference
    run_dir: Path | None = None
    seconds: float = 0.0
    notes: list[str] = field(default_factory=list)
    dummies: list["TiedDummy"] = field(default_factory=list)   # tied-off layout dummies added to the reference
    ports: list[str] = field(default_factory=list)  # the layout's ports in the order it states (Magic port indices)

    def summary(self) -> str:
        head = f"LVS {self.cell}: {'PASS' if self.passed else 'FAIL'}"
        if self.passed:
            extra = f", plus {len(self.dummies)} tied-off dummy group(s)" if self.dummies else ""
            return f"{head} ({self.devices} devices, {self.nets} nets matched{extra}, {self.seconds:.1f} s)"
        return head + "\n" + "\n".join("  " + m for m in self.mismatches)


# ---------------------------------------------------------------- reference netlist
def lvs_netlist(sch: Path, out_dir: Path, design_root: Path | None = None) -> str:
    """Netlist a schematic with xschem in LVS mode; returns the CDL text (subcircuit of the block)."""
    env.setup()
    xschem = env.require_tool("xschem")
    sch = Path(sch)
    if not sch.is_file():
        raise KerfError(str(sch), "schematic not found")
    out_dir.mkdir(parents=True, exist_ok=True)
    # one netlister per folder at a time, as kerf.netlist does: parallel workers (the pex view of several
    # styles, the RC-corner report, the LVS tests) netlist the same block into one folder
    with open(out_dir / f".{sch.stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        out = out_dir / (sch.stem + ".spice")
        if out.exists():
            out.unlink()
        root = Path(design_root) if design_root else env.REPO / "design"
        cmd = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(env.xschemrc()),
               "--tcl", f"set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :{root.resolve()}",
               "-o", str(out_dir), str(sch)]
        p = subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        if not out.exists():
            msg = (p.stderr or p.stdout).strip().splitlines()
            raise KerfError(str(sch), f"xschem wrote no LVS netlist (exit {p.returncode}): {msg[-1] if msg else ''}")
        text = out.read_text()
    missing = re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)
    if missing:
        inst, sym = missing[0]
        raise KerfError(str(sch), f"instance {inst}: symbol {sym} not found on the xschem library path "
                                  f"(design root {root}): the LVS netlist would lack it")
    if p.returncode != 0:
        raise KerfError(str(sch), f"xschem exit code {p.returncode} in LVS netlisting (unconnected pin?)")
    if not re.search(r"^\.subckt\s+" + re.escape(sch.stem) + r"\b", text, re.M | re.I):
        raise KerfError(str(sch), "the LVS netlist has no .subckt of the block (is it a block schematic?)")
    return text


_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(s: str) -> float:
    m = _NUM.match(s.strip())
    if not m:
        raise ValueError(s)
    suf = m.group(2).lower()
    for k in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suf.startswith(k):
            return float(m.group(1)) * _SCALE[k]
    return float(m.group(1))


def load_spiral_table(design_root: Path | None = None) -> dict | None:
    """design/spirals.yaml (the single source of spiral geometry) as name -> SpiralGeometry, or None if absent."""
    root = Path(design_root) if design_root else env.REPO / "design"
    yml = root / "spirals.yaml"
    if not yml.is_file():
        return None
    from hand.spiral import load_spirals
    return load_spirals(yml)


def joined_lines(text: str) -> list[str]:
    """The lines of a SPICE netlist with every continuation line (`+ ...`) joined to the line before it."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _top_lines(text: str) -> list[str]:
    """Joined lines of the block's own .subckt (stub subcircuits xschem appends, e.g. spiral, are dropped)."""
    lines = joined_lines(text)
    out, state = [], "before"          # before -> top -> after (the first .subckt is the block)
    for ln in lines:
        low = ln.strip().lower()
        if state == "before" and low.startswith(".subckt"):
            state = "top"
        elif state == "top" and low.startswith(".ends"):
            state = "after"
            continue
        elif state == "after":
            continue
        out.append(ln)
    return out


def parse_cdl(text: str, where: str = "netlist", spirals: dict | None = None,
              blocks: dict[str, list[str]] | None = None) -> dict[str, dict]:
    """Devices of the block's LVS netlist: name -> {kind, model, nets, w, l (um), ng, m}.

    name is the schematic instance name (the netlist's first letter, the SPICE prefix, removed).
    MIM capacitors (`C<name> a b cap_cmim w= l= m=`) are kind cap_cmim. A subcircuit call of one of our
    spirals (`X<name> LA LB SUB <model>`, model a name of design/spirals.yaml, given as `spirals`) is
    kind spiral with the YAML geometry: w, s (um), d (inner diameter = Magic inductor2 'diameter'),
    dout, turns. With `blocks` (subcircuit name -> its ports), a call of one of those subcircuits
    (`x<name> <nets> <block>`, one of our laid-out blocks inside a hierarchical schematic such as the
    chain's) is kind block: {kind block, model <block>, nets, ports, m 1}.
    """
    lines = _top_lines(text)
    devs: dict[str, dict] = {}
    for ln in lines:
        s = ln.strip()
        if not s or s[0] in "*." or s.lower().startswith(".subckt"):
            continue
        head0 = s.split()[0]
        if head0[0] in "Xx" and blocks and s.split()[-1] in blocks:
            toks = s.split()
            ports = blocks[toks[-1]]
            if len(toks) - 2 != len(ports):
                raise KerfError(where, f"instance {head0} of {toks[-1]}: {len(toks) - 2} nets for {len(ports)} ports")
            devs[head0] = {"kind": "block", "model": toks[-1], "nets": toks[1:-1], "ports": list(ports), "m": 1}
            continue
        if head0[0] in "Xx" and spirals is not None:
            toks = s.split()
            name, model = head0[1:], toks[-1]
            if model not in spirals or len(toks) != 5:
                raise KerfError(where, f"subcircuit call {head0} ({model}) is not a spiral of design/spirals.yaml")
            g = spirals[model]
            devs[name] = {"kind": "spiral", "model": model, "nets": toks[1:4], "w": g.width_um, "s": g.space_um,
                          "d": round(g.d_in_um, 4), "dout": g.d_out_um, "turns": g.turns, "m": 1}
            continue
        if head0[0] in "Cc":
            toks = s.split()
            params = dict((k.lower(), v) for k, v in re.findall(r"\b(w|l|m)=(\S+)", s, re.I))
            if len(toks) < 4 or toks[3] != "cap_cmim" or "w" not in params or "l" not in params:
                raise KerfError(where, f"line '{s[:40]}': only cap_cmim capacitors with w and l are handled by the layout flow")
            try:
                devs[head0[1:]] = {"kind": "cap_cmim", "model": "cap_cmim", "nets": toks[1:3],
                                   "w": spice_number(params["w"]) * 1e6, "l": spice_number(params["l"]) * 1e6,
                                   "m": int(round(spice_number(params.get("m", "1"))))}
            except ValueError as e:
                raise KerfError(where, f"device {head0[1:]}: parameter {e} unreadable")
            continue
        toks = s.split()
        head = toks[0]
        params = dict((k.lower(), v) for k, v in re.findall(r"\b(w|l|ng|m|b)=(\S+)", s, re.I))
        if head[0] in "Mm":
            name, nets, model = head[1:], toks[1:5], toks[5]
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
        elif head[0] in "Rr":
            name, nets = head[1:], toks[1:3]
            m = re.search(r"\$\[(\w+)\]", s)
            model = m.group(1) if m else "?"
            kind = model if model in ("rppd",) else None
        else:
            raise KerfError(where, f"line '{s[:40]}': device type {head[0]} is not handled by the layout flow")
        if kind is None:
            raise KerfError(where, f"device {name}: model {model} is not handled by the layout flow")
        try:
            d = {"kind": kind, "model": model, "nets": nets,
                 "w": spice_number(params["w"]) * 1e6, "l": spice_number(params["l"]) * 1e6,
                 "m": int(round(spice_number(params.get("m", "1"))))}
            if kind in ("nmos", "pmos"):
                d["ng"] = int(round(spice_number(params.get("ng", "1"))))
        except (KeyError, ValueError) as e:
            raise KerfError(where, f"device {name}: parameter {e} missing or unreadable")
        devs[name] = d
    if not devs:
        raise KerfError(where, "no device found in the LVS netlist")
    return devs


# ---------------------------------------------------------------- hierarchical schematics
# A schematic that calls subcircuits of its own netlist (the chain calls attenuator, mixer and driver)
# is flattened into one .subckt before anything else: every device of a called block appears in the
# top with the path of its instance (`M<inst>/<name>`, internal nets `<inst>/<net>`, the block's ports
# on the caller's nets, global nets `...!` unchanged). Subcircuit calls of models the netlist does not
# define (our spirals, written by xschem as X<name> LA LB SUB <model>) stay calls. The layout side needs
# no such step: the kit deck extracts the hierarchy and its `align` flattens every layout cell that has
# no counterpart in the reference (all of them, the reference being flat), so no cell of ours is a black
# box and every device is compared with the schematic's.
HIER_SEP = "/"


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """name -> (ports, body lines) of every .subckt (continuation lines joined, comments dropped)."""
    lines = joined_lines(text)
    out: dict[str, tuple[list[str], list[str]]] = {}
    cur = None
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            toks = s.split()
            cur = toks[1]
            out[cur] = (toks[2:], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and s and s[0] not in "*.":
            out[cur][1].append(s)
    return out


def hierarchical_calls(text: str) -> list[str]:
    """Instances in the top .subckt that call a subcircuit defined in the same netlist."""
    subs = _subckts(text)
    top = next(iter(subs), None)
    if top is None:
        return []
    return [s.split()[0] for s in subs[top][1] if s[0] in "Xx" and s.split()[-1] in subs]


def flatten_cdl(text: str, where: str = "netlist") -> str:
    """The top .subckt of an LVS netlist with every call of a subcircuit defined in the netlist expanded."""
    subs = _subckts(text)
    if not subs:
        raise KerfError(where, "no .subckt in the netlist")
    top = next(iter(subs))

    def nets_of(toks: list[str]) -> tuple[int, int]:
        k = toks[0][0].upper()
        if k == "M":
            return 1, 5
        if k in "RC":
            return 1, 3
        if k == "X":
            return 1, len(toks) - 1
        raise KerfError(where, f"line '{' '.join(toks)[:40]}': device type {k} is not handled by the flattener")

    def expand(name: str, prefix: str, netmap: dict[str, str], depth: int) -> list[str]:
        if depth > 20:
            raise KerfError(where, f"subcircuit {name}: hierarchy deeper than 20 (recursive?)")
        out = []
        for s in subs[name][1]:
            toks = s.split()
            a, b = nets_of(toks)
            mapped = []
            for n in toks[a:b]:
                if n in netmap:
                    mapped.append(netmap[n])
                elif n.endswith("!") or n == "0":
                    mapped.append(n)
                else:
                    mapped.append(prefix + n)
            if toks[0][0] in "Xx" and toks[-1] in subs:
                ports = subs[toks[-1]][0]
                if len(ports) != len(mapped):
                    raise KerfError(where, f"instance {prefix}{toks[0]} of {toks[-1]}: {len(mapped)} nets for {len(ports)} ports")
                out += expand(toks[-1], prefix + toks[0] + HIER_SEP, dict(zip(ports, mapped)), depth + 1)
                continue
            head = toks[0][0] + prefix + toks[0][1:] if prefix else toks[0]
            out.append(" ".join([head] + toks[1:a] + mapped + toks[b:]))
        return out

    ports = subs[top][0]
    body = expand(top, "", {p: p for p in ports}, 0)
    return f".subckt {top} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ends {top}\n"


INDUCTOR_MODEL = "inductor"      # the kit LVS deck's two-port spiral device (ind_extraction.lvs: 'inductor')


def reference_cdl(text: str, ground: str = "VSS", spirals: dict | None = None) -> str:
    """The LVS reference made from xschem's LVS netlist, with two stated normalisations:
    - the rppd substrate terminal (sub!) is put on `ground` (the p+ rings tie the substrate to it);
    - a poly resistor's value field, xschem's `expr_eng( ... )` expression, is written as 0: the kit's
      CDL reader cannot parse that expression (it takes it for the device model), and it does not
      compared.
    With `spirals` (design/spirals.yaml), one more: a spiral subcircuit call `X<name> LA LB SUB <model>` is
    written as the kit deck's inductor device `L<name> LA LB SUB inductor w= s= d= nr_r= m=1` with the
    geometry of the YAML entry (d = inner diameter, as the deck extracts it), and xschem's empty stub
    `.subckt spiral` is dropped. Continuation lines are joined."""
    if spirals is not None:
        lines = []
        for ln in _top_lines(text):
            toks = ln.split()
            if toks and toks[0][0] in "Xx" and len(toks) == 5 and toks[-1] in spirals:
                g = spirals[toks[-1]]
                ln = (f"L{toks[0][1:]} {toks[1]} {toks[2]} {toks[3]} {INDUCTOR_MODEL} w={g.width_um:g}u "
                      f"s={g.space_um:g}u d={g.d_in_um:.4f}u nr_r={g.turns} m=1")
            lines.append(ln)
        lines.append(".ends")
    else:
        lines = joined_lines(text)
    out = []
    for ln in lines:
        if ln[:1] in "Rr":
            toks = ln.split()
            k = next((i for i, t in enumerate(toks) if t.upper().startswith("$SUB=")), None)
            if k is not None and k > 3:
                toks = toks[:3] + ["0"] + toks[k:]
                ln = " ".join(toks)
        ln = re.sub(r"\$SUB=" + re.escape(SUB_NET) + r"(?=\s|$)", f"$SUB={ground}", ln)
        out.append(ln)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- running the deck
def _lvs_script() -> Path:
    return env.kit() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def klayout_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise KerfError("environment PYTHON_EXE", "must name the Python that has the klayout module (the kit's DRC/LVS runner)")
    return exe


_READ_LVSDB = r"""
import json, sys
import klayout.db as db
l = db.LayoutVsSchematic()
l.read(sys.argv[1])
x = l.xref()
out = {"circuits": [], "nets": [], "pins": [], "devices": []}
def nm(o):
    return None if o is None else o.expanded_name()
def params(d):
    return {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()}
for cp in x.each_circuit_pair():
    a, b = cp.first(), cp.second()
    out["circuits"].append([a.name if a else None, b.name if b else None, str(cp.status())])
    for np in x.each_net_pair(cp):
        out["nets"].append([nm(np.first()), nm(np.second()), str(np.status())])
    for pp in x.each_pin_pair(cp):
        out["pins"].append([nm(pp.first()), nm(pp.second()), str(pp.status())])
    for dp in x.each_device_pair(cp):
        a, b = dp.first(), dp.second()
        rec = {"layout": nm(a), "ref": nm(b), "status": str(dp.status()),
               "class": (a or b).device_class().name}
        if a is not None:
            rec["lp"] = params(a)
            rec["fingers"] = 1 + len(list(a.each_combined_abstract()))
        if b is not None:
            rec["rp"] = params(b)
        out["devices"].append(rec)
json.dump(out, sys.stdout)
"""


def read_lvsdb(lvsdb: Path) -> dict:
    p = subprocess.run([klayout_python(), "-c", _READ_LVSDB, str(lvsdb)], capture_output=True, text=True, timeout=300)
    if p.returncode != 0:
        tail = (p.stderr.strip().splitlines() or ["?"])[-1]
        raise KerfError(str(lvsdb), f"could not read the LVS database: {tail}")
    return json.loads(p.stdout)


# Size tolerance of every matched device pair (MOS W and L, rppd w and l, cap_cmim w and l; um). It is the
# kit deck's own: the deck sets no tolerance of its own for these parameters, so KLayout's netlist comparer
# applies its default to every primary parameter (MOS W, L; rppd w, l; MIM area and perimeter): two values
# agree when they differ by at most 1e-6 of their mean (KLayout, dbDeviceClass.cc, default_relative_tolerance).
# The device line here uses the same rule and the same number, so it names exactly the device the deck
# flags: a size 1.5e-6 off fails LVS, 0.5e-6 off passes (tests/test_layout*.py, damaged reference copies).
# One drawing-grid step (0.005 um) on the largest device (400 um) is 1.25e-5: every mis-drawn size fails.
SIZE_REL = 1e-6


def _close(a: float, b: float, rel: float = SIZE_REL) -> bool:
    """a and b agree within `rel` of their mean (the rule of KLayout's netlist comparer)."""
    return abs(a - b) <= rel * 0.5 * (abs(a) + abs(b))


# Spiral parameters as the kit deck extracts them from the inductor device (custom_extractor.lvs,
# calc_ind_params): w = min TopMetal2 width, s = min TopMetal2 space inside the spiral, nr_r = number of
# TopMetal2 pieces, d = (outer extent) - 2(nr_r-1)s - 2 nr_r w. The deck itself compares w, s, d within
# 5 % and nr_r with KLayout's default 1e-6 (the parameters it names no tolerance for; a reference with nr_r=3
# against the driver's 2-turn L_RES, all else equal, gave the deck's Status FAIL on 2026-12-17). Here the
# drawn geometry is compared with design/spirals.yaml, and more tightly than the deck's 5 %: turns
# exactly, width and outer diameter (the extent, d + 2(n-1)s + 2nw, independent of the measured s) within
# 0.5 %; s within the deck's 5 %, because the deck measures the minimum TopMetal2 space, which at
# Magic's crossover is the TM2.b minimum 2.0 um rather than the ring pitch space (design/driver/layout/README.md).
SPIRAL_REL = 0.005
SPIRAL_S_REL = 0.05


def spiral_problems(lp: dict, sd: dict) -> list[str]:
    """Extracted inductor parameters (w, s, d, nr_r) against the spiral's YAML geometry."""
    out = []
    if not lp:
        return ["no parameters extracted"]
    n = int(round(lp.get("nr_r", 0)))
    if n != sd["turns"]:
        out.append(f"turns layout {n} vs spirals.yaml {sd['turns']}")
    if not _close(lp.get("w", 0.0), sd["w"], SPIRAL_REL):
        out.append(f"width layout {lp.get('w', 0.0):.3f} vs spirals.yaml {sd['w']:g} um")
    if not _close(lp.get("s", 0.0), sd["s"], SPIRAL_S_REL):
        out.append(f"space layout {lp.get('s', 0.0):.3f} vs spirals.yaml {sd['s']:g} um")
    dout = lp.get("d", 0.0) + 2 * (n - 1) * lp.get("s", 0.0) + 2 * n * lp.get("w", 0.0)
    if not _close(dout, sd["dout"], SPIRAL_REL):
        out.append(f"outer diameter layout {dout:.3f} vs spirals.yaml {sd['dout']:g} um "
                   f"(inner: layout {lp.get('d', 0.0):.3f}, yaml {sd['d']:g})")
    return out


def compare(db: dict, ref_devs: dict[str, dict], dummy_refs: set[str] = frozenset()) -> tuple[list[str], int, int]:
    """Mismatch lines from a read .lvsdb; also the number of matched devices and nets (reference devices
    named in dummy_refs, the tied-off dummies, are compared but not counted)."""
    mm: list[str] = []
    for lay, ref, st in db["circuits"]:
        if not st.endswith("Match"):
            mm.append(f"circuit {lay or '-'} <-> {ref or '-'}: {st.split('.')[-1]}")
    for lay, ref, st in db["pins"]:
        # a pin of one side without a partner is a mismatch even where the status says "Match"
        # (the deck leaves such a pin unpaired, e.g. a schematic pin whose layout label is cut off)
        if st.split(".")[-1] != "Match" or lay is None or ref is None:
            what = st.split(".")[-1] if lay is not None and ref is not None else "unpaired"
            mm.append(f"pin {ref or '(none in schematic)'} <-> layout {lay or '(no connected layout pin)'}: {what}")
    nnet = 0
    for lay, ref, st in db["nets"]:
        if st.split(".")[-1] in ("Match", "MatchWithWarning") and lay is not None and ref is not None:
            nnet += 1
        else:
            mm.append(f"net {ref or '(none in schematic)'} <-> layout {lay or '(none in layout)'}: {st.split('.')[-1]}")
    ndev = 0
    for d in db["devices"]:
        st = d["status"].split(".")[-1]
        ref, lay = d.get("ref"), d.get("layout")
        if ref is None or lay is None:
            mm.append(f"device {ref or '(none in schematic)'} <-> layout {lay or '(none in layout)'} ({d['class']}): {st}")
            continue
        problems = []
        if st not in ("Match", "MatchWithWarning"):
            problems.append(st)
        lp, rp = d.get("lp", {}), d.get("rp", {})
        sd = ref_devs.get(ref) or {k.upper(): v for k, v in ref_devs.items()}.get(ref.upper())
        if sd and sd.get("kind") == "spiral":
            problems += spiral_problems(lp, sd)
            if problems:
                mm.append(f"device {ref} <-> layout {lay} (spiral {sd['model']}): " + "; ".join(problems))
            else:
                ndev += 1
            continue
        keys = ("W", "L") if "W" in rp else ("w", "l")
        for k in keys:
            if k in lp and k in rp and not _close(lp[k], rp[k], SIZE_REL):
                problems.append(f"{k} layout {lp[k]:.10g} vs schematic {rp[k]:.10g}")
        sd = ref_devs.get(ref) or {k.upper(): v for k, v in ref_devs.items()}.get(ref.upper())
        if sd and "ng" in sd:
            if d.get("fingers") != sd["ng"] * sd["m"]:
                problems.append(f"fingers layout {d.get('fingers')} vs schematic ng={sd['ng']} m={sd['m']}")
        if problems:
            mm.append(f"device {ref} <-> layout {lay} ({d['class']}): " + "; ".join(problems))
        elif ref.upper() not in {r.upper() for r in dummy_refs}:
            ndev += 1
    seen = {d.get("ref") for d in db["devices"]}
    # schematic devices the deck folded away (e.g. merged in parallel) are not silently accepted
    for name, sd in ref_devs.items():
        if name not in seen and name.upper() not in {s.upper() for s in seen if s}:
            mm.append(f"device {name}: not in the LVS cross-reference (merged or dropped by the deck)")
    return mm, ndev, nnet


# ---------------------------------------------------------------- the block's interface (port order)
# The kit deck pairs the top-level pins of layout and reference by name and net only, so the order of a
# block's ports, by which every instance of the block in a parent connects, is compared here. The layout
# states its order where it is drawn: each layout script makes its pin labels Magic ports with the index of
# the pin in its own PORTS list (in the order of the block's symbol), and kerf.layout reads Magic's port
# indices back from the drawn cell and writes each one into the GDS as a property of the pin's texts
# (attribute PORT_PROP, value the index). The reference's order is its .subckt line. Both lists must be equal,
# name by name and in order; each difference is a mismatch line naming the ports.
PORT_PROP = 64                   # GDS property attribute of a pin text: the Magic port index of the pin

_PORTS = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell(sys.argv[2])
if top is None:
    raise SystemExit("no cell " + sys.argv[2])
attr = int(sys.argv[3])
out = []
for li in ly.layer_indexes():
    for s in top.shapes(li).each():
        if s.is_text() and s.property(attr) is not None:
            out.append([s.text.string, str(s.property(attr))])
json.dump(out, sys.stdout)
"""


def layout_ports(gds: Path, cell: str) -> tuple[list[str], list[str]]:
    """The ports of `cell` in the order its layout states (pin texts carrying PORT_PROP, sorted by index),
    and the problems found reading them (a text whose index is no integer, a name with two indices, an
    index with two names, no port at all): (ports, problems)."""
    p = subprocess.run([klayout_python(), "-c", _PORTS, str(gds), cell, str(PORT_PROP)],
                       capture_output=True, text=True, timeout=300)
    if p.returncode != 0:
        tail = (p.stderr.strip().splitlines() or ["?"])[-1]
        return [], [f"port order: the layout's pin texts could not be read ({gds.name}: {tail})"]
    by_name: dict[str, set[int]] = {}
    problems = []
    for name, v in json.loads(p.stdout):
        try:
            by_name.setdefault(name, set()).add(int(v))
        except ValueError:
            problems.append(f"port order: pin text {name} carries port index '{v}', not an integer")
    by_index: dict[int, set[str]] = {}
    for name, idx in by_name.items():
        if len(idx) > 1:
            problems.append(f"port order: pin {name} carries two port indices ({', '.join(map(str, sorted(idx)))})")
        for i in idx:
            by_index.setdefault(i, set()).add(name)
    for i, names in sorted(by_index.items()):
        if len(names) > 1:
            problems.append(f"port order: port index {i} is carried by {' and '.join(sorted(names))}")
    if not by_name:
        problems.append(f"port order: no pin text of {cell} in {gds.name} carries a port index "
                        f"(GDS property {PORT_PROP}): the layout states no port order (build it with kerf.layout)")
    return [n for i, names in sorted(by_index.items()) for n in sorted(names)], problems


def subckt_line_ports(text: str, where: str = "netlist") -> list[str]:
    """The ports of the first .subckt of a netlist, in order (continuation lines joined)."""
    subs = _subckts(text)
    if not subs:
        raise KerfError(where, "no .subckt line in the reference netlist")
    return [t for t in next(iter(subs.values()))[0] if "=" not in t]


def port_order_problems(ref: list[str], lay: list[str], other: str = "the layout") -> list[str]:
    """Mismatch lines between the reference's .subckt ports and `other`'s ports (the layout's, or an extracted
    netlist's), name by name and in order."""
    out = []
    for p in ref:
        if p not in lay:
            out.append(f"port {p} (position {ref.index(p) + 1} of the schematic's .subckt line): not a port of {other}")
    for p in lay:
        if p not in ref:
            out.append(f"port {p} (position {lay.index(p) + 1} of the ports of {other}): not in the schematic's .subckt line")
    if len(set(lay)) != len(lay):
        out.append(f"ports of {other} name a port twice: {' '.join(lay)}")
    if out or ref == lay:
        return out
    diff = [i for i in range(len(ref)) if ref[i] != lay[i]]
    if len(diff) == 2 and ref[diff[0]] == lay[diff[1]] and ref[diff[1]] == lay[diff[0]]:
        i, j = diff
        return [f"port order: {ref[i]} and {ref[j]} swapped (the schematic's .subckt line has {ref[i]} at position "
                f"{i + 1} and {ref[j]} at {j + 1}; {other} has {lay[i]} at {i + 1} and {lay[j]} at {j + 1})"]
    return [f"port order: the schematic's .subckt line ({' '.join(ref)}) and the ports of {other} ({' '.join(lay)}) "
            f"differ at positions {', '.join(str(i + 1) for i in diff)}"]


# ---------------------------------------------------------------- tied-off dummies
# A matched pair drawn with dummy fingers (devices at the ends of its rows, for the same lithographic
# and etch surroundings of every real finger) has MOS devices in the layout that the schematic does not
# show. A dummy is "tied off" when all four of its terminals (D, G, S, B) are on one net and that net is
# the block's ground or one of its supplies: such a device can carry no current and has no function.
# The reference is adjusted for exactly these, and for nothing else:
#   1. the deck runs against the schematic's reference as usual;
#   2. if it does not match, the deck's own extracted layout netlist (<gds stem>_extracted.cir, after its
#      device combination) is searched for tied-off dummies; each one found is added to the reference as
#      the same device on the same net (`MKERF_DUMMY<k> N N N N <model> w= l=`), and the deck runs once more.
# Every schematic device, net and pin is still compared as before, and a layout device that is not a
# tied-off dummy (a dummy on a signal net, a dummy with one terminal elsewhere) is still a mismatch. A
# block without dummies runs the deck once, as before.
@dataclass
class TiedDummy:
    name: str        # name in the extracted layout netlist
    model: str
    net: str
    w_um: float
    l_um: float

    def cdl(self, k: int) -> str:
        n = self.net
        return f"MKERF_DUMMY{k} {n} {n} {n} {n} {self.model} w={self.w_um:g}u l={self.l_um:g}u ng=1 m=1"

    def text(self) -> str:
        return f"{self.model} W={self.w_um:g} L={self.l_um:g} um on {self.net}"


def tied_dummies(extracted: str, nets: set[str]) -> list[TiedDummy]:
    """MOS devices of a KLayout-extracted SPICE netlist whose four terminals are all on one of `nets`."""
    out = []
    for ln in joined_lines(extracted):
        toks = ln.split()
        if len(toks) < 6 or not toks[0].upper().startswith("M"):
            continue
        term = [t.replace("\\", "") for t in toks[1:5]]
        model = toks[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        if len(set(term)) != 1 or term[0] not in nets:
            continue
        par = dict((k.upper(), v) for k, v in re.findall(r"\b(W|L)=(\S+)", ln, re.I))
        try:
            out.append(TiedDummy(toks[0], model, term[0], round(spice_number(par["W"]) * 1e6, 6),
                                 round(spice_number(par["L"]) * 1e6, 6)))
        except (KeyError, ValueError):
            continue
    return out


def _deck(gds: Path, cdl: Path, cell: str, run_dir: Path) -> tuple[str, str, float]:
    """One run of the kit's LVS deck; returns (its Status, its log, seconds)."""
    cmd = [klayout_python(), str(_lvs_script()), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=3600, cwd=run_dir)
    log = p.stdout + p.stderr
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)", log)
    return (m.group(1) if m else ""), log + f"\n(exit code {p.returncode})", time.time() - t0


def run_lvs(gds: Path, cell: str, sch: Path, run_dir: Path, design_root: Path | None = None,
            ground: str = "VSS", supplies: tuple[str, ...] = ("VDD",)) -> LvsResult:
    """LVS of `cell` in `gds` against `sch`; results in run_dir. `sch` is the block's xschem schematic
    (`.sch`, netlisted here in LVS mode) or a reference netlist already written in that form (any other
    file: a CDL of the block, or a copy of its xschem LVS netlist). Tied-off dummies (all terminals on
    `ground` or one of `supplies`) are handled as described above; the port order as described there."""
    env.setup()
    gds = Path(gds).resolve()
    if not gds.is_file():
        return LvsResult(False, cell, [f"{gds}: no GDS to check"])
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        import shutil
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    sch = Path(sch)
    if sch.suffix == ".sch":
        text = lvs_netlist(sch, run_dir / "xschem", design_root)
    elif sch.is_file():
        text = sch.read_text()
        if not re.search(r"^\.subckt\s+" + re.escape(cell) + r"\b", text, re.M | re.I):
            raise KerfError(str(sch), f"the reference netlist has no .subckt {cell}")
    else:
        raise KerfError(str(sch), "reference netlist not found")
    ref_ports = subckt_line_ports(text, str(sch))
    flat_from = hierarchical_calls(text)
    if flat_from:
        text = flatten_cdl(text, str(sch))
        (run_dir / f"{cell}.flat.spice").write_text(text)
    spirals = load_spiral_table(design_root) if re.search(r"^X", text, re.M) else None
    ref_devs = parse_cdl(text, str(sch), spirals)
    cdl = run_dir / f"{cell}.cdl"
    ref_text = reference_cdl(text, ground, spirals)
    cdl.write_text(ref_text)
    status, log, dt = _deck(gds, cdl, cell, run_dir)
    (run_dir / "run_lvs.stdout").write_text(log)
    lvsdb = run_dir / f"{gds.stem}.lvsdb"          # the deck names its outputs after the GDS file
    extracted = run_dir / f"{gds.stem}_extracted.cir"
    dummies: list[TiedDummy] = []
    if lvsdb.is_file() and extracted.is_file() and compare(read_lvsdb(lvsdb), ref_devs)[0]:
        dummies = tied_dummies(extracted.read_text(), {ground, *supplies})
        if dummies:
            body = ref_text.rstrip("\n").splitlines()
            k = max(i for i, ln in enumerate(body) if ln.strip().lower().startswith(".ends"))
            body[k:k] = [d.cdl(i) for i, d in enumerate(dummies, 1)]
            cdl.write_text("\n".join(body) + "\n")
            lvsdb.unlink()
            status, log, dt2 = _deck(gds, cdl, cell, run_dir)
            (run_dir / "run_lvs.stdout").write_text(log)
            dt += dt2
    notes = [f"reference: {'xschem LVS netlist of ' if sch.suffix == '.sch' else 'netlist '}{sch.name} (rppd substrate '{SUB_NET}' on {ground}, "
             "rppd value expression written as 0: the deck compares w and l, not the value)",
             "compared: deck cross-reference (nets, pins, devices) + W/L, w/l and gate fingers per device pair "
             f"(within {SIZE_REL:g} of their mean, the deck's own rule) + the port order"]
    if flat_from:
        notes.append(f"hierarchy: the schematic's block instances ({', '.join(flat_from)}) flattened into the reference "
                     f"(device paths <instance>{HIER_SEP}<name>); the deck flattens the layout's block cells (align), "
                     "so every device of every block is compared")
    if spirals is not None:
        notes.append("spirals: subcircuit calls rewritten to the deck's 'inductor' device with design/spirals.yaml "
                     "geometry; extracted turns, width, outer diameter compared within 0.5 %, space within 5 %")
    if dummies:
        notes.append(f"tied-off dummies (all four terminals on {ground} or {', '.join(supplies)}), found in the extracted "
                     "layout and added to the reference: " + "; ".join(d.text() for d in dummies))
    if not lvsdb.is_file():
        tail = [ln for ln in log.splitlines() if "ERROR" in ln or "Error" in ln]
        why = tail[-1].strip() if tail else log.strip().splitlines()[-1]
        return LvsResult(False, cell, [f"the LVS deck wrote no {lvsdb.name}: {why}"], status_line=status,
                         run_dir=run_dir, seconds=dt, notes=notes, dummies=dummies)
    db = read_lvsdb(lvsdb)
    mm, ndev, nnet = compare(db, ref_devs, {f"KERF_DUMMY{i}" for i in range(1, len(dummies) + 1)})
    lay_ports, port_problems = layout_ports(gds, cell)
    mm += port_problems + ([] if port_problems else port_order_problems(ref_ports, lay_ports))
    notes.append(f"ports in order: reference .subckt line {' '.join(ref_ports)}; layout (Magic port indices) "
                 f"{' '.join(lay_ports) or '(none)'}")
    if status and status != "PASS" and not mm:
        mm.append(f"the deck reports Status {status} but the cross-reference shows no mismatch (see {run_dir})")
    return LvsResult(not mm, cell, mm, ndev, nnet, status, run_dir, dt, notes, dummies, lay_ports)


def main(argv: list[str] | None = None) -> int:
    import argparse
    from kerf import layout
    ap = argparse.ArgumentParser(prog="python -m kerf.lvs", description="LVS of a block's GDS against its xschem schematic")
    ap.add_argument("--block", default="attenuator")
    a = ap.parse_args(argv)
    try:
        b = layout.build(a.block)
        r = run_lvs(b.gds, b.cell, layout.DESIGN / a.block / f"{a.block}.sch", b.gds.parent / "lvs")
    except KerfError as e:
        print(f"error: {e}")
        return 2
    print(r.summary())
    for n in r.notes:
        print("  " + n)
    print(f"  results: {r.run_dir}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
