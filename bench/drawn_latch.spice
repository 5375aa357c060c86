drawn_latch: dynamic offset of the latch alone, fed from the preamplifier's output impedance
.include ../spice/latch.spice

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear

vdd vdd 0 {vdd}

* preamplifier outputs: 231 kOhm with 1 pF, V_d split about 0.45 V
vsa sa 0 0.45
vsb sb 0 0.45
ra sa a 231k
rb sb b 231k
ca a 0 1p
cb b 0 1p

* strobe rises at 2 us, after the reset's release at 1 us
vst sts 0 pulse(0 {vdd} 2u 2n 2n 5u 10u)
rst sts strobe 1k
vrst rstb_s 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rstb_s rstb 1k

xdut vdd 0 a b strobe rstb q qb latch
cq q 0 5f
cqb qb 0 5f

.save vdd a b strobe q qb
.control

* two bracket ends, then a bisection on V_d = V(a) - V(b)
* q is read 1 us after the strobe, so that a decision slowed near the threshold still counts.
set lo = -2e-3
set hi = 2e-3
set dlo = 9
set dhi = 9
set k = 0
repeat 16
  if $k = 0
    let vtry = $lo
  else
    if $k = 1
      let vtry = $hi
    else
      let vtry = ($lo + $hi)/2
    end
  end
  set vtry = "$&vtry"
  let half = $vtry/2
  alter vsa dc = 0.45 + half
  alter vsb dc = 0.45 - half
  tran 1n 3u 0 1n
  let decision = v(q)[length(time) - 1] gt v(vdd)[0]/2
  if $k = 0
    set dlo = "$&decision"
  else
    if $k = 1
      set dhi = "$&decision"
    else
      if decision
        set hi = "$vtry"
      else
        set lo = "$vtry"
      end
    end
  end
  let next = $k + 1
  set k = "$&next"
end

* a bracket that does not flip prints 1000
let offset = 1000
if $dlo = 0
  if $dhi = 1
    let offset = 1e3*($lo + $hi)/2
  end
end
echo "offset_mv = $&offset"
.endc
.end
