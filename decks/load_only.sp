* joulescale-datasheets load-only deck: what one ngspice session costs
* before any analysis (model library and cell), for the benchmark.
.lib "{{MODEL_LIB}}" {{PROCESS}}
.option scale=1e-6
{{SUBCKT}}
.control
echo JOULESCALE_DECK_DONE
quit
.endc
.end
