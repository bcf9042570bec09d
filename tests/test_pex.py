"""The RC-extracted ("pex") view of the laid-out blocks (kerf.pex): Magic extraction of the GDS with
resistance and coupling capacitance, the schematic's pins and devices, the spirals as our model
instances between the extracted nets, a short bench on the extracted view through Engine(view="pex"),
and planted faults in an extracted netlist, each rejected with a one-line error naming the file.

Extraction is cached under build/pex/<block>/<style>/ (nominal here; about 3 s for the driver, 15 s for the attenuator when
not cached); the one bench (driver sp_band at tt, 21 points) takes a few seconds per view. The mixer's
tied-off dummies (kerf.lvs's rule: all four terminals on one ground/supply net) are kept in its extracted
netlist and set aside from the comparison; a "dummy" with a terminal anywhere else is rejected."""

from __future__ import annotations

import math
import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from kerf import env, pex
from kerf import spec as S
from kerf.engine import Engine
from kerf.errors import KerfError

BLOCKS = ("attenuator", "driver")
# driver.sch: spiral instance -> spirals.yaml model, and the schematic nets of LA, LB
DRIVER_SPIRALS = {"LIN": ("L_DRV_IN", "RFIN", "NIN"), "LD2": ("L_DRV_D2", "VDD", "D2"),
                  "LX2": ("L_DRV_X2", "X2", "NX2"), "LRES": ("L_RES", "X2", "NR"),
                  "LO": ("L_DRV_OUT", "VDD", "OD")}


@pytest.fixture(scope="module", params=BLOCKS)
def block(request):
    return request.param


@pytest.fixture(scope="module")
def extracted():
    return {b: pex.extract(b) for b in BLOCKS}


@pytest.fixture(scope="module")
def reference():
    return {b: pex.schematic(b) for b in BLOCKS}


def _nets(path: Path) -> pex._UF:
    uf = pex._UF()
    for ln in pex._lines(path.read_text()):
        t = ln.split()
        if t and t[0][0] == "R":
            uf.union(t[1], t[2])
    return uf


# ---------------------------------------------------------------- the extracted netlists
def test_pins_are_the_schematics_in_order(extracted, reference, block):
    pins, _, cdl = reference[block]
    x = pex.parse(extracted[block].netlist, block)
    assert x.pins == pins
    # the order is xschem's, i.e. the bench's instance line matches it
    assert re.search(r"^\.subckt " + block + " " + " ".join(pins) + r"\s*$", cdl, re.M)
    for p in pins:
        assert p in x.nodes


def test_devices_match_the_schematic(extracted, reference, block):
    _, devs, _ = reference[block]
    x = pex.parse(extracted[block].netlist, block)
    mos = [d for d in devs.values() if d["kind"] in ("nmos", "pmos")]
    # every schematic MOS is ng fingers of W/ng, L; the extraction gives one instance per finger
    want = Counter()
    for d in mos:
        want[(d["model"], round(d["w"] / d["ng"], 3), round(d["l"], 3))] += d["ng"] * d["m"]
    got = Counter((f["model"], round(f["w"], 3), round(f["l"], 3)) for f in x.mos)
    assert got == want
    for kind, items in (("rppd", x.rppd), ("cap_cmim", x.caps)):
        want = Counter((round(d["w"], 3), round(d["l"], 3)) for d in devs.values() if d["kind"] == kind)
        assert Counter((round(d["w"], 3), round(d["l"], 3)) for d in items) == want, kind
    # grouped by connection, the fingers are the schematic's devices (W total, fingers)
    c = extracted[block].counts
    assert c["mos_devices"] == len(mos)
    assert c["mos"] == sum(d["ng"] * d["m"] for d in mos)
    # the MOS use the kit's post-layout switch
    assert all(ln.endswith("pre_layout=0") for ln in extracted[block].text.splitlines() if " sg13_lv_" in ln)


def test_parasitics_are_extracted(extracted, block):
    c = extracted[block].counts
    assert c["r"] > 1000 and c["c"] > 1000
    assert c["r_total_ohm"] > 0 and c["c_total_ff"] > 0


