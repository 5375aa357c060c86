* ina block bench: bias_cgm + core, plate-like sources, the preamplifier's input as load
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
vdd vdd 0 {vdd}

* supply meters, bias cell and core apart
vmb vdd vddb 0
vma vdd vdda 0
xbias vddb 0 vbn vbp bias_cgm
xina vdda 0 inp inn vbp clamp vdda 0 ith outp outn a b core

* plate-like source, 0.3 V common mode
* noiseless, so noise_nv is the amplifier's own input noise
vcm cm 0 0.3
vin sp cm dc 0 ac 1
rsp sp inp 5k noisy=0
rsn cm inn 5k noisy=0

* clamp closed (clamp phase) until the alter below opens it (evaluate phase); state high
vclamp clamp 0 {vdd}
iith 0 ith 10u
* preamplifier input and wiring
cpa a 0 0.4p
cpb b 0 0.4p
* dc path for the floating top plates once the clamp opens
vhold hold 0 0.3
rha a hold 1e12 noisy=0
rhb b hold 1e12 noisy=0

.control
* figures from vectors only, since .meas lines print extra name = value lines
op
let idd = (i(vmb) + i(vma)) * 1e6
let ocm = (v(outp) + v(outn)) / 2
echo "idd_ua = $&idd"
echo "outcm_v = $&ocm"

* dc gain, index i is -6 + 0.5 i mV
dc vin -6m 6m 0.5m
let vd = v(outp) - v(outn)
let g0 = (vd[14] - vd[10]) / 2m
let g5 = (vd[24] - vd[20]) / 2m
echo "gain = $&g0"
echo "gain_5mv = $&g5"

* linearity, slopes over +-0.5 mV at -2.5, 0 and +2.5 mV
let slope_neg = (vd[8] - vd[6]) / 1m
let slope_zero = (vd[13] - vd[11]) / 1m
let slope_pos = (vd[18] - vd[16]) / 1m
let dev_neg = abs(slope_neg / slope_zero - 1)
let dev_pos = abs(slope_pos / slope_zero - 1)
let gain_dev = 100 * (dev_neg + dev_pos + abs(dev_neg - dev_pos)) / 2
echo "gain_dev_pct = $&gain_dev"

* -3 dB point against the 1 kHz gain, interpolated in log f
* An index out of range (no crossing) is an error and voids the run.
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

* evaluate phase, top plates floating
alter vclamp dc=0
ac dec 40 1k 100meg
let hm = mag(v(outp) - v(outn))
let fr = real(frequency)
let ht = hm[0] / sqrt(2)
let k = length(hm) - mean(hm lt ht) * length(hm)
let f3fk = fr[k-1] * (fr[k] / fr[k-1]) ^ ((hm[k-1] - ht) / (hm[k-1] - hm[k])) / 1000
echo "f3db_float_khz = $&f3fk"
.endc
.end
