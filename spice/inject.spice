* injection resistors of the test DAC
.subckt inject vss inp_plate inn_plate inp inn

* R_inj 992 Ohm a side (w = 2 um is 1.944 um in the kit model), 3.1 uV per LSB
* res_generic_po tracks the plate's +800 ppm/K within ~90 ppm/K, where res_high_po would leave
* -290 ppm/K in the test trip. It has no body pin, so vss serves the wire loads alone.
XRP inp_plate inp sky130_fd_pr__res_generic_po w=2 l=40.0
XRN inn_plate inn sky130_fd_pr__res_generic_po w=2 l=40.0

* wire load (estimate)
CW1 inp_plate vss 5f
CW2 inn_plate vss 5f
CW3 inp vss 5f
CW4 inn vss 5f
.ends inject
