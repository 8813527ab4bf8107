* joulescale-datasheets ring oscillator deck: {{STAGES}} x {{INVERTER}}
* closed through {{NAND}} (input A on the loop, B the enable), all at
* transistor level from the kit netlist ({{NETLIST}}).  Process section
* {{PROCESS}}, {{VDD}} V, {{TEMP}} degC.  Written by RingOscillator from
* decks/ring.sp.  Nets carry no wire: each is loaded by the next cell's
* transistors only.  The enable rises at {{T_ENABLE}} s; the loop then
* oscillates; the period is taken at n0 (the NAND output) over the
* periods after the start-up ones (RingOscillator, from the waveform file).

.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
.temp {{TEMP}}
{{SUBCKTS}}

* Supplies
{{SUPPLIES}}

* Enable: low (the NAND output held high, the ring at rest), then high
Ven en 0 PWL(0 0 {{T_ENABLE}} 0 {{T_ENABLE_END}} {{VDD}})

* The ring: n0 = NAND(n{{STAGES}}, en), n{k} = NOT(n{k-1})
{{INSTANCES}}

.control
option gmin=1e-15
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
* Every ring node from the enable on; RingOscillator finds the VDD/2
* crossings (linear between points), the period at n0 and each stage's delay.
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{RESULT_FILE}} {{NODES}}
echo JOULESCALE_DECK_DONE
quit
.endc
.end
