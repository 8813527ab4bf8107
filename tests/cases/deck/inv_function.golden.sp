* joulescale-datasheets function deck
* cell test_inv: every ordered pair of input vectors (u then v), each held
* 2e-09 s; every output is read at the end of each v.  A level that
* depends on u reveals a state-holding output.

* Models and cell
.lib "MODELS/sky130.lib.spice" tt
.option scale=1e-6
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Supplies
V_VGND VGND 0 0
V_VNB VNB 0 0
V_VPB VPB 0 1.8
V_VPWR VPWR 0 1.8

* Stimulus
V_A A 0 PWL(0 0 6e-09 0 6.02e-09 1.8 1e-08 1.8 1.002e-08 0 1.2e-08 0 1.202e-08 1.8)

* Device under test
XDUT A VGND VNB VPB VPWR Y test_inv

* Load
C_Y Y 0 2e-15

.control
set temp=25
option gmin=1e-15
tran 1e-11 1.6e-08
set tplot = $curplot
* Measurements
let s_Y_0 = 1e30
meas tran s_Y_0 FIND v(Y) AT=3.9e-09
let s_Y_1 = 1e30
meas tran s_Y_1 FIND v(Y) AT=7.9e-09
let s_Y_2 = 1e30
meas tran s_Y_2 FIND v(Y) AT=1.19e-08
let s_Y_3 = 1e30
meas tran s_Y_3 FIND v(Y) AT=1.59e-08
setplot new
set resplot = $curplot
let pair_index = vector(4)
let lv_Y = vector(4)*0
let lv_Y[0] = {$tplot}.s_Y_0
let lv_Y[1] = {$tplot}.s_Y_1
let lv_Y[2] = {$tplot}.s_Y_2
let lv_Y[3] = {$tplot}.s_Y_3
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata function.txt pair_index lv_Y
echo JOULESCALE_DECK_DONE
quit
.endc
.end
