"""What the RC corner does (kerf.pexreport): extracted nets named by the schematic, their R and C, and the
three heaviest RF nets per block and extraction style.

Small netlists written here (each net's R and C summed from its elements in the test's docstring) check net_names and net_rc; the laid-out blocks'
own extractions (made or reused by kerf.pex) check that every RF net of design/rf_nets.yaml is found, that
the P and N halves of the attenuator come out alike, and that the nets' totals add up to the extraction's own."""

from __future__ import annotations

import pytest

from kerf import pex, pexreport
from kerf.errors import KerfError
from kerf.pexreport import NetRC, heaviest, net_names, net_rc, rc_corner_nets


def _mos(d, g, s, b="VSS", w=1.0):
    return {"kind": "nmos", "model": "sg13_lv_nmos", "nets": [d, g, s, b], "w": w, "l": 0.13, "ng": 1, "m": 1}


def _x(name, d, g, s, b="VSS", w="1u"):
    return f"X{name} {d} {g} {s} {b} sg13_lv_nmos w={w} l=0.13u pre_layout=0"


# two mirrored halves: P side MP (drain P, gate XP), MXP (drain XP, gate XP: a diode); N side the same.
# Different widths per side would make the halves tell themselves apart; equal widths leave only the pins.
SCH = {"MP": _mos("P", "XP", "VSS"), "MXP": _mos("XP", "XP", "VSS"),
       "MN": _mos("N", "XN", "VSS"), "MXN": _mos("XN", "XN", "VSS")}
PINS = ["P", "N", "VSS"]


def _netlist(tmp_path, p_side="a_1_1", n_side="a_2_2"):
    """The halves extracted with Magic-style internal names: p_side is the net on MP's gate."""
    text = "\n".join([
        "* kerf.pex: extraction style ngspice()",
        ".subckt blk P N VSS",
        _x(0, "P.t0", f"{p_side}.t0", "VSS.t0"), _x(1, f"{p_side}.t1", f"{p_side}.t2", "VSS.t1"),
        _x(2, "N.t0", f"{n_side}.t0", "VSS.t2"), _x(3, f"{n_side}.t1", f"{n_side}.t2", "VSS.t3"),
        f"R0 {p_side}.t0 {p_side}.n0 10", f"R1 {p_side}.n0 {p_side}.t1 5", f"R2 {p_side}.n0 {p_side}.t2 2.5",
        f"R3 {n_side}.t0 {n_side}.t1 7", f"R4 {n_side}.t1 {n_side}.t2 1",
        "R5 P P.t0 0.5", "R6 N N.t0 0.25", "R7 VSS VSS.t0 0.1", "R8 VSS VSS.t1 0.1", "R9 VSS VSS.t2 0.1",
        "R10 VSS VSS.t3 0.1",
        f"C0 {p_side}.n0 VSS 1f", f"C1 {p_side}.t1 VSS 0.5f", f"C2 {p_side}.t2 {n_side}.t2 2f",
        f"C3 {n_side}.t0 VSS 3f", "C4 P.t0 N.t0 4f", "C5 P VSS 0.25f",
        ".ends blk", ""])
    p = tmp_path / "blk.pex.spice"
    p.write_text(text)
    return p


def test_internal_nets_are_named_from_the_pins_outwards(tmp_path):
    names = net_names(_netlist(tmp_path), "blk", PINS, SCH)
    assert {v: k.split(".")[0] for k, v in names.items()} == {"XP": "a_1_1", "XN": "a_2_2", "P": "P", "N": "N",
                                                               "VSS": "VSS"}


def test_swapped_halves_swap_the_names(tmp_path):
    """The same netlist with the two internal nets' names exchanged: the names follow the wiring, not the
    order in the file."""
    names = net_names(_netlist(tmp_path, p_side="a_2_2", n_side="a_1_1"), "blk", PINS, SCH)
    assert {v: k.split(".")[0] for k, v in names.items()}["XP"] == "a_2_2"
    assert {v: k.split(".")[0] for k, v in names.items()}["XN"] == "a_1_1"


