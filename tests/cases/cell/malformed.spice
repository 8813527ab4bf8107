* Hand-written test netlist: broken cards.
.subckt bad_width A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4x2u l=150000u
.ends
.subckt no_length A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u
.ends
.subckt short_mos A Y VGND
M0 Y A VGND nfet
.ends
.subckt no_ends A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
