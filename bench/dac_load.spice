* test DAC with inject, loaded as the chain loads them: bias_plate, the spinning matrix and the
* plate at 0 mT (ph90 = ph0b), the core with its clamp closed; ammeters on the DAC's outputs
.include ../spice/tdac.spice
.include ../spice/inject.spice
.include ../spice/bias_plate.spice
.include ../spice/spin.spice
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
.include models/hall_plate.spice

XBP vddb 0 iref iplate ith idac bias_plate
XSP vddb 0 ph0 ph0b ph0b ph0 iplate pa pb pc pd inp_plate inn_plate spin
XPL pa pb pc pd bmt hall_plate
VBMT bmt 0 0

XDAC vdd 0 idac ten sgn ph0 ph0b d5 d4 d3 d2 d1 d0 dinp dinpp dinn dinnp tdac
VMP dinp inp 0
VMPP dinpp inp_plate 0
VMN dinn inn 0
VMNP dinnp inn_plate 0
XINJ 0 inp_plate inn_plate inp inn inject

XCGM vddb 0 vbn vbp bias_cgm
XCORE vddb 0 inp inn vbp vddb vddb 0 ith outp outn da db core
