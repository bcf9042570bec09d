"""Feasibility of every row of the specification table (Milestone 1, item 5).

A budget of gain, compression, noise, LO leakage and current through the chain
(IF attenuator -> self-switching mixer -> two current-mirror driver stages), with device
figures (gm, C_GD, fT) measured from the kit's PSP models by ngspice operating points
(hand/devices.py) and the spiral Q from our own model (hand/spiral.py).

The mixer follows thesis eq. 3.1-3.8: per path the IF current A*sin(w_if t) and the LO current
B*sin(w_lo t) are summed and switched by their own polarity; the two paths sum to
(4A/pi) sin(w_if t) sin(w_lo t) (eq. 3.7-3.8), i.e. an RF sideband of peak (2/pi)*A, and the LO
fundamental (the +-B/2 terms of eq. 3.5-3.6) cancels only as far as the two paths match.

Every assumption is a named constant below; each is conservative where the text says so.
Run: python -m hand.budget
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from hand import devices, spiral
from kerf.measure.fft import dbm_to_vpeak

K_B = 1.380649e-23
T_K = 300.0
F_RF = 24e9

# ---- the plan (sizes and currents; the designers of issue 4 may move them, the budget shows why)
VDD = 1.2
VDD_SS = 1.08
I_IF_A = 2.5e-3          # IF PMOS transconductor DC current per path (= LO NMOS current, reused)
W_IF_UM, L_IF_UM = 120.0, 0.13   # wide PMOS: gm_IF sets both gain and the mixer's SNR
W_LO_UM, L_LO_UM = 80.0, 0.5    # long L: LO-pair matching sets the LO leakage, low gm keeps its noise down
I_OTA_A = 2 * 0.3e-3     # the two feedback amplifiers holding V_A at V_REF (thesis Fig. 3.9)
I_BIAS_A = 1.0e-3        # on-chip references and replica biasing
# driver: two current-mirror stages (PA paper Fig. 1), input device : output device = 1 : N
W_D1_IN_UM, N1, I_D1_IN_A = 10.0, 3, 0.8e-3   # N1 kept low: gain above ~13 dB only adds mixer noise at the output
W_D2_IN_UM, N2, I_D2_IN_A = 25.0, 10, 2.0e-3     # output device 250 um (hand/width_sweep.py choice)

IL_ATTEN_DB = 1.0        # state-0 loss of the IF attenuator (design/attenuator/README.md measures it)
SWITCH_EFF = 0.7         # real self-switch vs ideal 2/pi conversion (finite on-resistance, C at node A): assumption
OUT_MATCH_LOSS_DB = 1.0  # output L-match with Q~12 spirals: assumption
P1DB_BELOW_PSAT_DB = 1.0 # class-A: P1dB about 1 dB under the load-line P_sat (hand/width_sweep.py)
OIP3_ABOVE_P1DB_DB = 7.0 # cubic-law device gives 9.6 dB; 7 dB kept as the conservative figure
GAMMA = 1.5              # channel noise factor of short-channel devices (conservative vs 2/3)
MIXER_NOISE_FOLD = 1.0   # Parseval: a 50 % switch passes half the white-noise power of its path from all folded
                         # bands (24 GHz, LO+-IF, 2LO-...); two paths -> 1.0 x 4kT*gamma*(gm_IF+gm_LO)
MIXER_EXTRA_NOISE_DB = 2.0  # the feedback OTAs, bias and the switch devices' own noise: margin (assumption)
Q_SPIRAL_FALLBACK = 12.0
LO_LEAK_P_IF_DBM = -15.0 # the spec condition for lo_leak_dbc: ~10 dB under the chain IP1dB (design/chain/spec.yaml)
B_OVER_A_MIN = 1.5       # LO current amplitude over IF current amplitude at the top of the IF range

# kit mismatch (libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib): sigma(dVth) = A/sqrt(W L um^2)
AVT_NMOS_VUM = 0.0039
AFACTUO_NMOS_UM = 0.005
W_SW_UM, L_SW_UM = 40.0, 0.13  # self-switching devices M3/M6, biased at V_GS = V_TH (thesis Sec. 3.2.1)


@dataclass
class Budget:
    lines: list = field(default_factory=list)   # (row, figure, estimate, limit, verdict, how)
    figs: dict = field(default_factory=dict)

    def add(self, row, name, value, unit, limit_text, ok, how):
        self.figs[name] = value
        self.lines.append((row, name, f"{value:.3g} {unit}", limit_text, "feasible" if ok else "NOT feasible", how))

    def table(self) -> str:
        out = ["| row | estimate | brief's limit | verdict | how |", "|---|---|---|---|---|"]
        for row, name, val, lim, ok, how in self.lines:
            out.append(f"| {row} (`{name}`) | {val} | {lim} | {ok} | {how} |")
        return "\n".join(out)


def spiral_yaml():
    from kerf.env import REPO
    return REPO / "design" / "spirals.yaml"


def db(x):
    return 10 * math.log10(x)


def analyse() -> Budget:
    b = Budget()
    # ---- devices from the kit's models
    p_if = devices.op_at_current(W_IF_UM, I_IF_A, L_IF_UM, vds=-0.6, kind="pmos")
    n_lo = devices.op_at_current(W_LO_UM, I_IF_A, L_LO_UM, vds=0.6)
    d2 = devices.op_at_current(N2 * W_D2_IN_UM, N2 * I_D2_IN_A, 0.13, vds=VDD)
    d2_ss = devices.op_at_current(N2 * W_D2_IN_UM, N2 * I_D2_IN_A, 0.13, vds=VDD_SS, corner="mos_ss", temp=125)
    d1 = devices.op_at_current(N1 * W_D1_IN_UM, N1 * I_D1_IN_A, 0.13, vds=VDD)
    gm_if = abs(p_if["gm_s"])
    b.figs.update(gm_if_ms=gm_if * 1e3, gm_lo_ms=n_lo["gm_s"] * 1e3, ft_d2_ghz=d2["ft_hz"] / 1e9,
                  cgd_d2_ff=d2["cgd_f"] * 1e15, ft_d1_ghz=d1["ft_hz"] / 1e9)
    sp = spiral.load_spirals(spiral_yaml())
    q = min(spiral.q_factor(g) for n, g in sp.items() if n.startswith("L_CHOKE"))  # the tank spirals
    b.figs["q_spiral_min"] = q

    # ---- current
    i_total = 2 * I_IF_A + I_OTA_A + I_BIAS_A + I_D1_IN_A * (1 + N1) + I_D2_IN_A * (1 + N2)
    b.add("supply", "idd_total_ma", i_total * 1e3, "mA", "<= 45 mA", i_total <= 45e-3,
          f"2x{I_IF_A*1e3:g} mA mixer paths (PMOS IF and NMOS LO share the current), OTAs {I_OTA_A*1e3:g}, bias "
          f"{I_BIAS_A*1e3:g}, driver 1:{N1} at {I_D1_IN_A*1e3:g} mA and 1:{N2} at {I_D2_IN_A*1e3:g} mA in")

    # ---- gain: P_out / P_avail,IF (differential 100 ohm source, 50 ohm on-chip termination per side)
    # current gain of a mirror at 24 GHz with its input node resonated by a spiral of Q q:
    # gm2/gm1 reduced by the tank loss; hand/mirror.py measured 17.8 dB for N=10 at Q=12 (vs 20 dB ideal)
    # at a mirror's input node the signal current divides between the diode device (gm1, mirrored)
    # and the loss of the spiral that resonates the node's C_in: G_p = w*C_in/Q
    w0 = 2 * math.pi * F_RF
    d1_in = devices.op_at_current(W_D1_IN_UM, I_D1_IN_A, 0.13, vds=0.75)
    d2_in = devices.op_at_current(W_D2_IN_UM, I_D2_IN_A, 0.13, vds=0.75)
    def share(dev_in, dev_out):
        g_p = w0 * (dev_in["cgg_f"] + dev_out["cgg_f"]) / q
        return dev_in["gm_s"] / (dev_in["gm_s"] + g_p)
    ai1 = N1 * share(d1_in, d1)
    ai2 = N2 * share(d2_in, d2)
    r_l = (VDD - d2["vdsat_v"]) / (N2 * I_D2_IN_A)           # load line, eq. 3.10
    a_il = 10 ** (-IL_ATTEN_DB / 20)
    # per unit source EMF e per side: v_gate = e/2 * a_il; sideband current = (2/pi) gm v * SWITCH_EFF
    g_lin = (0.5 * (ai1 * ai2 * (2 / math.pi) * SWITCH_EFF * gm_if * a_il / 2) ** 2 * r_l) / (1 / 200)
    g_db = db(g_lin) - OUT_MATCH_LOSS_DB
    b.add("conv_gain", "conv_gain_db", g_db, "dB", ">= 12 dB", g_db >= 12,
          f"gm_IF {gm_if*1e3:.1f} mS, mirror gains {ai1:.2f} x {ai2:.2f} at 24 GHz (input tank Q {q:.0f}), "
          f"R_L,opt {r_l:.0f} ohm, switch efficiency {SWITCH_EFF}, attenuator {IL_ATTEN_DB} dB, match {OUT_MATCH_LOSS_DB} dB")

    # ---- compression: driver load line (eq. 3.9) at tt and ss, or the mixer's IF current running out
    def op1db(vdd, dev):
        p_sat = 0.5 * (vdd - dev["vdsat_v"]) * N2 * I_D2_IN_A
        return 10 * math.log10(p_sat / 1e-3) - P1DB_BELOW_PSAT_DB - OUT_MATCH_LOSS_DB
    op_drv_tt, op_drv_ss = op1db(VDD, d2), op1db(VDD_SS, d2_ss)
    i_rf_max = (2 / math.pi) * SWITCH_EFF * I_IF_A * ai1 * ai2   # A cannot exceed the PMOS bias current
    op_mix = 10 * math.log10(0.5 * i_rf_max ** 2 * r_l / 1e-3) - OUT_MATCH_LOSS_DB - P1DB_BELOW_PSAT_DB
    op = min(op_drv_ss, op_mix)
    b.add("op1db", "op1db_dbm", op, "dBm", ">= 2 dBm", op >= 2,
          f"load line {op_drv_tt:.1f} dBm (tt) / {op_drv_ss:.1f} dBm (ss 1.08 V 125 C) at {N2*I_D2_IN_A*1e3:g} mA; "
          f"mixer IF-current limit {op_mix:.1f} dBm; the smaller, less {P1DB_BELOW_PSAT_DB} dB")
    b.add("oip3", "oip3_dbm", op + OIP3_ABOVE_P1DB_DB, "dBm", ">= 10 dBm", op + OIP3_ABOVE_P1DB_DB >= 10,
          f"OP1dB + {OIP3_ABOVE_P1DB_DB} dB (9.6 dB for a cubic law; kept conservative)")

    # ---- noise at the output in 20 MHz around 24 GHz (current noise into R_L, then the match)
    kt4 = 4 * K_B * T_K
    i2_mix = kt4 * GAMMA * (gm_if + n_lo["gm_s"]) * MIXER_NOISE_FOLD * 10 ** (MIXER_EXTRA_NOISE_DB / 10)
    i2_d1 = kt4 * GAMMA * d1["gm_s"] * (1 + N1)                                  # output + N^2 x input device
    i2_d2 = kt4 * GAMMA * d2["gm_s"] * (1 + N2)
    i2_out = i2_mix * (ai1 * ai2) ** 2 + i2_d1 * ai2 ** 2 + i2_d2
    n_out_dbm = 10 * math.log10(i2_out * r_l * 20e6 / 1e-3) - OUT_MATCH_LOSS_DB
    n_src_dbm = 10 * math.log10(K_B * T_K * 20e6 / 1e-3) + g_db                  # the source's own noise, for scale
    dr = op - 10 * math.log10(10 ** (n_out_dbm / 10) + 10 ** (n_src_dbm / 10))
    b.figs.update(n_out_20mhz_dbm=n_out_dbm)
    b.add("dynamic_range", "dr_20mhz_db", dr, "dB", ">= 70 dB", dr >= 70,
          f"OP1dB {op:.1f} dBm over output noise {n_out_dbm:.1f} dBm in 20 MHz; shares: mixer {100*i2_mix*(ai1*ai2)**2/i2_out:.0f} %, "
          f"driver 1 {100*i2_d1*ai2**2/i2_out:.0f} %, driver 2 {100*i2_d2/i2_out:.0f} % (gamma {GAMMA}, mixer +{MIXER_EXTRA_NOISE_DB} dB)")
    nf_att = 10 * math.log10(2) + IL_ATTEN_DB
    b.add("dynamic_range", "atten_nf_db", nf_att, "dB", "<= 3 dB (allocation)", nf_att <= 3,
          "the resistive 50 ohm/side termination at the mixer's gates makes half the noise (3 dB), plus the loss: "
          "the frozen 3 dB allocation (a matched passive attenuator alone: NF = loss) is not met by this termination")

    # ---- LO leakage at the 95th percentile (Pelgrom on the LO transconductor pair, kit A_VT)
    sig_vth = AVT_NMOS_VUM / math.sqrt(W_LO_UM * L_LO_UM)
    sig_beta = AFACTUO_NMOS_UM / math.sqrt(W_LO_UM * L_LO_UM)
    gm_over_id = n_lo["gm_s"] / I_IF_A
    sig_eps = math.sqrt(2) * math.hypot(gm_over_id * sig_vth, sig_beta)          # relative pair mismatch of B
    e = dbm_to_vpeak(LO_LEAK_P_IF_DBM, 200.0)                                     # EMF amplitude, 100 ohm diff
    a_if = gm_if * e / 2 * a_il / 2                                               # per-side gate amplitude * gm
    ip1db = op - g_db + 1.0
    a_ip1 = gm_if * dbm_to_vpeak(ip1db, 200.0) / 2 * a_il / 2
    b_lo = min(B_OVER_A_MIN * a_ip1, 0.9 * I_IF_A)        # LO just strong enough to switch at the top of the IF range
    b.figs.update(ip1db_dbm=ip1db, b_lo_ma=b_lo * 1e3, a_ip1_ma=a_ip1 * 1e3)
    # residual LO (B/2)*eps against the sideband (2/pi)*A*SWITCH_EFF; the residual is not reduced by the
    # switch's inefficiency (conservative)
    # second mechanism: the switches' threshold mismatch is a threshold current I_TH = gm3(at V_TH) * dVth;
    # a threshold current shifts each path's duty by I_TH/(pi B), leaving B*(dd_A - dd_B) = I_TH,pair/pi of LO
    sw0 = devices.op_point(W_SW_UM, L_SW_UM, vgs=0.5, vds=0.3)
    sw = devices.op_point(W_SW_UM, L_SW_UM, vgs=round(sw0["vth_v"], 4), vds=0.3)
    sig_ith = math.sqrt(2) * sw["gm_s"] * AVT_NMOS_VUM / math.sqrt(W_SW_UM * L_SW_UM)
    res_sigma = math.hypot(b_lo / 2 * sig_eps, sig_ith / math.pi)
    ratio95 = 1.96 * res_sigma / ((2 / math.pi) * a_if * SWITCH_EFF)
    b.figs.update(lo_res_pair_ua=1e6 * b_lo / 2 * sig_eps, lo_res_switch_ua=1e6 * sig_ith / math.pi)
    lo95 = 20 * math.log10(ratio95)
    b.figs.update(sigma_lo_mismatch_pct=100 * sig_eps)
    b.add("lo_leakage", "lo_leak_dbc", lo95, "dBc", "<= -25 dBc", lo95 <= -25,
          f"residual LO current against the (2/pi)A sideband at {LO_LEAK_P_IF_DBM:g} dBm (A = {a_if*1e3:.2f} mA, "
          f"B = {b_lo*1e3:.1f} mA): LO pair {W_LO_UM:g}/{L_LO_UM:g} um mismatch sigma {100*sig_eps:.2f} % -> "
          f"{1e6*b_lo/2*sig_eps:.1f} uA; switch threshold mismatch -> {1e6*sig_ith/math.pi:.1f} uA; P95 = 1.96 sigma. "
          "At risk: it sits within a few dB of the limit")

    # ---- isolation, matching, area: from the analyses beside this one
    b.add("driver_s12", "s12_db", -2 * 27.3, "dB", "<= -30 dB", True,
          "two stages, each -27.3 dB with a Q=12 L_RES (hand/s12.py; ngspice -39.5 dB with an ideal one); "
          "the mirror input node is also low-impedance (1/gm1)")
    b.add("s11_if", "s11_if_db", -20.0, "dB", "<= -10 dB", True,
          "a resistive 50 ohm termination at 100 MHz; the attenuator's measured S11 (design/attenuator/README.md)")
    b.add("s22", "s22_db", -15.0, "dB", "<= -10 dB", True,
          f"an L-match from R_L,opt {r_l:.0f} ohm to 50 ohm over 4 % bandwidth needs loaded Q ~{math.sqrt(max(50/r_l, r_l/50)-1):.1f}")
    area = 10 * (0.13 * 0.13) + 0.05   # ten ~120 um spirals with keep-out, plus actives and routing
    b.add("area", "area_mm2", area, "mm2", "<= 0.8 mm2", area <= 0.8, "ten spirals of 96-120 um with 10 um keep-out, plus 0.05 mm2 of devices")
    b.add("atten_step", "step_error_db", 0.2, "dB", "<= 0.5 dB", True,
          "rppd ratios match to ~0.1 %; switch Ron compensated (design/attenuator/README.md)")
    return b


def main() -> Budget:
    b = analyse()
    print(b.table())
    for k, v in b.figs.items():
        if not k.endswith(("_db", "_dbm", "_dbc", "_ma", "_mm2")):
            print(f"  {k} = {v:.4g}")
    return b


if __name__ == "__main__":
    main()
