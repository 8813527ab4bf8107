* Hand-written test netlist: continuation lines, comments, case, suffixes.
.option scale=1e-6

.SUBCKT test_cont_nand A
+ B VGND VNB
* a comment between the pin continuation lines
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w = 1.0 l=150m $ inline comment
X2 VGND B a_113_47#
* comment inside a continued card
+ VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
M3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XR0 VGND Y sky130_fd_pr__res_generic_po w=480000u l=45000u
.Ends test_cont_nand

.subckt test_other A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=1u
.ends
