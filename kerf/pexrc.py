"""Capacitance and network reduction for the extracted ("pex") view (used by kerf.pex).

1. Capacitance from Magic's .ext, not from extresist (rebuild_caps).
   With `extract do resistance` + `extresist all` + `ext2spice extresist on` (Magic 8.3.629), the
   capacitors that rc.spice gives the nodes of a resistively extracted net are wrong:
   - the net's capacitance to substrate (the .ext `node` line) is missing for the unlabelled nets
     (a_...#); on the labelled ones it is present in part;
   - every coupling capacitance of the net (the .ext `cap` lines) is written as a capacitor from the
     net's sub-nodes to VSS, i.e. grounded instead of going to the other net.
   Measured on the chain (build/pex/chain): the 76 resistive nets have 3105 fF to substrate and
   5734 fF of coupling (counted at both ends) in chain.ext; rc.spice gives them 6204 fF, all to VSS,
   and each unlabelled net exactly the sum of its couplings (e.g. the driver's output drain a_74804_18010#:
   substrate 118.4 fF, couplings 35.6 fF, rc.spice 35.6 fF to VSS). So kerf drops every capacitor of
   rc.spice and writes the .ext's own capacitances instead:
   - substrate capacitance of a net: to the substrate node (VSS), spread over the net's extresist
     nodes in proportion to the capacitance extresist gave each node (its share of the net's area);
   - coupling capacitance between two nets: between the nets themselves. On the net with more nodes
     (side A) it is spread over the nodes that lie within NEAR_UM of the other net (B) in proportion to
     their share, each tied to B's nearest node (extresist's node coordinates); a net without
     coordinates (not resistively extracted) is its one node.
2. Reduction for simulation (reduce): the full extracted network of the chain (1844 MOS fingers, 61k R,
   37k nodes) takes about 8 hours per one-tone transient; the reduced one about twice the schematic's
   time. Two steps, both stated in the netlist's header with their counts:
   - fingers lumped per device: the fingers that Magic extracts for one schematic device (same model,
     W, L, gate net, drain/source nets, bulk net; kerf.pex's grouping) become one instance with m = the
     finger count and the fingers' mean as/ad/ps/pd (drain/source swapped for mirrored fingers), and the
     fingers' terminal nodes of one device terminal are joined: the metal between fingers of one device
     (straps, finger-to-finger) is shorted, the routing between devices keeps its R and C;
   - quick internal nodes eliminated (TICER, Sheehan 1999): a node that is no device terminal and no pin,
     with time constant (its total capacitance)/(its total conductance) below TAU_MAX_S, is removed by
     the star-mesh transform (exact for the resistances at DC); each of its capacitors, to ground or
     coupling to another node, is shared among its neighbours in proportion to their conductance (first
     order in omega*tau), lowest degree first, while its degree is at most DEG_MAX (fill-in).
   Resistors below R_SHORT_OHM (via and contact stacks of 1 mOhm) are joined first; after the elimination a
   coupling capacitor below C_MIN_F becomes a capacitor to ground at each of its ends.
"""

from __future__ import annotations

import heapq
import math
import re
from collections import defaultdict

NEAR_UM = 5.0          # coupling is placed where the two nets are within this distance of their closest approach
TAU_MAX_S = 0.1e-12    # TICER: eliminate internal nodes faster than this (omega*tau = 0.045 at 72 GHz)
DEG_MAX = 30           # ... whose resistive degree is at most this
R_SHORT_OHM = 0.01     # resistors below this join their nodes
C_MIN_F = 0.01e-15     # coupling capacitors below this (after elimination) go to ground at both ends


def _num(s: str) -> float:
    from kerf.lvs import spice_number
    return spice_number(s)


def _q(s: str) -> str:
    return s.strip('"')


def read_ext(text: str) -> dict:
    """Magic .ext (flat): {'sub': {net: F}, 'cpl': {(a, b): F}, 'substrate': net, 'lambda_um': um per unit}."""
    cscale, lam = 1.0, 1.0
    sub, cpl, substrate = {}, defaultdict(float), None
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "scale":
            cscale, lam = float(t[2]), float(t[3])
        elif t[0] == "node":
            sub[_q(t[1])] = float(t[3]) * cscale * 1e-18
        elif t[0] == "cap":
            a, b = sorted((_q(t[1]), _q(t[2])))
            if a != b:
                cpl[(a, b)] += float(t[3]) * cscale * 1e-18
        elif t[0] == "substrate":
            substrate = _q(t[1])
    # units of coordinates: lambda is in centimicrons per unit (scale line: rscale cscale lambda)
    return {"sub": sub, "cpl": dict(cpl), "substrate": substrate, "lambda_um": lam * 0.01}


