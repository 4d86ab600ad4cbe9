ser: 8:1 serialiser carrying PRBS7 at 12.8 Gb/s
* ---------------------------------------------------------------------------
* ser.sp             Serialiser tree with PRBS7 data
* ---------------------------------------------------------------------------

.include cells/ser8.sp

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vvdd  vdd  0  {vdd}

* ---------------------------------------------------------------------------
* Bench clocks, edge-aligned at their sources
* ---------------------------------------------------------------------------
Vck1g6  ck1g6_src  0  pwl(0p {vdd}  300p {vdd}  325p 0  612.5p 0  637.5p {vdd}  925p {vdd})  r=300p
Vck3g2  ck3g2_src  0  pwl(0p {vdd}  143.75p {vdd}  168.75p 0  300p 0  325p {vdd}  456.25p {vdd})  r=143.75p
Vck6g4  ck6g4_src  0  pwl(0p {vdd}  65.625p {vdd}  90.625p 0  143.75p 0  168.75p {vdd}  221.875p {vdd})  r=65.625p

Rck1g6  ck1g6_src  ck1g6  100
Rck3g2  ck3g2_src  ck3g2  100
Rck6g4  ck6g4_src  ck6g4  100

* ---------------------------------------------------------------------------
* PRBS7 data, bit 8k+i on d<i> in cycle k
* ---------------------------------------------------------------------------
* Each word changes on the rising edge of ck1g6 at its source, as the 16:8
* stage launches it.
Vd0  d0_src  0  pwl(0p 0  1862.5p 0  1887.5p {vdd}  2487.5p {vdd}
+     2512.5p 0  3112.5p 0  3137.5p {vdd}  3737.5p {vdd}
+     3762.5p 0)
Vd1  d1_src  0  pwl(0p 0  1862.5p 0  1887.5p {vdd}  2487.5p {vdd}
+     2512.5p 0  3112.5p 0  3137.5p {vdd}  4362.5p {vdd}
+     4387.5p 0)
Vd2  d2_src  0  pwl(0p 0  1237.5p 0  1262.5p {vdd}  4362.5p {vdd}
+     4387.5p 0)
Vd3  d3_src  0  pwl(0p 0  1862.5p 0  1887.5p {vdd}  2487.5p {vdd}
+     2512.5p 0  3737.5p 0  3762.5p {vdd}  4362.5p {vdd}
+     4387.5p 0)
Vd4  d4_src  0  pwl(0p 0  612.5p 0  637.5p {vdd}  1862.5p {vdd}
+     1887.5p 0  2487.5p 0  2512.5p {vdd})
Vd5  d5_src  0  pwl(0p 0  612.5p 0  637.5p {vdd}  1237.5p {vdd}
+     1262.5p 0  2487.5p 0  2512.5p {vdd}  3112.5p {vdd}
+     3137.5p 0  3737.5p 0  3762.5p {vdd})
Vd6  d6_src  0  pwl(0p {vdd}  612.5p {vdd}  637.5p 0  1862.5p 0
+     1887.5p {vdd}  2487.5p {vdd}  2512.5p 0  3112.5p 0
+     3137.5p {vdd}  3737.5p {vdd}  3762.5p 0  4362.5p 0
+     4387.5p {vdd})
Vd7  d7_src  0  pwl(0p 0  3737.5p 0  3762.5p {vdd}  4362.5p {vdd}
+     4387.5p 0)

Rd0  d0_src  d0  100
Rd1  d1_src  d1  100
Rd2  d2_src  d2  100
Rd3  d3_src  d3  100
Rd4  d4_src  d4  100
Rd5  d5_src  d5  100
Rd6  d6_src  d6  100
Rd7  d7_src  d7  100

