preamp input capacitance of a and b, each driven alone at 100 kHz
.include ../spice/bias_cgm.spice
.include ../spice/preamp.spice

vdd vdd 0 {vdd}

* two copies, each with its own bias cell: a driven in the first, b in the second
* outputs: 5 fF each for the StrongARM's input, small beside the 1 pF output capacitors
xcgm1 vdd 0 vbn1 vbp1 bias_cgm
va1 a1 0 dc 0.3 ac 1
vb1 b1 0 dc 0.3
xpa vdd 0 a1 b1 vbp1 ap1 bp1 preamp
cap1 ap1 0 5f
cbp1 bp1 0 5f

xcgm2 vdd 0 vbn2 vbp2 bias_cgm
va2 a2 0 dc 0.3
vb2 b2 0 dc 0.3 ac 1
xpb vdd 0 a2 b2 vbp2 ap2 bp2 preamp
cap2 ap2 0 5f
cbp2 bp2 0 5f

.control

* differential gain at 1 kHz, below the output pole
* a copy whose bias cell did not start has no gain and no channel under its gates, so the
* capacitances below would mean nothing
ac lin 1 1k 1k
let gain_a = real(v(ap1) - v(bp1))
let gain_b = real(v(bp2) - v(ap2))
if gain_a lt 2 or gain_b lt 2
  echo "drawn_preamp: gain below 2, a bias cell did not start"
  quit 1
end
echo "preamp_gain = $&gain_a"

* input capacitance
ac lin 1 100k 100k
let w = 2 * pi * real(frequency)
let cin_a = 1e15 * imag(-i(va1)) / w
let cin_b = 1e15 * imag(-i(vb2)) / w
let cin_asym = cin_a - cin_b
echo "cin_a_ff = $&cin_a"
echo "cin_b_ff = $&cin_b"
echo "cin_asym_ff = $&cin_asym"
.endc
.end
