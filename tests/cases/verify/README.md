# tests/cases/verify

OpenSTA 3.1.0 output from this project's own Liberty (lab-nominal, written by
`make lib`), with the markers our Tcl templates print (`JS_POINT i`,
`JS_PATH rise|fall`, `JS_STA_DONE`) added where the templates put them:

- `dcalc_inputisolatch_1.txt`: `report_dcalc -digits 6` for SLEEP_B -> Q
  (point 0) and D -> Q (point 1) of the isolation latch, input transition
  0.1234 ns, load 0.0123 pF.
- `chain_paths.txt`: `report_checks -unconstrained -fields {slew cap}` through
  the six-cell lab chain (`ChainSpec::labChain()`), input transition 0.1 ns,
  load 0.01 pF; the rise report also has `input_pins`.