* ---------------------------------------------------------------------------
* Input wires
* ---------------------------------------------------------------------------
Cw_d0     d0     0  {0.15f*cfac}
Cw_d1     d1     0  {0.15f*cfac}
Cw_d2     d2     0  {0.15f*cfac}
Cw_d3     d3     0  {0.15f*cfac}
Cw_d4     d4     0  {0.15f*cfac}
Cw_d5     d5     0  {0.15f*cfac}
Cw_d6     d6     0  {0.15f*cfac}
Cw_d7     d7     0  {0.15f*cfac}
Cw_ck1g6  ck1g6  0  {0.15f*cfac}
Cw_ck3g2  ck3g2  0  {0.15f*cfac}
Cw_ck6g4  ck6g4  0  {0.15f*cfac}

* ---------------------------------------------------------------------------
* Serialiser and its load
* ---------------------------------------------------------------------------
Xser  d0 d1 d2 d3 d4 d5 d6 d7  ck1g6 ck3g2 ck6g4  q qb  vdd 0  ser8

* Predriver d and db inputs, 1.5 fF each until that cell is measured. The
* 0.15 fF wires of q and qb sit inside ser_mux2_hr.
Cload_q   q   0  1.5f
Cload_qb  qb  0  1.5f

.control
tran 1p 5645.94p

* ---------------------------------------------------------------------------
* Expected serial order
* ---------------------------------------------------------------------------
* The UI of serial bit n opens at the ck6g4 source edge (n + 7) UI, plus
* tcq. The first word fills the tree and is not checked. Crossings are
* counted from (first + 8) UI, which holds while tcq lies within one UI.
let ui = 78.125e-12
let vmid = mean(v(vdd))/2
let first = 8
compose expect values 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0
+ 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let nbits = length(expect)

let edges = vector(nbits)
let count = 0
let n = 1
while n < nbits
  if expect[n] ne expect[n-1]
    let edges[count] = n
    let count = count + 1
  end
  let n = n + 1
end

* ---------------------------------------------------------------------------
* q crossings against the ck6g4 source edges
* ---------------------------------------------------------------------------
let start = (first + 8)*ui
let crossing = vector(count)
let delay = vector(count)
let j = 0
while j < count
  let k = j + 1
  meas tran tcross when v(q)=$&vmid cross=$&k td=$&start > /dev/null
  let crossing[j] = tcross
  let delay[j] = tcross - (first + edges[j] + 7)*ui
  let j = j + 1
end

let sum_even = 0
let count_even = 0
let sum_odd = 0
let count_odd = 0
let gap = vector(count - 1)
let j = 0
while j < count
  let bit = first + edges[j]
  if bit - 2*floor(bit/2) eq 0
    let sum_even = sum_even + delay[j]
    let count_even = count_even + 1
  else
    let sum_odd = sum_odd + delay[j]
    let count_odd = count_odd + 1
  end
  if j > 0
    let gap[j-1] = crossing[j] - crossing[j-1]
  end
  let j = j + 1
end
let tcq = (sum_even + sum_odd)/count

* ---------------------------------------------------------------------------
* Bits at the UI centres
* ---------------------------------------------------------------------------
let errors = 0
let n = 0
while n < nbits
  let tsample = (first + n + 7.5)*ui + tcq
  meas tran vq find v(q) at=$&tsample > /dev/null
  if (vq gt vmid) ne expect[n]
    let errors = errors + 1
  end
  let n = n + 1
end

meas tran iavg avg i(vvdd) from=1250p to=4375p > /dev/null

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* tcq_ps          mean delay from the ck6g4 source edge to the q crossing
* dcd_ps          mean even UI (d0 d2 d4 d6) less mean odd UI, magnitude
* ui_min_ps       shortest interval between q crossings
* bit_errors_ser  bits of q at the UI centres against the PRBS7 order
* bits_ser        bits compared
* idd_ua          mean vdd current over five ck1g6 cycles
let tcq_ps = tcq*1e12
let dcd_ps = abs(sum_even/count_even - sum_odd/count_odd)*2e12
let ui_min_ps = vecmin(gap)*1e12
let bit_errors_ser = errors
let bits_ser = nbits
let idd_ua = -iavg*1e6
print tcq_ps dcd_ps ui_min_ps bit_errors_ser bits_ser idd_ua
.endc

.end
