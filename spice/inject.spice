* inject: the injection resistors of shaft-trip's test DAC, R_inj in series with each amplifier
* input (inp_plate -> inp, inn_plate -> inn). tdac drives a source and a matched sink of the
* code current across each R_inj, so the equivalent Hall voltage 2*N*I_LSB*R_inj develops here.
*
* R_inj = 992 Ohm a side: 2 * 1.5625 nA * 992 Ohm = 3.1 uV per LSB (0.1 mT-equivalent).
* Why 1 kOhm (the top of the 300 Ohm - 1 kOhm range): the plate's share of the injected voltage
* is dI/I x 5 kOhm / (2 R_inj), so 1 kOhm allows the most source-sink imbalance (dI/I 2 % for
* 5 %); its noise (2 x 992 Ohm, 5.7 nV/rtHz) is inside the 2-6 nV/rtHz of the noise budget.
*
* Why res_generic_po: test trip - magnetic trip = B_OP x (relative deviation of R_inj / S_I),
* with I_LSB a ratio of IREF. The plate's S_I drifts +800 ppm/K from 27 C; res_generic_po drifts
* +0.89e-3/K (tnom 27 C), so R_inj / S_I moves only ~+90 ppm/K: +0.8 % at 120 C, -0.6 % at
* -40 C. res_high_po (+0.51e-3/K) would move -290 ppm/K: -2.7 % at 120 C, +1.9 % at -40 C.
* The process spread is alike for both (sheet +15/-13 % against res_high_po's +14/-15 %), so the
* temperature match decides. generic poly has no body pin in the kit model (vss unused but for
* the wire load).
* Size: w = 2 um, l = 40.0 um (48.2 ohm/sq, effective width 1.944 um in the kit model: 992 Ohm); mismatch 0.12/sqrt(w l) = 1.3 % a side,
* which only scales the LSB (the two sides average), never the linearity.
.subckt inject vss inp_plate inn_plate inp inn
XRP inp_plate inp sky130_fd_pr__res_generic_po w=2 l=40.0
XRN inn_plate inn sky130_fd_pr__res_generic_po w=2 l=40.0
* wire load (estimate)
CW1 inp_plate vss 5f
CW2 inn_plate vss 5f
CW3 inp vss 5f
CW4 inn vss 5f
.ends inject
