* joulescale-datasheets Monte Carlo spread deck: sample {{SAMPLE}}
* every arc edge and leakage state of the cells below, each on its own
* instance (so each has its own mismatch draws), at the reference slew and
* load of its cell; {{NCONFIG}} configurations of the kit switches and VDD, one
* transient each.  The seed below fixes every agauss draw, and `reset`
* re-reads the circuit with the same seed, so the global / mismatch / both
* runs of one sample share their underlying draws.
* Cells: {{CELLS}}
* Generated from decks/mc_spread.sp by McSpreadDeck.

* Seed: read before the library is parsed
.option seed={{SEED}}

* Supply and phase length of the first configuration; alterparam changes them
.param js_vdd={{VDD0}}
.param js_tph={{TPH0}}

* Models (section tt_mm: MC_PR_SWITCH=0, MC_MM_SWITCH=1) and cells.  Not the
* section mc: it leaves out the legacy models, among them
* sky130_fd_pr__special_nfet_01v8 of the isolation latch; its global switch
* MC_PR_SWITCH drives the same parameters_fet_tt.spice draws for the cells'
* nfet_01v8 and pfet_01v8_hvt.
.lib "{{MODEL_LIB}}" tt_mm
.option scale=1e-6
{{SUBCKTS}}

* Supplies: shared by the arc instances; each leakage instance has its own
{{SUPPLIES}}

* Stimulus: edge k of a 4-phase sequence at k*js_tph; the measured edge of
* every arc at 3*js_tph
{{STIMULUS}}

* Devices under test
{{INSTANCES}}

* Load
{{LOADS}}

.control
{{CONFIGS}}
echo JOULESCALE_DECK_DONE
quit
.endc
.end
