* cells for the netlist tests, not the kit's
.subckt cell_inv A VGND VPWR Y
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cell_dff CLK D VGND VPWR Q QN
XN Q D VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt cell_tap VGND VPWR
.ends

.subckt cell_unused A Y
.ends