def test_driver_spirals_are_model_instances_between_the_right_nets(extracted, reference):
    r = extracted["driver"]
    x = pex.parse(r.netlist, "driver")
    uf = _nets(r.netlist)
    by = {s["name"]: s for s in x.spirals}
    assert set(by) == set(DRIVER_SPIRALS)
    for name, (model, la, lb) in DRIVER_SPIRALS.items():
        s = by[name]
        assert s["model"] == model and s["SUB"] == "VSS"
        assert uf.find(s["LA"]) != uf.find(s["LB"]), name
        for t, net in (("LA", la), ("LB", lb)):
            if net in ("RFIN", "VDD"):                         # a pin: the extracted net carries its name
                assert uf.find(s[t]) == uf.find(net), (name, t)
    # X2 carries both LA leads of LX2 and LRES; VDD both of LD2 and LO
    assert uf.find(by["LX2"]["LA"]) == uf.find(by["LRES"]["LA"])
    assert uf.find(by["LD2"]["LA"]) == uf.find(by["LO"]["LA"])
    # the spirals' geometry is not in the extraction: no device of the kit's inductor, our models only
    assert "inductor" not in r.text.lower().replace("sg13", "")
    # the check ran: every net's device connections equal the schematic's (LB nets included)
    assert r.counts["spirals"] == 5


def test_attenuator_has_no_spiral(extracted):
    assert extracted["attenuator"].spirals == {}


# ---------------------------------------------------------------- the engine's view switch
def test_short_bench_runs_on_the_extracted_view():
    spec = S.load()
    fig = replace(spec.figure("s12_db"), mc_runs=0, corners=("tt",))
    sch, px = Engine(progress=False), Engine(view="pex", progress=False)
    a, b = sch.netlist("driver", "sp_band"), px.netlist("driver", "sp_band")
    assert a != b and "extracted view" in b and "XLRES" in b and ".subckt driver VDD VSS RFIN RFOUT IBIAS" in b
    assert "x1 VDD 0 RFIN RFOUT IBIAS driver" in b          # the bench itself is unchanged
    vs = sch.evaluate([fig])[0].corners["tt"]
    vx = px.evaluate([fig])[0].corners["tt"]
    assert vs.ok and vx.ok, (vs.reason, vx.reason)
    assert math.isfinite(vx.value) and vx.value < 0, vx.value       # a passive-looking reverse transfer
    assert abs(vx.value - vs.value) < 10                   # the same circuit, with parasitics
    print(f"s12_db tt: schematic {vs.value:.2f} dB, extracted {vx.value:.2f} dB")


def _s21_peak_db(netlist: str, name: str) -> tuple[float, float]:
    """Peak |S21| (dB) and its frequency (GHz) of the driver's sp_driver bench at tt."""
    import numpy as np

    from kerf import corners as C
    from kerf.deck import build_deck
    from kerf.measure.sparam import network_from_raw
    from kerf.run import run_deck

    eng = Engine(view="pex", progress=False)
    rr = run_deck(build_deck(netlist, C.corner("tt"), {}, extra=eng.deck_extra(netlist)), name)
    assert rr.ok, rr.reason
    n = network_from_raw(rr.read(), 2, name=name)
    s21 = 20 * np.log10(np.abs(n.s[:, 1, 0]))
    return float(s21.max()), float(n.f[int(np.argmax(s21))] / 1e9)


def test_extracted_driver_gain_needs_the_per_row_gate_feed(tmp_path):
    """The M4/M3 gate line is fed from the X2 spine at every row (driver.tcl). The extracted driver's peak
    S21 (sp_driver, tt) measured 10.0 dB with it and 6.3 dB with the top-only feed of session 9. Planted:
    the layout drawn with the top-only feed (tests/faults/driver_x2_gate_feed_top_only.patch, on a copy of
    design/) must lose more than 2 dB of peak gain."""
    import damage
    from kerf import plant

    bench = Engine(progress=False).netlist("driver", "sp_driver")
    good = pex.use_view(bench, "driver", "pex")
    # deliberate test bug (tests/faults/driver_x2_gate_feed_top_only.patch): the gate line fed at its top only.
    # The copy holds the driver and the spiral symbol its schematic instantiates (the extraction netlists and
    # lays out the copy's driver.sch); the bench and its spiral models stay the repository's.
    root = plant.copy_design(tmp_path / "copy", ["driver", "spiral"])
    assert plant.apply_patch(root, damage.fault_file("driver_x2_gate_feed_top_only.patch"))
    bad = pex.use_view(bench, "driver", "pex", design_root=root)
    assert good != bad
    g, fg = _s21_peak_db(good, "test-driver-sp_driver-pex-tt")
    b, fb = _s21_peak_db(bad, "test-driver-sp_driver-pex-gate_feed_top_only-tt")
    print(f"extracted driver, peak S21 at tt: {g:.2f} dB at {fg:.1f} GHz; top-only gate feed {b:.2f} dB at {fb:.1f} GHz")
    assert g > 8.0, g
    assert b < g - 2.0, (g, b)