def test_net_r_and_c_are_the_sums_of_their_elements(tmp_path):
    """XP: R 10 + 5 + 2.5 ohm, C 1 + 0.5 fF to VSS, 2 fF to XN. XN: R 7 + 1, C 3 fF to VSS, 2 fF to XP.
    P: R 0.5, 0.25 fF to VSS, 4 fF to N. N: R 0.25, 4 fF to P."""
    n = net_rc(_netlist(tmp_path), "blk", PINS, SCH)
    got = {k: (round(v.r_ohm, 6), round(v.c_sub_ff, 6), round(v.c_coupling_ff, 6)) for k, v in n.items() if k != "VSS"}
    assert got == {"XP": (17.5, 1.5, 2.0), "XN": (8.0, 3.0, 2.0), "P": (0.5, 0.25, 4.0), "N": (0.25, 0.0, 4.0)}
    assert n["XP"].c_ff == pytest.approx(3.5)


def test_heaviest_is_by_most_capacitance_in_either_order():
    a, b, c, d = (NetRC("A", 1, 10, 0), NetRC("B", 2, 30, 5), NetRC("C", 3, 1, 1), NetRC("D", 4, 20, 0))
    for order in ([a, b, c, d], [d, c, b, a]):
        nets = {x.name: x for x in order}
        assert heaviest(nets, list(nets), 3) == ["B", "D", "A"]
        assert heaviest(nets, list(nets), 1) == ["B"]
    nets = {x.name: x for x in (a, b, c, d)}
    assert heaviest(nets, ["A", "C"], 3) == ["A", "C"]                     # only the listed nets


def test_rf_nets_file_errors_name_file_and_field(tmp_path):
    p = tmp_path / "rf_nets.yaml"
    p.write_text("attenuator: {nets: []}\n")
    with pytest.raises(KerfError, match=r"rf_nets.yaml: attenuator.nets"):
        pexreport.rf_nets("attenuator", p)
    p.write_text("attenuator: {nets: [INP], instances: {x: y}}\n")
    with pytest.raises(KerfError, match=r"unknown field\(s\) \['instances'\]"):
        pexreport.rf_nets("attenuator", p)
    with pytest.raises(KerfError, match=r"driver.nets"):
        pexreport.rf_nets("driver", p)


@pytest.mark.parametrize("block", ["attenuator", "driver"])
def test_every_rf_net_is_found_and_the_nets_add_up_to_the_extraction(block):
    pins, devs, _ = pex.schematic(block)
    r = pex.extract(block)
    nets = net_rc(r.netlist, block, pins, devs)
    assert set(pexreport.rf_nets(block)) <= set(nets)
    assert sum(n.r_ohm for n in nets.values()) == pytest.approx(r.counts["r_total_ohm"], rel=1e-9)
    total_c = sum(n.c_sub_ff for n in nets.values()) + sum(n.c_coupling_ff for n in nets.values()) / 2
    assert total_c == pytest.approx(r.counts["c_total_ff"], rel=1e-6)


def test_attenuator_halves_alike_and_heavier_on_high_rc():
    """The differential attenuator is drawn mirrored: each P net's R and C within 3 % of its N twin's in every
    style; and the heaviest three nets' R and C grow from low-R low-C through nominal to high-R high-C."""
    heavy, per = rc_corner_nets("attenuator")
    assert len(heavy) == 3
    for st, nets in per.items():
        for p in ("INP", "AP1", "AP2", "OUTP", "M0P"):
            n = p[:-1] + "N" if p.endswith("P") else p.replace("P", "N")
            assert nets[p].c_ff == pytest.approx(nets[n].c_ff, rel=0.03), (st, p)
            assert nets[p].r_ohm == pytest.approx(nets[n].r_ohm, rel=0.03), (st, p)
    for n in heavy + ["*"]:
        lo, nom, hi = (per[s][n] for s in ("ngspice(lrlc)", "ngspice()", "ngspice(hrhc)"))
        assert lo.r_ohm < nom.r_ohm < hi.r_ohm and lo.c_ff < nom.c_ff < hi.c_ff, n