def read_rnodes(text: str) -> dict[str, tuple[float, float, float]]:
    """Magic .res.ext rnode lines: node -> (x, y, capacitance weight)."""
    out = {}
    for ln in text.splitlines():
        if ln.startswith("rnode "):
            t = ln.split()
            out[_q(t[1])] = (float(t[4]), float(t[5]), float(t[3]))
    return out


def net_of(node: str) -> str:
    """The .ext net of an rc.spice node: 'a_1_2.t47' -> 'a_1_2', 'a_3_4#' -> 'a_3_4', 'VDD.n3' -> 'VDD'."""
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def rebuild_caps(nodes: set[str], ext: dict, rnodes: dict, ground: str, skip) -> tuple[list[tuple[str, str, float]], dict]:
    """Capacitors (a, b, F) from the .ext for the rc.spice nodes `nodes` (see the module text).
    `ground` is the node the substrate capacitance goes to; nets for which skip(net) is true are left out."""
    import numpy as np

    members: dict[str, list[str]] = defaultdict(list)
    for n in nodes:
        members[net_of(n)].append(n)
    for v in members.values():
        v.sort()
    near = NEAR_UM / ext["lambda_um"]
    stats = {"sub_f": 0.0, "cpl_f": 0.0, "lost_f": 0.0, "lost_nets": set()}

    def share(net: str, idx=None) -> tuple[list[str], np.ndarray]:
        ns = members[net] if idx is None else [members[net][i] for i in idx]
        w = np.array([rnodes.get(n, (0, 0, 0.0))[2] for n in ns], float)
        if w.sum() <= 0:
            w = np.ones(len(ns))
        return ns, w / w.sum()

    def coords(net: str):
        ns = members[net]
        if not ns or any(n not in rnodes for n in ns):
            ns = [n for n in ns if n in rnodes]
        if not ns:
            return None
        return ns, np.array([rnodes[n][:2] for n in ns], float)

    caps: dict[tuple[str, str], float] = defaultdict(float)
    sub_net = net_of(ext["substrate"] or ground)
    for net, c in ext["sub"].items():
        net = net.rstrip("#")
        if skip(net) or c <= 0 or net == sub_net:
            continue
        if net not in members:
            stats["lost_f"] += c
            stats["lost_nets"].add(net)
            continue
        ns, w = share(net)
        for n, x in zip(ns, w):
            caps[(n, ground)] += c * x
        stats["sub_f"] += c
    for (a, b), c in ext["cpl"].items():
        a, b = a.rstrip("#"), b.rstrip("#")
        if skip(a) or skip(b) or c <= 0:
            continue
        if a not in members or b not in members:
            stats["lost_f"] += c
            stats["lost_nets"].update(x for x in (a, b) if x not in members)
            continue
        stats["cpl_f"] += c
        if sub_net in (a, b):           # coupling to the substrate net: a capacitance to ground
            other = b if a == sub_net else a
            ns, w = share(other)
            for n, x in zip(ns, w):
                caps[(n, ground)] += c * x
            continue
        if len(members[a]) < len(members[b]):
            a, b = b, a
        ca, cb = coords(a), coords(b)
        if ca is None or cb is None:     # no position on one side: its main node, the other side by share
            if cb is None:
                nb = members[b][0]
                ns, w = share(a)
                for n, x in zip(ns, w):
                    caps[(n, nb)] += c * x
            else:
                na = members[a][0]
                ns, w = share(b)
                for n, x in zip(ns, w):
                    caps[(na, n)] += c * x
            continue
        na, pa = ca
        nb, pb = cb
        d2 = ((pa[:, None, :] - pb[None, :, :]) ** 2).sum(-1) if len(na) * len(nb) <= 4_000_000 else None
        if d2 is None:                   # large nets: nearest by chunks
            j = np.empty(len(na), int)
            dmin = np.empty(len(na))
            for k in range(0, len(na), 500):
                dd = ((pa[k:k + 500, None, :] - pb[None, :, :]) ** 2).sum(-1)
                j[k:k + 500] = dd.argmin(1)
                dmin[k:k + 500] = dd.min(1)
        else:
            j = d2.argmin(1)
            dmin = d2.min(1)
        d = np.sqrt(dmin)
        sel = np.nonzero(d <= d.min() + near)[0]
        w = np.array([rnodes[na[i]][2] for i in sel], float)
        w = w / w.sum() if w.sum() > 0 else np.ones(len(sel)) / len(sel)
        for i, x in zip(sel, w):
            caps[(na[i], nb[j[i]])] += c * x
    out = [(a, b, c) for (a, b), c in caps.items() if a != b and c > 0]
    stats["lost_nets"] = sorted(stats["lost_nets"])
    return out, stats