def test_unknown_view_is_an_error():
    with pytest.raises(KerfError, match="'spice' is not a view"):
        Engine(view="spice", progress=False).netlist("driver", "sp_band")


def test_noise_benches_on_the_extracted_view_run_without_klu():
    """ngspice 45 refuses .noise under `.options klu` (the extracted views' solver): a noise bench's deck
    leaves it out, every other bench keeps it, and the schematic view never has it."""
    from kerf.pex import SOLVER

    pexv, sch = Engine(view="pex", progress=False), Engine(progress=False)
    noise = "V1 a 0 dc 0 ac 1\n.noise v(a) V1 lin 3 1e6 2e6\n"
    sp = "V1 a 0 dc 0 ac 1\n.sp lin 3 1e9 2e9\n"
    assert SOLVER in pexv.deck_extra(sp).splitlines()
    assert SOLVER not in pexv.deck_extra(noise).splitlines()
    assert SOLVER not in sch.deck_extra(sp).splitlines()


# ---------------------------------------------------------------- planted faults
def _planted(tmp_path: Path, extracted, block: str, edit) -> Path:
    p = tmp_path / f"{block}.pex.spice"
    p.write_text(edit(extracted[block].text))
    return p


def _rejects(path: Path, block: str, reference, match: str) -> str:
    pins, devs, _ = reference[block]
    with pytest.raises(KerfError) as e:
        pex.check(path, block, pins, devs)
    msg = str(e.value)
    assert "\n" not in msg and str(path) in msg and re.search(match, msg), msg
    return msg


def test_planted_missing_pin_is_rejected(tmp_path, extracted, reference):
    p = _planted(tmp_path, extracted, "driver", lambda t: t.replace(".subckt driver VDD VSS RFIN RFOUT IBIAS",
                                                                     ".subckt driver VDD VSS RFIN RFOUT"))
    _rejects(p, "driver", reference, r"port IBIAS \(position 5 of the schematic's .subckt line\): not a port of the extracted netlist")


@pytest.mark.parametrize("block, a, b", [("driver", "RFIN", "RFOUT"), ("attenuator", "INP", "INN")])
def test_planted_swapped_pins_are_rejected(tmp_path, extracted, reference, block, a, b):
    # two pins swapped in the extracted netlist's .subckt line (every pin still there): a check that compared
    # the pins as a set, or sorted, would pass this
    pins = reference[block][0]
    head = f".subckt {block} {' '.join(pins)}"
    swapped = [b if p == a else a if p == b else p for p in pins]
    assert head in extracted[block].text
    p = _planted(tmp_path, extracted, block, lambda t: t.replace(head, f".subckt {block} {' '.join(swapped)}"))
    msg = _rejects(p, block, reference, f"port order: {a} and {b} swapped")
    assert sorted(swapped) == sorted(pins)
    assert f"{a} at position {pins.index(a) + 1}" in msg


def test_planted_dropped_spiral_is_rejected(tmp_path, extracted, reference):
    p = _planted(tmp_path, extracted, "driver", lambda t: re.sub(r"^XLRES .*\n", "", t, flags=re.M))
    _rejects(p, "driver", reference, "spiral LRES \\(L_RES\\) .* has no instance")


def test_planted_spiral_on_the_wrong_net_is_rejected(tmp_path, extracted, reference):
    # LIN's LB lead moved from NIN (the C_IN node) to RFOUT's net
    def edit(t):
        m = re.search(r"^XLIN (\S+) (\S+) VSS L_DRV_IN$", t, re.M)
        return t[:m.start()] + f"XLIN {m.group(1)} RFOUT VSS L_DRV_IN" + t[m.end():]
    p = _planted(tmp_path, extracted, "driver", edit)
    _rejects(p, "driver", reference, "connections differ|spiral LIN terminal LB")


def test_planted_missing_finger_is_rejected(tmp_path, extracted, reference):
    def edit(t):
        m = re.search(r"^X\d+ .* sg13_lv_nmos .*\n", t, re.M)
        return t[:m.start()] + t[m.end():]
    p = _planted(tmp_path, extracted, "attenuator", edit)
    _rejects(p, "attenuator", reference, "MOS devices differ from the schematic")


