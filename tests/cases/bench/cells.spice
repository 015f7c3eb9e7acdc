* Linear stand-in for a buffer, in the kit's port order. The output is pulled
* up through 10 kohm and down through 20 kohm, and the input carries 8 fF to
* VGND and 4 fF to VPWR.
.subckt test_buffer A VGND VNB VPB VPWR X
bdrive X VGND i = (v(X, VGND) - v(A, VGND)) / ((v(A, VGND) > v(X, VGND)) ? 10e3 : 20e3)
cground A VGND 8f
cpower A VPWR 4f
.ends
