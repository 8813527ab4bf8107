* joulescale-datasheets Monte Carlo spread deck: sample 0
* every arc edge and leakage state of the cells below, each on its own
* instance (so each has its own mismatch draws), at the reference slew and
* load of its cell; 4 configurations of the kit switches and VDD, one
* transient each.  The seed below fixes every agauss draw, and `reset`
* re-reads the circuit with the same seed, so the global / mismatch / both
* runs of one sample share their underlying draws.
* Cells: test_inv
* Generated from decks/mc_spread.sp by McSpreadDeck.

* Seed: read before the library is parsed
.option seed=1500

* Supply and phase length of the first configuration; alterparam changes them
.param js_vdd=1.8
.param js_tph=4e-09

* Models (section tt_mm: MC_PR_SWITCH=0, MC_MM_SWITCH=1) and cells.  Not the
* section mc: it leaves out the legacy models, among them
* sky130_fd_pr__special_nfet_01v8 of the isolation latch; its global switch
* MC_PR_SWITCH drives the same parameters_fet_tt.spice draws for the cells'
* nfet_01v8 and pfet_01v8_hvt.
.lib "MODELS/sky130.lib.spice" tt_mm
.option scale=1e-6
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Supplies: shared by the arc instances; each leakage instance has its own
V_VPB VPB 0 {js_vdd}
V_VPWR VPWR 0 {js_vdd}
V_l0_VPB l0_VPB 0 {js_vdd}
V_l0_VPWR l0_VPWR 0 {js_vdd}
V_l1_VPB l1_VPB 0 {js_vdd}
V_l1_VPWR l1_VPWR 0 {js_vdd}

* Stimulus: edge k of a 4-phase sequence at k*js_tph; the measured edge of
* every arc at 3*js_tph
V_a0_A a0_A 0 PWL(0 0 {3*js_tph} 0 {3*js_tph+1.666666667e-10} {js_vdd})
V_a1_A a1_A 0 PWL(0 {js_vdd} {3*js_tph} {js_vdd} {3*js_tph+1.666666667e-10} 0)
V_l0_A l0_A 0 0
V_l1_A l1_A 0 {js_vdd}

* Devices under test
Xa0 a0_A 0 0 VPB VPWR a0_Y test_inv
Xa1 a1_A 0 0 VPB VPWR a1_Y test_inv
Xl0 l0_A 0 0 l0_VPB l0_VPWR l0_Y test_inv
Xl1 l1_A 0 0 l1_VPB l1_VPWR l1_Y test_inv

* Load
Ca0 a0_Y 0 5e-15
Ca1 a1_Y 0 5e-15

