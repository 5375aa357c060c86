* ina block bench: bias_cgm + ina, plate-like sources, demodulator load
* Source: common mode 0.3 V through 5 kOhm a side (noiseless here, so noise_nv is the
* amplifier's own input noise). Load on each output: the demodulator's 10 pF MIM (bottom plate on
* the ina output), its top plate held at 0.3 V through 2 kOhm (clamp switch and threshold
* network, clamp phase) or floating with 0.4 pF to ground (evaluate phase).
* Figures: gain (dc slope at 0 V differential input), gain_5mv (dc slope at +5 mV),
* f3db_khz (clamp phase, top plates held), f3db_float_khz (evaluate phase), noise_nv
* (input-referred at 50 kHz, nV/rtHz, top plates held), idd_ua (ina + bias_cgm), outcm_v (ina output
* common mode).
.include ../spice/bias_cgm.spice
.include ../spice/ina.spice
vdd vdd 0 {vdd}
* supply meters: bias cell and amplifier apart
vmb vdd vddb 0
vma vdd vdda 0
xbias vddb 0 vbn vbp bias_cgm
xina vdda 0 inp inn outp outn vbp ina
* plate-like source: differential input vin between sp and cm
vcm cm 0 0.3
vin sp cm dc 0 ac 1
rsp sp inp 5k noisy=0
rsn cm inn 5k noisy=0
* demodulator load: C1, C2 10 pF MIM (c0 = top plate a/b, c1 = bottom plate on the ina output)
xc1 a outp sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xc2 b outn sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
cpa a 0 0.4p
cpb b 0 0.4p
vhold hold 0 0.3
rha a hold 2k noisy=0
rhb b hold 2k noisy=0
.control
* figures from vectors only (no .meas lines, which would print extra name = value lines)
op
let idd = (i(vmb) + i(vma)) * 1e6
let ocm = (v(outp) + v(outn)) / 2
echo "idd_ua = $&idd"
echo "outcm_v = $&ocm"
* dc sweep -6 mV..+6 mV in 0.5 mV steps: index 10 = -1 mV, 14 = +1 mV, 20 = +4 mV, 24 = +6 mV
dc vin -6m 6m 0.5m
let vd = v(outp) - v(outn)
let g0 = (vd[14] - vd[10]) / 2m
let g5 = (vd[24] - vd[20]) / 2m
echo "gain = $&g0"
echo "gain_5mv = $&g5"
* -3 dB point: first sample below 1/sqrt(2) of the 1 kHz gain, interpolated in log f
* (an index out of range, i.e. no crossing, is an error and voids the run)
ac dec 40 1k 100meg
let hm = mag(v(outp) - v(outn))
let fr = real(frequency)
let ht = hm[0] / sqrt(2)
let k = length(hm) - mean(hm lt ht) * length(hm)
let f3k = fr[k-1] * (fr[k] / fr[k-1]) ^ ((hm[k-1] - ht) / (hm[k-1] - hm[k])) / 1000
echo "f3db_khz = $&f3k"
noise v(outp,outn) vin lin 3 40k 60k
setplot noise1
let nnv = inoise_spectrum[1] * 1e9
echo "noise_nv = $&nnv"
* evaluate phase: top plates floating (0.4 pF each to ground)
alter rha=1e12
alter rhb=1e12
ac dec 40 1k 100meg
let hm = mag(v(outp) - v(outn))
let fr = real(frequency)
let ht = hm[0] / sqrt(2)
let k = length(hm) - mean(hm lt ht) * length(hm)
let f3fk = fr[k-1] * (fr[k] / fr[k-1]) ^ ((hm[k-1] - ht) / (hm[k-1] - hm[k])) / 1000
echo "f3db_float_khz = $&f3fk"
.endc
.end