def test_rc_figures_table_puts_nominal_and_paired_in_their_columns():
    """Unequal values in both orders: the paired column holds the paired run's value and the difference is
    paired minus nominal; tt (paired with the nominal extraction) is one set of decks."""
    from dataclasses import replace

    from kerf import spec as S
    from kerf.engine import FigureResult, Value

    f = replace(S.load().figure("conv_gain_db"), corners=("tt", "ss", "ff"), mc_runs=0)
    lim = f.limit.min

    def fr(vals):
        r = FigureResult(f)
        r.corners = {c: Value(v) for c, v in zip(("tt", "ss", "ff"), vals)}
        return r

    for nom, pai in (([lim + 7, lim + 0.5, lim + 2], [lim + 1, lim - 0.5, lim + 3]),
                     ([lim + 7, lim - 0.5, lim + 3], [lim + 1, lim + 0.5, lim + 2])):
        rows = pexreport.rc_figures_table([fr(nom)], [fr(pai)])
        cells = {r.split("|")[2].strip(): [c.strip() for c in r.strip().strip("|").split("|")] for r in rows[2:]}
        assert cells["tt"][2] == "ngspice()" and cells["tt"][6] == "one run"
        assert float(cells["tt"][4]) == float(cells["tt"][5]) == pytest.approx(pai[0])
        for i, c in ((1, "ss"), (2, "ff")):
            assert cells[c][2] == {"ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)"}[c]
            assert float(cells[c][4]) == pytest.approx(nom[i]) and float(cells[c][5]) == pytest.approx(pai[i])
            assert float(cells[c][6]) == pytest.approx(pai[i] - nom[i])
            assert cells[c][7] == ("pass" if nom[i] >= lim else "FAIL")
            assert cells[c][8] == ("pass" if pai[i] >= lim else "FAIL")


def _tech_ratios() -> dict:
    """From the kit's Magic extraction rules (ihp-sg13g2-extract.tech), independently of kerf: the range of
    high/nominal and low/nominal ratios of every capacitance rule (default* lines of the variant sections
    (), (hrhc),(lrhc), (hrlc),(lrlc)) and of every resistance (resist, contact lines of (),(lvs),
    (hrhc),(hrlc), (lrhc),(lrlc))."""
    import os
    import re
    from pathlib import Path

    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    sec, rules = None, {}
    for ln in tech.read_text().splitlines():
        m = re.match(r"^variants\s+(.*)$", ln)
        if m:
            sec = m.group(1).strip()
            continue
        m = re.match(r"^\s*(default\w+|resist|contact)\s+(.*)$", ln)
        if m and sec:
            toks = m.group(2).split()
            nums = [float(x) for x in toks if re.fullmatch(r"-?[\d.]+", x)]
            if nums:
                key = (m.group(1),) + tuple(x for x in toks if not re.fullmatch(r"-?[\d.]+", x))
                rules.setdefault(sec, {})[key] = nums[0]

    def rng(a, b, kind):
        r = [rules[b][k] / rules[a][k] for k in rules[a] if k in rules[b] and rules[a][k] > 0 and (k[0] in kind)]
        assert len(r) > 5, (a, b, kind)
        return min(r), max(r)

    caps = {"defaultareacap", "defaultoverlap", "defaultperimeter", "defaultsidewall", "defaultsideoverlap"}
    res = {"resist", "contact"}
    return {("c", "hrhc"): rng("()", "(hrhc),(lrhc)", caps), ("c", "lrlc"): rng("()", "(hrlc),(lrlc)", caps),
            ("r", "hrhc"): rng("(),(lvs)", "(hrhc),(hrlc)", res), ("r", "lrlc"): rng("(),(lvs)", "(lrhc),(lrlc)", res)}


@pytest.mark.parametrize("block", ["attenuator", "driver", "mixer"])
def test_total_r_and_c_per_style_within_the_kits_rule_ratios(block):
    """A hand model of what a style does: every capacitance and resistance of the extraction is a sum of
    rule coefficients times geometry, so the block's total C (and R) in the high or low style over the
    nominal lies within the range of those rules' own ratios in the kit's tech file. Catches a style read
    from the wrong folder (the low style above 1.01 for C), a factor of 2, and a swap of hrhc and lrlc."""
    ratios = _tech_ratios()
    nom = pex.extract(block).counts
    for tag, st in (("hrhc", "ngspice(hrhc)"), ("lrlc", "ngspice(lrlc)")):
        c = pex.extract(block, style=st).counts
        for k, key in (("c", "c_total_ff"), ("r", "r_total_ohm")):
            lo, hi = ratios[(k, tag)]
            assert lo <= c[key] / nom[key] <= hi, (block, st, k, c[key] / nom[key], (lo, hi))
    assert ratios[("c", "lrlc")][1] < ratios[("c", "hrhc")][1] and ratios[("r", "lrlc")][1] <= 1 <= ratios[("r", "hrhc")][0]


def test_an_rf_net_not_found_in_the_extraction_is_an_error(monkeypatch):
    monkeypatch.setattr(pexreport, "rf_nets", lambda block, path=None: ["INP", "NOSUCH"])
    with pytest.raises(KerfError, match=r"rf_nets.yaml: attenuator: net\(s\) NOSUCH not found by name"):
        rc_corner_nets("attenuator", ["ngspice()"])
