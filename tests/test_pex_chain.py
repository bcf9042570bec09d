"""The chain's extracted ("pex") view (issue 6): the whole chain top (three blocks, IREF splitter, top-level
routing) extracted flat by Magic with resistance and coupling capacitance (kerf.pex), checked device by
device and net by net against the flattened chain.sch, its capacitance rebuilt from Magic's .ext
(kerf.pexrc.rebuild_caps), reduced for simulation (kerf.pexrc.reduce), and run through the chain's own
bench by the same switch as the schematic (Engine(view="pex")).

Cost on 2 cores, from a clean build/ (layouts of the blocks and the chain built by the layout tests
before): extraction of the chain about 60 s, reduction 2 s, the IF-match bench (sp_if, 8 states) at tt on
the schematic and the reduced view about 15 s, the S22 bench (sp_rf) at tt on the unreduced view about
60 s. The transient benches are not run here: one one-tone run takes about 5 minutes on the reduced view
(the full short form of the chain on the extracted view: see build/pex_chain.md)."""

from __future__ import annotations

import math
import re
from collections import Counter, defaultdict
from dataclasses import replace

import pytest

from kerf import pex, pexrc
from kerf import spec as S
from kerf.deck import build_deck
from kerf.engine import Engine, _bit_voltages, bench_params
from kerf.run import deck_key

PINS = ["VDD", "VSS", "IFP", "IFN", "LOP", "LON", "RFOUT", "B0", "B1", "B2", "IREF"]
# every spiral of every block, with its model (spirals.yaml) - the chain's own schematic has none
SPIRALS = {"xdrv/LIN": "L_DRV_IN", "xdrv/LD2": "L_DRV_D2", "xdrv/LX2": "L_DRV_X2", "xdrv/LRES": "L_RES",
           "xdrv/LO": "L_DRV_OUT", "xmix/LM": "L_MIX_OUT"}
S11_TT_DISTANCE_DB = 4.0     # |extracted - schematic| of s11_if_db at tt (measured: -21.05 vs -18.29 dB)
REDUCTION_DB = 0.3           # |reduced - unreduced| of s22_db at tt (measured: 0.02 dB)


@pytest.fixture(scope="module")
def chain():
    r = pex.extract("chain")
    red_path, red = pex.reduced("chain")
    return r, red_path, red, pex.schematic("chain")


def _subckt(text: str) -> list[str]:
    return re.search(r"^\.subckt chain (.*)$", text, re.M).group(1).split()


def _uf(text: str) -> pexrc._UF:
    uf = pexrc._UF()
    for ln in pex._lines(text):
        t = ln.split()
        if t and t[0][0] == "R":
            uf.union(t[1], t[2])
    return uf


def test_extracted_chain_has_the_chains_pins_and_devices(chain):
    r, _, _, (pins, devs, _) = chain
    assert pins == PINS
    x = pex.parse(r.netlist, "chain")
    assert x.pins == PINS and all(p in x.nodes for p in PINS)
    # extract() ran pex.check: every device of the flattened chain.sch, finger by finger, and every net's
    # device connections; here the counts from the flattened schematic
    mos = [d for d in devs.values() if d["kind"] in ("nmos", "pmos")]
    c = r.counts
    assert c["mos_devices"] == len(mos) == 73
    assert c["mos"] == sum(d["ng"] * d["m"] for d in mos)
    assert c["rppd"] == sum(d["kind"] == "rppd" for d in devs.values())
    assert c["cap_cmim"] == sum(d["kind"] == "cap_cmim" for d in devs.values())
    assert c["r"] > 10000 and c["c"] > 10000


def test_every_spiral_is_a_model_instance_between_two_extracted_nets(chain):
    r, red_path, _, (pins, devs, _) = chain
    assert {n: d["model"] for n, d in devs.items() if d["kind"] == "spiral"} == SPIRALS
    assert {n: s["model"] for n, s in r.spirals.items()} == SPIRALS
    x = pex.parse(r.netlist, "chain")
    uf = _uf(r.text)
    for s in x.spirals:
        assert s["SUB"] == "VSS"
        assert uf.find(s["LA"]) != uf.find(s["LB"]), s["name"]
    assert "inductor" not in r.text.lower().replace("sg13", "")
    # the reduced netlist (what the benches run) keeps them: same models, terminals on distinct nodes
    red = red_path.read_text()
    got = {}
    for m in re.finditer(r"^X(\S+) (\S+) (\S+) (\S+) (L_\w+)$", red, re.M):
        got[m.group(1)] = m.group(5)
        assert m.group(2) != m.group(3) and m.group(4) == "VSS", m.group(0)
    assert got == SPIRALS
    # the chokes' supply leads are nodes of the extracted VDD net, the other leads are not
    uf = _uf(r.text)
    for name in ("xdrv/LO", "xdrv/LD2", "xmix/LM"):
        assert uf.find(r.spirals[name]["LA"]) == uf.find("VDD") != uf.find(r.spirals[name]["LB"]), name


