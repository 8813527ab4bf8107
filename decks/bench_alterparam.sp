* joulescale-datasheets bench: the cost of one `alterparam` + `reset` with
* the kit library loaded (bench/alterparam_cost.sh runs it with RESETS = 0
* and with RESETS = 200 and divides the difference).  One NMOS, one op each.
.option seed=1500
.lib "{{MODEL_LIB}}" tt_mm
.option scale=1e-6
Vd d 0 0.05
Vg g 0 1.8
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set temp=25
option gmin=1e-15
op
rusage elapsed
* repeat, not a vector counter: a reset leaves the plot a vector lives in
repeat {{RESETS}}
  alterparam mismatch_factor=1
  reset
  set temp=25
  option gmin=1e-15
  op
end
* elapsed since the rusage above: the resets alone, the library load excluded
rusage elapsed
echo JOULESCALE_DECK_DONE
quit
.endc
.end