# ---------------------------------------------------------------- reduction for simulation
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


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def reduce(text: str, block: str, ground: str = "VSS", tau_max: float = TAU_MAX_S, deg_max: int = DEG_MAX,
           r_short: float = R_SHORT_OHM, lump: bool = True, c_min: float = C_MIN_F) -> tuple[str, dict]:
    """The extracted subcircuit (kerf.pex format) reduced for simulation (see the module text)."""
    from kerf.pex import _lines

    head, R, C, X, pins = [], [], [], [], None
    for ln in _lines(text):
        if not ln.strip():
            continue
        low = ln.lower()
        if low.startswith(".subckt"):
            pins = ln.split()[2:]
            continue
        if ln[0] == "*":
            head.append(ln)
            continue
        if ln[0] == ".":
            continue
        t = ln.split()
        k = t[0][0].upper()
        if k == "R":
            R.append((t[1], t[2], _num(t[3])))
        elif k == "C":
            C.append((t[1], t[2], _num(t[3])))
        else:
            X.append(t)
    if pins is None:
        raise ValueError(f"no .subckt {block}")
    pinset = set(pins)
    net = _UF()                          # extracted nets (for the device grouping)
    for a, b, _ in R:
        net.union(a, b)
    for p in pins:
        r = net.find(p)
        net.p[r] = p
        net.p[p] = p
    join = _UF()                         # nodes joined into one
    for a, b, v in R:
        if v < r_short:
            join.union(a, b)
    devs, lumped = [], 0
    groups: dict[tuple, list] = {}
    for t in X:
        k = next((i for i, a in enumerate(t) if "=" in a), len(t))
        if lump and k == 6 and t[5] in MOS_MODELS:
            kw = dict(a.split("=", 1) for a in t[6:])
            d, g, s, b = t[1:5]
            nd, ns = net.find(d), net.find(s)
            A, B = sorted((nd, ns))
            key = (t[5], kw["l"], kw["w"], net.find(g), A, B, net.find(b), kw.get("pre_layout", ""))
            groups.setdefault(key, []).append((t, kw, nd != A))
        else:
            devs.append(("x", t, k))
    for key, fs in groups.items():
        A, B, G, Bk = [], [], [], []
        acc = [0.0, 0.0, 0.0, 0.0]      # ad, pd, as, ps (oriented)
        for t, kw, flip in fs:
            d, g, s, b = t[1:5]
            ad, pd, as_, ps = (_num(kw.get(x, "0")) for x in ("ad", "pd", "as", "ps"))
            if flip:
                d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
            A.append(d); B.append(s); G.append(g); Bk.append(b)
            for i, v in enumerate((ad, pd, as_, ps)):
                acc[i] += v
        if key[4] == key[5]:             # drain and source on one net (tied-off dummies)
            A = B = A + B
        for grp in (A, B, G, Bk):
            for n in grp[1:]:
                join.union(grp[0], n)
        n = len(fs)
        lumped += n
        par = (f"ad={acc[0] / n:.6g} pd={acc[1] / n:.6g} as={acc[2] / n:.6g} ps={acc[3] / n:.6g} "
               f"w={key[2]} l={key[1]} m={n}" + (f" pre_layout={key[7]}" if key[7] else ""))
        devs.append(("m", (fs[0][0][0], A[0], G[0], B[0], Bk[0], key[0], par), None))
    # one name per joined set: a pin if it holds one, else its smallest member
    members: dict[str, list[str]] = defaultdict(list)
    every = {a for a, b, _ in R} | {b for a, b, _ in R} | {a for a, b, _ in C} | {b for a, b, _ in C}
    for n in every | set(join.p):
        members[join.find(n)].append(n)
    rep: dict[str, str] = {}
    for mem in members.values():
        pp = sorted(m for m in mem if m in pinset)
        if len(pp) > 1:
            raise ValueError(f"pins {pp} would be joined")
        r = pp[0] if pp else min(mem)
        for m in mem:
            rep[m] = r
    f = lambda n: rep.get(n, n)
    keep = set(pins)
    lines = []
    for kind, t, k in devs:
        if kind == "m":
            name, d, g, s, b, model, par = t
            nodes = [f(d), f(g), f(s), f(b)]
            lines.append(f"{name} {' '.join(nodes)} {model} {par}")
        else:
            nodes = [f(a) for a in t[1:k - 1]]
            lines.append(" ".join([t[0]] + nodes + t[k - 1:]))
        keep.update(nodes)
    G: dict[str, dict[str, float]] = defaultdict(dict)
    Cp: dict[str, dict[str, float]] = defaultdict(dict)      # capacitors, both directions; ground is a node
    for a, b, v in R:
        a, b = f(a), f(b)
        if a != b:
            G[a][b] = G[a].get(b, 0.0) + 1.0 / v
            G[b][a] = G[b].get(a, 0.0) + 1.0 / v
    for a, b, v in C:
        a, b = f(a), f(b)
        if a != b and v > 0:
            Cp[a][b] = Cp[a].get(b, 0.0) + v
            Cp[b][a] = Cp[b].get(a, 0.0) + v
    keep.add(ground)
    tau = lambda n: sum(Cp[n].values()) / sum(G[n].values()) if G[n] else math.inf
    heap = [(len(G[n]), n) for n in list(G) if n not in keep]
    heapq.heapify(heap)
    gone: set[str] = set()
    tau_seen = 0.0
    while heap:
        d, n = heapq.heappop(heap)
        if n in gone:
            continue
        if d != len(G[n]):
            heapq.heappush(heap, (len(G[n]), n))
            continue
        if d > deg_max:
            break
        if tau(n) > tau_max:
            continue
        tau_seen = max(tau_seen, tau(n))
        nb = G.pop(n)
        gone.add(n)
        gt = sum(nb.values())
        cn = Cp.pop(n, {})
        for i in nb:
            del G[i][n]
        for k in cn:
            del Cp[k][n]
        # every capacitor of n (to ground or to another node k) goes to n's neighbours by their conductance
        for k, c in cn.items():
            for i, gi in nb.items():
                if i != k:
                    v = c * gi / gt
                    Cp[i][k] = Cp[i].get(k, 0.0) + v
                    Cp[k][i] = Cp[k].get(i, 0.0) + v
        items = list(nb.items())
        for x in range(len(items)):
            i, gi = items[x]
            for y in range(x + 1, len(items)):
                j, gj = items[y]
                g = gi * gj / gt
                G[i][j] = G[i].get(j, 0.0) + g
                G[j][i] = G[j].get(i, 0.0) + g
        for i in nb:
            if i not in keep:
                heapq.heappush(heap, (len(G[i]), i))
    out, k, seen = [], 0, set()
    for a in sorted(G):
        for b, g in sorted(G[a].items()):
            if (b, a) in seen:
                continue
            seen.add((a, b))
            k += 1
            out.append(f"R{k} {a} {b} {1.0 / g:.6g}")
    nr = k
    # coupling capacitors below c_min: to ground at both ends (their sum is kept, the matrix stays sparse)
    small = 0.0
    for a in list(Cp):
        for b, v in list(Cp[a].items()):
            if a < b and ground not in (a, b) and v < c_min:
                small += v
                for x, y in ((a, b), (b, a)):
                    del Cp[x][y]
                    Cp[x][ground] = Cp[x].get(ground, 0.0) + v
                    Cp[ground][x] = Cp[ground].get(x, 0.0) + v
    seen = set()
    ctot = 0.0
    for a in sorted(Cp):
        for b, v in sorted(Cp[a].items()):
            if (b, a) in seen or v <= 0:
                continue
            seen.add((a, b))
            k += 1
            ctot += v
            x, y = (b, a) if a == ground else (a, b)
            out.append(f"C{k} {x} {y} {v:.6g}")
    nodes = (set(G) | set(Cp) | keep) - {n for n in set(G) | set(Cp) if not G.get(n) and not Cp.get(n) and n not in keep}
    stats = {"fingers": lumped, "instances": len(lines), "mos_instances": len(groups), "r": nr, "c": k - nr,
             "nodes": len(nodes), "eliminated": len(gone), "tau_max_s": tau_seen, "c_total_ff": ctot * 1e15,
             "small_coupling_to_ground_ff": small * 1e15}
    hdr = [f"* kerf.pexrc.reduce: {len(X)} instances -> {len(lines)} ({lumped} MOS fingers lumped into {len(groups)} "
           f"instances, m = fingers), {len(R)} R -> {nr}, {len(C)} C -> {k - nr}, {len(gone)} internal nodes eliminated "
           f"(TICER, largest tau {tau_seen:.2e} s <= {tau_max:g} s, degree <= {deg_max}); R < {r_short:g} ohm joined; "
           f"coupling C < {c_min * 1e15:g} fF ({small * 1e15:.2f} fF in total) to ground at both ends"]
    body = "\n".join(head + hdr + [f".subckt {block} {' '.join(pins)}"] + out + lines + [f".ends {block}"]) + "\n"
    return body, stats
