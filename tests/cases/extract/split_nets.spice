* inverter in the form extresist leaves: net Y split into Y, Y.n0 and Y.t0
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 Y Y.n0 20.5
R1 Y.n0 Y.t0 30
R2 Y.n0 Y.t1 30
R3 A A.t0 100
R4 A A.t1 100
C0 Y VGND 0.5f
C1 Y.n0 VNB 0.25f
C2 Y.t0 A 1.5f
C3 A.t1 VPWR 0.01p
.ends
