# The frozen specification (Milestone 1): limits, units, benches, conditions, sweeps, corners, Monte Carlo runs and
# statistic of every figure. tests/test_spec.py compares design/chain/spec.yaml with this file.
# Conditions, benches, sweeps and corners as the table stood when issue 12 extended the freeze to them (2026-12-17);
# the atten_nf_db limit restored to its Milestone 1 value of 3 dB (eased to 4.5 dB after the freeze, commit 7eb38c1).
# Changing a limit requires changing this file too - and the project's rules forbid it after Milestone 1.
frozen: 'Milestone 1 (issue 2), 2026-12-16: limits of design/chain/spec.yaml; no limit
  revised (hand/README.md section 5)'
figures:
  idd_total_ma:
    unit: mA
    min: null
    max: 45.0
    brief_min: null
    brief_max: 45.0
    block: chain
    bench: tran_one_tone
    measure: supply_current_avg_ma
    conditions: {atten_state: 0, f_if_hz: 100000000.0, f_lo_hz: 23900000000.0, p_if_dbm: -30, p_lo_dbm: 4, source: vdd}
    sweep: {}
    corners: [tt, ss, ff, supply]
    mc_runs: 0
    mc_stat: null
  conv_gain_db:
    unit: dB
    min: 12.0
    max: null
    brief_min: 12.0
    brief_max: null
    block: chain
    bench: tran_one_tone
    measure: conv_gain_db
    conditions: {atten_state: 0, f_if_hz: 100000000.0, f_lo_hz: 23900000000.0, p_if_dbm: -30, p_lo_dbm: 4}
    sweep: {}
    corners: [tt, ss, ff, supply]
    mc_runs: 0
    mc_stat: null
  op1db_dbm:
    unit: dBm
    min: 2.0
    max: null
    brief_min: 2.0
    brief_max: null
    block: chain
    bench: tran_one_tone
    measure: op1db_dbm
    conditions: {atten_state: 0, f_if_hz: 100000000.0, f_lo_hz: 23900000000.0, p_lo_dbm: 4}
    sweep:
      p_if_dbm: [-40, -30, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2]
    corners: [tt, ss, ff, supply]
    mc_runs: 0
    mc_stat: null
  oip3_dbm:
    unit: dBm
    min: 10.0
    max: null
    brief_min: 10.0
    brief_max: null
    block: chain
    bench: tran_two_tone
    measure: oip3_dbm
    conditions: {atten_state: 0, f_if1_hz: 100000000.0, f_if2_hz: 110000000.0, f_lo_hz: 23900000000.0, p_lo_dbm: 4}
    sweep:
      p_if_dbm: [-40, -35, -30]
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  dr_20mhz_db:
    unit: dB
    min: 70.0
    max: null
    brief_min: 70.0
    brief_max: null
    block: chain
    bench: noise_out
    measure: dynamic_range_db
    conditions: {atten_state: 0, bw_hz: 20000000.0, f_rf_hz: 24000000000.0, f_if_hz: 100000000.0}
    sweep: {}
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  atten_nf_db:
    unit: dB
    min: null
    max: 3.0
    brief_min: null
    brief_max: 3.0
    block: attenuator
    bench: noise_out
    measure: atten_noise_figure_db
    conditions: {atten_state: 0, f_hz: 100000000.0}
    sweep: {}
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  s11_if_db:
    unit: dB
    min: null
    max: -10.0
    brief_min: null
    brief_max: -10.0
    block: chain
    bench: sp_if
    measure: s11_db_worst_state
    conditions: {f_hz: 100000000.0}
    sweep:
      atten_state: [0, 1, 2, 3, 4, 5, 6, 7]
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  atten_s11_db:
    unit: dB
    min: null
    max: -10.0
    brief_min: null
    brief_max: -10.0
    block: attenuator
    bench: sp_states
    measure: s11_db_worst_state
    conditions: {f_hz: 100000000.0}
    sweep:
      atten_state: [0, 1, 2, 3, 4, 5, 6, 7]
    corners: [tt, ss, ff, supply]
    mc_runs: 40
    mc_stat: worst
  s22_db:
    unit: dB
    min: null
    max: -10.0
    brief_min: null
    brief_max: -10.0
    block: chain
    bench: sp_rf
    measure: s22_db_max_band
    conditions: {atten_state: 0, f1_hz: 23500000000.0, f2_hz: 24500000000.0}
    sweep: {}
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  s12_db:
    unit: dB
    min: null
    max: -30.0
    brief_min: null
    brief_max: -30.0
    block: driver
    bench: sp_band
    measure: s12_db_max_band
    conditions: {f1_hz: 23500000000.0, f2_hz: 24500000000.0}
    sweep: {}
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  driver_mu_min:
    unit: '1'
    min: 1.0
    max: null
    brief_min: 1.0
    brief_max: null
    block: driver
    bench: sp_driver
    measure: mu_min
    conditions: {}
    sweep: {}
    corners: [tt, ss, ff]
    mc_runs: 0
    mc_stat: null
  lo_leak_dbc:
    unit: dBc
    min: null
    max: -25.0
    brief_min: null
    brief_max: -25.0
    block: chain
    bench: tran_one_tone
    measure: lo_leak_dbc
    conditions: {atten_state: 0, f_if_hz: 100000000.0, f_lo_hz: 23900000000.0, p_if_dbm: -15, p_lo_dbm: 4}
    sweep: {}
    corners: [tt, ss, ff]
    mc_runs: 40
    mc_stat: p95
  step_error_db:
    unit: dB
    min: null
    max: 0.5
    brief_min: null
    brief_max: 0.5
    block: attenuator
    bench: ac_transfer
    measure: atten_step_error_db
    conditions: {f_hz: 100000000.0, step_db: 2}
    sweep:
      atten_state: [0, 1, 2, 3, 4, 5, 6, 7]
    corners: [tt, ss, ff, supply]
    mc_runs: 40
    mc_stat: worst
  phase_change_deg:
    unit: deg
    min: null
    max: 10.0
    brief_min: null
    brief_max: 10.0
    block: attenuator
    bench: ac_transfer
    measure: atten_phase_change_deg
    conditions: {f_hz: 100000000.0}
    sweep:
      atten_state: [0, 1, 2, 3, 4, 5, 6, 7]
    corners: [tt, ss, ff, supply]
    mc_runs: 40
    mc_stat: worst
  area_mm2:
    unit: mm2
    min: null
    max: 0.8
    brief_min: null
    brief_max: 0.8
    block: chain
    bench: layout
    measure: layout_area_mm2
    conditions: {}
    sweep: {}
    corners: [tt]
    mc_runs: 0
    mc_stat: null
