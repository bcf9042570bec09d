"""Process corners, supply conditions and Monte Carlo sections.

Pairing of passive sections with MOS corners (one choice, used everywhere):
  ss: mos_ss + res_wcs + cap_wcs at 125 C, 1.08 V. The slow MOS corner goes with the
      high-R (rppd 286 ohm/sq) and high-C (+10 %) passives: everything that lowers gain
      and bandwidth at once is the worst case for a 24 GHz chain, and for the attenuator
      the absolute resistor value moves its match furthest from 50 ohm.
  ff: mos_ff + res_bcs + cap_bcs at -40 C, 1.32 V: the opposite extreme (fast, low R, low C,
      highest current - the worst case for supply current and for stability).
  tt: mos_tt + res_typ + cap_typ at 27 C, 1.2 V.
Supply sweep: tt models and temperature, vdd 1.0 .. 1.32 V (a condition of its own).
Monte Carlo: the *_mismatch sections at tt (per-instance agauss, switched by mm_ok=1 in the
kit's model cards), one seed per run (setseed N; reset; run - see ../shared/TOOLCHAIN.md).

Pairing of the RC extraction with each corner (the extracted view, kerf.pex): the kit's Magic extraction
style `ngspice` has the variants () nominal, (hrhc) high R and high C, (lrlc) low R and low C (and the
mixed (hrlc), (lrhc), not used; (lvs) is for LVS netlists only: it gives the MIM an area capacitance).
  tt: ngspice()      - the nominal wiring;
  ss: ngspice(hrhc)  - slow devices with the most resistive and most capacitive wiring: the least gain and
      bandwidth, as with res_wcs/cap_wcs above;
  ff: ngspice(lrlc)  - fast devices with the least resistive and least capacitive wiring.
The supply sweep and the Monte Carlo run on tt's extraction (they are tt conditions).
The specification table states the same pairing in its corner definitions (design/chain/spec.yaml,
`corners:`); tests/test_corners.py compares the decks the engine builds with the table's values.
"""

from __future__ import annotations

from dataclasses import dataclass, replace

from kerf.errors import KerfError


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    rc: str          # the RC extraction style of the extracted view at this corner (kerf.pex)
    temp_c: float
    vdd_v: float
    seed: int | None = None  # Monte Carlo seed; None for a deterministic corner

    def with_vdd(self, vdd_v: float, name: str | None = None) -> "Corner":
        return replace(self, vdd_v=vdd_v, name=name or f"{self.name}_vdd{vdd_v:.2f}")


CORNERS: dict[str, Corner] = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", "ngspice()", 27.0, 1.20),
    "ss": Corner("ss", "mos_ss", "res_wcs", "cap_wcs", "ngspice(hrhc)", 125.0, 1.08),
    "ff": Corner("ff", "mos_ff", "res_bcs", "cap_bcs", "ngspice(lrlc)", -40.0, 1.32),
}
RC_NOMINAL = CORNERS["tt"].rc
SUPPLY_SWEEP_V = (1.00, 1.08, 1.20, 1.32)


def corner(name: str, where: str = "corner") -> Corner:
    """A named corner: tt, ss, ff, or vddX.XX (tt models at supply X.XX V)."""
    if name in CORNERS:
        return CORNERS[name]
    if name.startswith("vdd"):
        try:
            v = float(name[3:])
        except ValueError:
            v = None
        if v is not None and 0.5 <= v <= 1.5:
            return CORNERS["tt"].with_vdd(v, name)
    raise KerfError(where, f"unknown corner '{name}' (known: tt, ss, ff, supply, vdd1.00..vdd1.32, mc)")


def supply_sweep() -> list[Corner]:
    return [CORNERS["tt"].with_vdd(v, f"vdd{v:.2f}") for v in SUPPLY_SWEEP_V]


def mismatch(seed: int) -> Corner:
    tt = CORNERS["tt"]
    return Corner(f"mc{seed}", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", tt.rc, tt.temp_c, tt.vdd_v,
                  seed)


def expand(names: list[str], where: str = "corners") -> list[Corner]:
    """Expand a spec's corner list ('supply' means the whole supply sweep)."""
    out: list[Corner] = []
    for n in names:
        out.extend(supply_sweep() if n == "supply" else [corner(n, where)])
    return out