def test_planted_no_parasitics_is_rejected(tmp_path, extracted, reference):
    p = _planted(tmp_path, extracted, "driver", lambda t: re.sub(r"^Ck?\d+ .*\n", "", t, flags=re.M))
    _rejects(p, "driver", reference, "no parasitic C")


# ---------------------------------------------------------------- the mixer's tied-off dummies
_DUMMY = re.compile(r"^X\S+ (VSS|VDD)\.\S+ \1\.\S+ \1\.\S+ \1\.\S+ sg13_lv_(n|p)mos .*$", re.M)


@pytest.fixture(scope="module")
def mixer():
    return pex.extract("mixer"), pex.schematic("mixer")


def test_mixer_dummies_are_kept_and_not_compared(mixer):
    r, (pins, devs, _) = mixer
    c = r.counts
    # dummies: two fingers beside each unit of the IF (pmos, VDD) and switch/LO (nmos, VSS) arrays
    assert c["dummy_fingers"] > 0 and len(c["dummies"]) == 2, c.get("dummies")
    assert any("sg13_lv_pmos" in d and d.endswith("on VDD") for d in c["dummies"])
    assert any("sg13_lv_nmos" in d and d.endswith("on VSS") for d in c["dummies"])
    # kept in the extracted netlist (their capacitance is real) ...
    lines = _DUMMY.findall(r.text)
    assert len(lines) == c["dummy_fingers"]
    x = pex.parse(r.netlist, "mixer")
    assert len(x.mos) == c["mos"] + c["dummy_fingers"]
    # ... and every schematic MOS is still matched finger for finger
    mos = [d for d in devs.values() if d["kind"] in ("nmos", "pmos")]
    assert c["mos"] == sum(d["ng"] * d["m"] for d in mos) and c["mos_devices"] == len(mos)
    assert pex.check(r.netlist, "mixer", pins, devs)["dummy_fingers"] == c["dummy_fingers"]


def _edit_dummy(text: str, k: int, node: str) -> str:
    """Terminal k (0 d, 1 g, 2 s, 3 b) of the first tied-off dummy finger moved to `node`."""
    m = _DUMMY.search(text)
    toks = m.group(0).split()
    toks[1 + k] = node
    return text[:m.start()] + " ".join(toks) + text[m.end():]


@pytest.mark.parametrize("k,node", [(1, "IFP"), (0, "RFO"), (3, "IB")], ids=["gate-IFP", "drain-RFO", "bulk-IB"])
def test_planted_dummy_on_a_signal_net_is_rejected(tmp_path, mixer, k, node):
    r, (pins, devs, _) = mixer
    p = tmp_path / "mixer.pex.spice"
    p.write_text(_edit_dummy(r.text, k, node))
    with pytest.raises(KerfError) as e:
        pex.check(p, "mixer", pins, devs)
    msg = str(e.value)
    assert "\n" not in msg and str(p) in msg and "not in the schematic" in msg, msg


def test_planted_dummy_across_two_supplies_is_rejected(tmp_path, mixer):
    # a finger between VDD and VSS is not tied off (it is one net per terminal only when all are one net)
    r, (pins, devs, _) = mixer
    m = _DUMMY.search(r.text)
    other = "VDD" if m.group(1) == "VSS" else "VSS"
    p = tmp_path / "mixer.pex.spice"
    p.write_text(_edit_dummy(r.text, 0, other))
    with pytest.raises(KerfError, match="MOS devices differ from the schematic"):
        pex.check(p, "mixer", pins, devs)


def _lvs_netlist_three_times(out_dir: str) -> str:
    from kerf.lvs import lvs_netlist

    try:
        for _ in range(3):
            lvs_netlist(env.REPO / "design" / "attenuator" / "attenuator.sch", Path(out_dir))
    except KerfError as exc:
        return str(exc)
    return "ok"


def test_parallel_lvs_netlisting_into_one_folder():
    """Several processes netlist one block into one folder, as parallel workers do (the extracted view in
    three styles, the RC-corner report, the LVS tests): each gets the netlist. Without the folder's lock 14 of
    32 calls failed with 'xschem wrote no LVS netlist' in a run of 8 such processes (2026-12-17)."""
    import multiprocessing
    import tempfile

    with tempfile.TemporaryDirectory() as d, multiprocessing.get_context("spawn").Pool(6) as pool:
        assert pool.map(_lvs_netlist_three_times, [d] * 6) == ["ok"] * 6
