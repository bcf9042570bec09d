"""The current-mirror driver through the engine: S12 and stability at every corner, and L_RES's job.

Every row gives a value at every corner; whether it meets its limit is the list of what is not met
(`make unmet`): the values go to build/results_driver.json for it."""

import pytest

from kerf import env, spec
from kerf.engine import Engine
from kerf.plant import copy_design, remove_instance
from kerf.results import results_name, write_results

SPEC = spec.load()
DRV = [f for f in SPEC.figures if f.block == "driver"]


@pytest.fixture(scope="module")
def good():
    eng = Engine(progress=False)
    res = eng.evaluate(DRV)
    write_results(res, env.REPO / "build" / results_name("driver"), spec=SPEC, block="driver", engine=eng,
                  selection={"figure": None, "corners": None, "mc": "all", "by": "tests/test_driver.py"})
    return {r.figure.name: r for r in res}


def test_driver_rows_give_a_value_at_every_corner(good):
    for r in good.values():
        assert not r.error and set(r.corners) == {"tt", "ss", "ff"}, r.figure.name
        assert all(v.ok for v in r.corners.values()), f"{r.figure.name}: {r.reason}"
    # L_RES resonates C_GD: the reverse isolation is far better than a bare common-source stage's (~ -15 dB)
    assert all(v.value < -25 for v in good["s12_db"].corners.values())


def test_planted_fault_l_res_removed(tmp_path, good):
    """L_RES removed from the output device's gate-drain: the driver must fail its table.

    Measured: S12 rises by about 8-10 dB at every corner (to -30.7 dB at ss, still just inside the
    -30 dB row, because stage 1's mirror isolates too) and the driver loses unconditional stability
    (mu 0.52-0.60): the driver_s12 row fails through its stability figure.
    """
    root = copy_design(tmp_path, ["driver", "spiral"])
    (root / "spirals.yaml").write_text((SPEC.path.parent.parent / "spirals.yaml").read_text())
    remove_instance(root / "driver" / "driver.sch", "LRES")      # deliberate test bug, in the copy only: L_RES removed
    bad = {r.figure.name: r for r in Engine(design_root=root, progress=False,
                                           netlist_dir=tmp_path / "nl").evaluate(DRV)}
    assert not bad["driver_mu_min"].passed and bad["driver_mu_min"].worst < 1
    assert bad["driver_mu_min"].worst < good["driver_mu_min"].worst - 0.3
    for c in ("tt", "ss", "ff"):
        assert bad["s12_db"].corners[c].value > good["s12_db"].corners[c].value + 6


def test_driver_noise_bench_gain_agrees_with_its_s21(good):
    """The driver's `.noise` bench (noise_out: 50 ohm source, 50 ohm load), read at 24 GHz, by a second
    route: the gain ngspice's noise analysis refers the output noise with (onoise/inoise = |v(out)/Vs|) is
    |S21|/2 of the S-parameter bench for equal 50 ohm terminations. A factor of 2 (6 dB) or a wrong port
    fails. The driver's noise figure (50 ohm) is then a few dB: more than 0, less than a bare device's 10."""
    import numpy as np
    import skrf
    from dataclasses import replace

    from kerf.measure.noise import K_B

    f0 = 24e9
    fig = replace(SPEC.figure("driver_mu_min"), name="driver_noise", bench="noise_out",
                  measure="atten_noise_figure_db", conditions={"f_hz": f0}, corners=("tt",), mc_runs=0)
    [r] = Engine(progress=False).evaluate([fig])
    from kerf.figures import _complex_at

    raw = r.points["tt"][0].run.read()
    at = lambda n: abs(_complex_at(raw, n, f0, "driver noise_out"))
    gain_db = 20 * np.log10(at("onoise_spectrum") / at("inoise_spectrum"))
    nf_db = 10 * np.log10(at("inoise_spectrum") ** 2 / (4 * K_B * 300.15 * 50.0))
    [sp] = [p for p in good["driver_mu_min"].points["tt"]]
    net = skrf.Network(str(next(sp.run.dir.glob("ports.s2p"))))
    s21 = abs(np.interp(f0, net.f, net.s[:, 1, 0].real) + 1j * np.interp(f0, net.f, net.s[:, 1, 0].imag))
    print(f"driver tt 24 GHz: noise-bench gain {gain_db:.2f} dB, S21/2 {20 * np.log10(s21 / 2):.2f} dB, NF {nf_db:.2f} dB")
    assert gain_db == pytest.approx(20 * np.log10(s21 / 2), abs=0.5), (gain_db, 20 * np.log10(s21))
    assert 0.5 < nf_db < 10, nf_db
