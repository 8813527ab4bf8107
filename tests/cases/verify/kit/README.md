Hand-made inputs for tests/unit/verify/KitAgreementTest.cpp (written here, not from the kit).

- `mini__tt_025C_1v80.lib`: kit-shaped Liberty (ns, pF) with `buf` (2x2 tables) and `inv`
  (template listing load first; one negative kit delay).
- `buf_true.csv`: ours = kit x 0.9 (cell_rise), 0.8 (cell_fall), 0.9 (transitions); one
  rise_transition point is `meas_failed`.
- `buf_fault.csv`: a rise-only fault: cell_rise x 1.25, rise_transition x 1.6, fall as above.
- `inv.csv`: ours = |kit| x 1.1.