.control
* --- configuration 0: mismatch, VDD 1.8 V (MC_PR_SWITCH=0, MC_MM_SWITCH=1)
* (the switches as loaded)
set temp=25
option gmin=1e-15
tran 2e-11 1.6e-08
set tplot = $curplot
* Measurements: pre-set so a failed meas leaves 1e30, never a number
let da0 = 1e30
meas tran da0 TRIG v(a0_A) VAL=0.9 RISE=1 TD=1e-08 TARG v(a0_Y) VAL=0.9 CROSS=1 TD=1e-08
let tra0 = 1e30
meas tran tra0 TRIG v(a0_Y) VAL=0.36 RISE=1 TD=1e-08 TARG v(a0_Y) VAL=1.44 RISE=1 TD=1e-08
let tfa0 = 1e30
meas tran tfa0 TRIG v(a0_Y) VAL=1.44 FALL=1 TD=1e-08 TARG v(a0_Y) VAL=0.36 FALL=1 TD=1e-08
let vba0 = 1e30
meas tran vba0 FIND v(a0_Y) AT=1.2e-08
let vea0 = 1e30
meas tran vea0 FIND v(a0_Y) AT=1.598e-08
let da1 = 1e30
meas tran da1 TRIG v(a1_A) VAL=0.9 FALL=1 TD=1e-08 TARG v(a1_Y) VAL=0.9 CROSS=1 TD=1e-08
let tra1 = 1e30
meas tran tra1 TRIG v(a1_Y) VAL=0.36 RISE=1 TD=1e-08 TARG v(a1_Y) VAL=1.44 RISE=1 TD=1e-08
let tfa1 = 1e30
meas tran tfa1 TRIG v(a1_Y) VAL=1.44 FALL=1 TD=1e-08 TARG v(a1_Y) VAL=0.36 FALL=1 TD=1e-08
let vba1 = 1e30
meas tran vba1 FIND v(a1_Y) AT=1.2e-08
let vea1 = 1e30
meas tran vea1 FIND v(a1_Y) AT=1.598e-08
let il0_vpb = 1e30
meas tran il0_vpb AVG i(v_l0_vpb) FROM=1.52e-08 TO=1.6e-08
let il0_vpwr = 1e30
meas tran il0_vpwr AVG i(v_l0_vpwr) FROM=1.52e-08 TO=1.6e-08
let il1_vpb = 1e30
meas tran il1_vpb AVG i(v_l1_vpb) FROM=1.52e-08 TO=1.6e-08
let il1_vpwr = 1e30
meas tran il1_vpwr AVG i(v_l1_vpwr) FROM=1.52e-08 TO=1.6e-08
let t_end = time[length(time)-1]
setplot new
set cplot = $curplot
let pt = vector(1)
let da0 = {$tplot}.da0
let tra0 = {$tplot}.tra0
let tfa0 = {$tplot}.tfa0
let vba0 = {$tplot}.vba0
let vea0 = {$tplot}.vea0
let da1 = {$tplot}.da1
let tra1 = {$tplot}.tra1
let tfa1 = {$tplot}.tfa1
let vba1 = {$tplot}.vba1
let vea1 = {$tplot}.vea1
let il0_vpb = {$tplot}.il0_vpb
let il0_vpwr = {$tplot}.il0_vpwr
let il1_vpb = {$tplot}.il1_vpb
let il1_vpwr = {$tplot}.il1_vpwr
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mc_spread_c0.txt pt da0 tra0 tfa0 vba0 vea0 da1 tra1 tfa1 vba1 vea1 il0_vpb il0_vpwr il1_vpb il1_vpwr t_end
setplot $tplot
destroy $cplot
destroy $tplot
* --- configuration 1: mismatch, VDD 0.6 V (MC_PR_SWITCH=0, MC_MM_SWITCH=1)
alterparam js_vdd=0.6
alterparam js_tph=1e-06
* reset re-reads the circuit (same seed, same draws) and reverts temp and options: set again below
reset
set temp=25
option gmin=1e-15
tran 5e-09 4e-06
set tplot = $curplot
* Measurements: pre-set so a failed meas leaves 1e30, never a number
let da0 = 1e30
meas tran da0 TRIG v(a0_A) VAL=0.3 RISE=1 TD=2.5e-06 TARG v(a0_Y) VAL=0.3 CROSS=1 TD=2.5e-06
let tra0 = 1e30
meas tran tra0 TRIG v(a0_Y) VAL=0.12 RISE=1 TD=2.5e-06 TARG v(a0_Y) VAL=0.48 RISE=1 TD=2.5e-06
let tfa0 = 1e30
meas tran tfa0 TRIG v(a0_Y) VAL=0.48 FALL=1 TD=2.5e-06 TARG v(a0_Y) VAL=0.12 FALL=1 TD=2.5e-06
let vba0 = 1e30
meas tran vba0 FIND v(a0_Y) AT=3e-06
let vea0 = 1e30
meas tran vea0 FIND v(a0_Y) AT=3.995e-06
let da1 = 1e30
meas tran da1 TRIG v(a1_A) VAL=0.3 FALL=1 TD=2.5e-06 TARG v(a1_Y) VAL=0.3 CROSS=1 TD=2.5e-06
let tra1 = 1e30
meas tran tra1 TRIG v(a1_Y) VAL=0.12 RISE=1 TD=2.5e-06 TARG v(a1_Y) VAL=0.48 RISE=1 TD=2.5e-06
let tfa1 = 1e30
meas tran tfa1 TRIG v(a1_Y) VAL=0.48 FALL=1 TD=2.5e-06 TARG v(a1_Y) VAL=0.12 FALL=1 TD=2.5e-06
let vba1 = 1e30
meas tran vba1 FIND v(a1_Y) AT=3e-06
let vea1 = 1e30
meas tran vea1 FIND v(a1_Y) AT=3.995e-06
let il0_vpb = 1e30
meas tran il0_vpb AVG i(v_l0_vpb) FROM=3.8e-06 TO=4e-06
let il0_vpwr = 1e30
meas tran il0_vpwr AVG i(v_l0_vpwr) FROM=3.8e-06 TO=4e-06
let il1_vpb = 1e30
meas tran il1_vpb AVG i(v_l1_vpb) FROM=3.8e-06 TO=4e-06
let il1_vpwr = 1e30
meas tran il1_vpwr AVG i(v_l1_vpwr) FROM=3.8e-06 TO=4e-06
let t_end = time[length(time)-1]
setplot new
set cplot = $curplot
let pt = vector(1)
let da0 = {$tplot}.da0
let tra0 = {$tplot}.tra0
let tfa0 = {$tplot}.tfa0
let vba0 = {$tplot}.vba0
let vea0 = {$tplot}.vea0
let da1 = {$tplot}.da1
let tra1 = {$tplot}.tra1
let tfa1 = {$tplot}.tfa1
let vba1 = {$tplot}.vba1
let vea1 = {$tplot}.vea1
let il0_vpb = {$tplot}.il0_vpb
let il0_vpwr = {$tplot}.il0_vpwr
let il1_vpb = {$tplot}.il1_vpb
let il1_vpwr = {$tplot}.il1_vpwr
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mc_spread_c1.txt pt da0 tra0 tfa0 vba0 vea0 da1 tra1 tfa1 vba1 vea1 il0_vpb il0_vpwr il1_vpb il1_vpwr t_end
setplot $tplot
destroy $cplot
destroy $tplot
* --- configuration 2: global, VDD 0.6 V (MC_PR_SWITCH=1, MC_MM_SWITCH=0)
alterparam MC_PR_SWITCH=1
alterparam MC_MM_SWITCH=0
* reset re-reads the circuit (same seed, same draws) and reverts temp and options: set again below
reset
set temp=25
option gmin=1e-15
tran 5e-09 4e-06
set tplot = $curplot
* Measurements: pre-set so a failed meas leaves 1e30, never a number
let da0 = 1e30
meas tran da0 TRIG v(a0_A) VAL=0.3 RISE=1 TD=2.5e-06 TARG v(a0_Y) VAL=0.3 CROSS=1 TD=2.5e-06
let tra0 = 1e30
meas tran tra0 TRIG v(a0_Y) VAL=0.12 RISE=1 TD=2.5e-06 TARG v(a0_Y) VAL=0.48 RISE=1 TD=2.5e-06
let tfa0 = 1e30
meas tran tfa0 TRIG v(a0_Y) VAL=0.48 FALL=1 TD=2.5e-06 TARG v(a0_Y) VAL=0.12 FALL=1 TD=2.5e-06
let vba0 = 1e30
meas tran vba0 FIND v(a0_Y) AT=3e-06
let vea0 = 1e30
meas tran vea0 FIND v(a0_Y) AT=3.995e-06
let da1 = 1e30
meas tran da1 TRIG v(a1_A) VAL=0.3 FALL=1 TD=2.5e-06 TARG v(a1_Y) VAL=0.3 CROSS=1 TD=2.5e-06
let tra1 = 1e30
meas tran tra1 TRIG v(a1_Y) VAL=0.12 RISE=1 TD=2.5e-06 TARG v(a1_Y) VAL=0.48 RISE=1 TD=2.5e-06
let tfa1 = 1e30
meas tran tfa1 TRIG v(a1_Y) VAL=0.48 FALL=1 TD=2.5e-06 TARG v(a1_Y) VAL=0.12 FALL=1 TD=2.5e-06
let vba1 = 1e30
meas tran vba1 FIND v(a1_Y) AT=3e-06
let vea1 = 1e30
meas tran vea1 FIND v(a1_Y) AT=3.995e-06
let il0_vpb = 1e30
meas tran il0_vpb AVG i(v_l0_vpb) FROM=3.8e-06 TO=4e-06
let il0_vpwr = 1e30
meas tran il0_vpwr AVG i(v_l0_vpwr) FROM=3.8e-06 TO=4e-06
let il1_vpb = 1e30
meas tran il1_vpb AVG i(v_l1_vpb) FROM=3.8e-06 TO=4e-06
let il1_vpwr = 1e30
meas tran il1_vpwr AVG i(v_l1_vpwr) FROM=3.8e-06 TO=4e-06
let t_end = time[length(time)-1]
setplot new
set cplot = $curplot
let pt = vector(1)
let da0 = {$tplot}.da0
let tra0 = {$tplot}.tra0
let tfa0 = {$tplot}.tfa0
let vba0 = {$tplot}.vba0
let vea0 = {$tplot}.vea0
let da1 = {$tplot}.da1
let tra1 = {$tplot}.tra1
let tfa1 = {$tplot}.tfa1
let vba1 = {$tplot}.vba1
let vea1 = {$tplot}.vea1
let il0_vpb = {$tplot}.il0_vpb
let il0_vpwr = {$tplot}.il0_vpwr
let il1_vpb = {$tplot}.il1_vpb
let il1_vpwr = {$tplot}.il1_vpwr
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mc_spread_c2.txt pt da0 tra0 tfa0 vba0 vea0 da1 tra1 tfa1 vba1 vea1 il0_vpb il0_vpwr il1_vpb il1_vpwr t_end
setplot $tplot
destroy $cplot
destroy $tplot
* --- configuration 3: global, VDD 1.8 V (MC_PR_SWITCH=1, MC_MM_SWITCH=0)
alterparam js_vdd=1.8
alterparam js_tph=4e-09
* reset re-reads the circuit (same seed, same draws) and reverts temp and options: set again below
reset
set temp=25
option gmin=1e-15
tran 2e-11 1.6e-08
set tplot = $curplot
* Measurements: pre-set so a failed meas leaves 1e30, never a number
let da0 = 1e30
meas tran da0 TRIG v(a0_A) VAL=0.9 RISE=1 TD=1e-08 TARG v(a0_Y) VAL=0.9 CROSS=1 TD=1e-08
let tra0 = 1e30
meas tran tra0 TRIG v(a0_Y) VAL=0.36 RISE=1 TD=1e-08 TARG v(a0_Y) VAL=1.44 RISE=1 TD=1e-08
let tfa0 = 1e30
meas tran tfa0 TRIG v(a0_Y) VAL=1.44 FALL=1 TD=1e-08 TARG v(a0_Y) VAL=0.36 FALL=1 TD=1e-08
let vba0 = 1e30
meas tran vba0 FIND v(a0_Y) AT=1.2e-08
let vea0 = 1e30
meas tran vea0 FIND v(a0_Y) AT=1.598e-08
let da1 = 1e30
meas tran da1 TRIG v(a1_A) VAL=0.9 FALL=1 TD=1e-08 TARG v(a1_Y) VAL=0.9 CROSS=1 TD=1e-08
let tra1 = 1e30
meas tran tra1 TRIG v(a1_Y) VAL=0.36 RISE=1 TD=1e-08 TARG v(a1_Y) VAL=1.44 RISE=1 TD=1e-08
let tfa1 = 1e30
meas tran tfa1 TRIG v(a1_Y) VAL=1.44 FALL=1 TD=1e-08 TARG v(a1_Y) VAL=0.36 FALL=1 TD=1e-08
let vba1 = 1e30
meas tran vba1 FIND v(a1_Y) AT=1.2e-08
let vea1 = 1e30
meas tran vea1 FIND v(a1_Y) AT=1.598e-08
let il0_vpb = 1e30
meas tran il0_vpb AVG i(v_l0_vpb) FROM=1.52e-08 TO=1.6e-08
let il0_vpwr = 1e30
meas tran il0_vpwr AVG i(v_l0_vpwr) FROM=1.52e-08 TO=1.6e-08
let il1_vpb = 1e30
meas tran il1_vpb AVG i(v_l1_vpb) FROM=1.52e-08 TO=1.6e-08
let il1_vpwr = 1e30
meas tran il1_vpwr AVG i(v_l1_vpwr) FROM=1.52e-08 TO=1.6e-08
let t_end = time[length(time)-1]
setplot new
set cplot = $curplot
let pt = vector(1)
let da0 = {$tplot}.da0
let tra0 = {$tplot}.tra0
let tfa0 = {$tplot}.tfa0
let vba0 = {$tplot}.vba0
let vea0 = {$tplot}.vea0
let da1 = {$tplot}.da1
let tra1 = {$tplot}.tra1
let tfa1 = {$tplot}.tfa1
let vba1 = {$tplot}.vba1
let vea1 = {$tplot}.vea1
let il0_vpb = {$tplot}.il0_vpb
let il0_vpwr = {$tplot}.il0_vpwr
let il1_vpb = {$tplot}.il1_vpb
let il1_vpwr = {$tplot}.il1_vpwr
let t_end = {$tplot}.t_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mc_spread_c3.txt pt da0 tra0 tfa0 vba0 vea0 da1 tra1 tfa1 vba1 vea1 il0_vpb il0_vpwr il1_vpb il1_vpwr t_end
setplot $tplot
destroy $cplot
destroy $tplot
echo JOULESCALE_DECK_DONE
quit
.endc
.end
