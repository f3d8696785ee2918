# Bench cross-checks

The decks are plain ngspice decks that a test runs with `signoff sim` in place of a committed bench, through a
copy of signoff/ixrow33.toml, so that signoff supplies the models, the corner and the extracted cells. The
shortfall folder holds inputs of benches/table_shortfall.py, which tests/test_constraint_benches.py runs
directly with `SIGNOFF_DIR` set to a case folder and `--lib-dir shortfall/lib`.

| File | Use |
|---|---|
| chain_skew.sp | two CFGDFF chains, one for each data edge, in which the second clock's skew is bisected (12 runs, 0 to 1 ns) for the largest skew at which the second flip-flop keeps its bit; it prints that skew less 100 ps as `margin_rise_ps` and `margin_fall_ps`, the margins that benches/chain.sp gives at 100 ps |
| shortfall/lib/ixrow33_tt_case.lib | RMUX4's S1 setup_falling and CFGDFF's D hold_rising, both edges; the entries read (1.5 by 0.4 ns and 0.05 by 0.4 ns, 380 ps and -50 ps) differ from their transposes (300 ps, -30 ps) and from the rise tables (420 ps, -70 ps) |
| shortfall/lib/ixrow33_ss_case.lib, ixrow33_ss_copy.lib | two files for one corner |
| shortfall/lib/ixrow33_sf_garbled.lib | the tt case cut off inside a pin group |
| shortfall/setup_past, setup_inside | `s1_setup_ps` of 400.5 and 399.5 ps, a shortfall of 0.0512 and 0.0488 of the need |
| shortfall/hold_past, hold_inside | `d_hold_ps` of -47.9 and -48.1 ps, a shortfall of 2.1 and 1.9 ps |
| shortfall/no_figure | a run.log without `s1_setup_ps` |
| shortfall/garbled_figure | a run.log whose `s1_setup_ps` is not a number |