def test_capacitance_comes_from_the_ext_with_coupling_between_nets(chain):
    r, red_path, red, _ = chain
    ext = pexrc.read_ext((pex.out_dir_for("chain") / "chain.ext").read_text())
    c = r.counts
    assert c.get("c_from_ext")
    assert c["c_sub_ff"] == pytest.approx(sum(v for k, v in ext["sub"].items() if k.rstrip("#") != "VSS") * 1e15, rel=0.01)
    assert c["c_cpl_ff"] == pytest.approx(sum(ext["cpl"].values()) * 1e15, rel=0.01)
    # coupling capacitors go between nets (not all to VSS, as Magic's extresist output had them)
    coupling = [ln for ln in r.text.splitlines() if ln.startswith("C") and "VSS" not in ln.split()[1:3]]
    assert len(coupling) > 1000
    total_ff = lambda text: sum(pexrc._num(ln.split()[3]) for ln in text.splitlines() if ln.startswith("C")) * 1e15
    # reduction keeps the capacitance (small couplings to ground at both ends add their sum once more)
    assert total_ff(red_path.read_text()) == pytest.approx(c["c_total_ff"] + red["small_coupling_to_ground_ff"], rel=0.01)


def test_reduction_lumps_fingers_per_device(chain):
    r, red_path, red, (pins, devs, _) = chain
    text = red_path.read_text()
    assert _subckt(text) == PINS
    inst = [ln.split() for ln in text.splitlines() if re.match(r"^X\S+ .* sg13_lv_[np]mos ", ln)]
    assert len(inst) == red["mos_instances"] == 73 + len(r.counts["dummies"])
    m = lambda t: int(re.search(r"\bm=(\d+)", " ".join(t)).group(1))
    assert sum(m(t) for t in inst) == r.counts["mos"] + r.counts["dummy_fingers"]
    # total W per (model, L) as in the schematic (plus the tied-off dummies)
    w = defaultdict(float)
    for t in inst:
        kw = dict(a.split("=", 1) for a in t if "=" in a)
        w[(t[5], round(pexrc._num(kw["l"]) * 1e6, 3))] += pexrc._num(kw["w"]) * 1e6 * m(t)
    want = defaultdict(float)
    for d in devs.values():
        if d["kind"] in ("nmos", "pmos"):
            want[(d["model"], round(d["l"], 3))] += d["w"] * d["m"]
    for dm in r.counts["dummies"]:
        mm = re.match(r"(\S+) W=(\S+)u L=(\S+)u", dm)
        want[(mm.group(1), round(float(mm.group(3)), 3))] += float(mm.group(2))
    assert {k: round(v, 2) for k, v in w.items()} == {k: round(v, 2) for k, v in want.items()}
    assert red["nodes"] < 1000 and red["tau_max_s"] <= pexrc.TAU_MAX_S


# ---------------------------------------------------------------- the engine's switch
def _deck(view: str, name: str, spec) -> tuple[str, str]:
    e = Engine(view=view, progress=False, short=True)
    f = e.effective(spec.figure(name))
    label, sp, c = next(p for p in e.plan(f) if p[0] == "tt")
    deck = build_deck(e.netlist(f.block, f.bench), c, _bit_voltages(bench_params({**f.conditions, **sp}), c.vdd_v),
                      extra=e.deck_extra(e.netlist(f.block, f.bench)))
    return deck, deck_key(deck)


def test_extracted_runs_never_share_cache_entries_with_schematic_runs(chain):
    spec = S.load()
    for name in ("conv_gain_db", "oip3_dbm", "dr_20mhz_db", "s11_if_db", "s22_db"):
        (ds, ks), (dx, kx), (df, kf) = (_deck(v, name, spec) for v in ("sch", "pex", "pexfull"))
        assert len({ks, kx, kf}) == 3, name
        assert "extracted view 'pex'" in dx and "extracted view 'pexfull'" in df and "extracted view" not in ds
        # the bench itself is the same: only the chain's subcircuit (and the solver option) differ
        assert re.search(r"^x1 VDD \S+ IFP IFN LOP LON RFOUT B0 B1 B2 IREF chain$", dx, re.M)
        # (KLU on the extracted view except under .noise, which ngspice 45 refuses with it)
        assert (pex.SOLVER in dx) == (".noise" not in dx) and pex.SOLVER not in ds


def test_short_bench_on_the_extracted_chain(chain):
    """s11_if_db (sp_if, all 8 attenuator states) at tt on both views: finite, within S11_TT_DISTANCE_DB."""
    spec = S.load()
    fig = replace(spec.figure("s11_if_db"), mc_runs=0, corners=("tt",))
    vs = Engine(progress=False).evaluate([fig])[0].corners["tt"]
    vx = Engine(view="pex", progress=False).evaluate([fig])[0].corners["tt"]
    assert vs.ok and vx.ok, (vs.reason, vx.reason)
    assert math.isfinite(vx.value)
    assert abs(vx.value - vs.value) < S11_TT_DISTANCE_DB, (vs.value, vx.value)
    print(f"s11_if_db tt: schematic {vs.value:.2f} dB, extracted {vx.value:.2f} dB")


def test_reduction_agrees_with_the_unreduced_extraction(chain):
    """s22_db (sp_rf) at tt on the reduced and the unreduced extracted netlist: within REDUCTION_DB."""
    spec = S.load()
    fig = replace(spec.figure("s22_db"), mc_runs=0, corners=("tt",))
    vr = Engine(view="pex", progress=False).evaluate([fig])[0].corners["tt"]
    vf = Engine(view="pexfull", progress=False).evaluate([fig])[0].corners["tt"]
    assert vr.ok and vf.ok, (vr.reason, vf.reason)
    assert abs(vr.value - vf.value) < REDUCTION_DB, (vr.value, vf.value)
    print(f"s22_db tt: reduced {vr.value:.3f} dB, unreduced {vf.value:.3f} dB")
