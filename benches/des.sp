des bench: PRBS7 slicer streams to 1.6 GHz words in every divider start state
* ---------------------------------------------------------------------------
* des.sp             Deserialiser bit order and stage margins
* ---------------------------------------------------------------------------

.include cells/des.sp

.param slicer_ps  = 30
.param fast_state = 0
.param slow_state = 0

* ---------------------------------------------------------------------------
* Supply and clocks
* ---------------------------------------------------------------------------
* clk_e rises through half supply at 100 ps and every 156.25 ps after, and
* clk_o is its complement. The 25 ps ramps give 15 ps from 20 to 80%.

Vvdd    vdd        0      {vdd}

Vclk_e  clk_e_src  0      PWL(0 0  87.5p 0  112.5p {vdd}  165.625p {vdd}  190.625p 0  243.75p 0) r=87.5p
Rclk_e  clk_e_src  clk_e  100
Vclk_o  clk_o_src  0      PWL(0 {vdd}  87.5p {vdd}  112.5p 0  165.625p 0  190.625p {vdd}  243.75p {vdd}) r=87.5p
Rclk_o  clk_o_src  clk_o  100

* ---------------------------------------------------------------------------
* Slicer outputs
* ---------------------------------------------------------------------------
* Serial bit n of a PRBS7 sequence is sampled at 100 ps + n UI, even bits by
* the clk_e slicer and odd bits by the clk_o slicer. Each output crosses half
* supply slicer_ps after its clock edge and holds for one clock period.

Vse     se_src     0      PWL(
+ 0p {vdd}  712.5p {vdd}  737.5p 0  1650p 0  1675p {vdd}  1806.25p {vdd}
+ 1831.25p 0  2587.5p 0  2612.5p {vdd}  2900p {vdd}  2925p 0  3525p 0
+ 3550p {vdd}  3681.25p {vdd}  3706.25p 0  3837.5p 0  3862.5p {vdd}  3993.75p {vdd}
+ 4018.75p 0  4462.5p 0  4487.5p {vdd}  5087.5p {vdd}  5112.5p 0  5400p 0
+ 5425p {vdd}  5556.25p {vdd}  5581.25p 0  6025p 0  6050p {vdd}  6181.25p {vdd}
+ 6206.25p 0  6337.5p 0  6362.5p {vdd}  6650p {vdd}  6675p 0  6962.5p 0
+ 6987.5p {vdd}  7431.25p {vdd}  7456.25p 0
+ ) td={slicer_ps*1e-12}
Rse     se_src     se     100

Vso     so_src     0      PWL(
+ 0p {vdd}  634.375p {vdd}  659.375p 0  1103.125p 0  1128.125p {vdd}  1259.375p {vdd}
+ 1284.375p 0  1571.875p 0  1596.875p {vdd}  1728.125p {vdd}  1753.125p 0  2040.625p 0
+ 2065.625p {vdd}  2353.125p {vdd}  2378.125p 0  2509.375p 0  2534.375p {vdd}  2821.875p {vdd}
+ 2846.875p 0  2978.125p 0  3003.125p {vdd}  3134.375p {vdd}  3159.375p 0  3290.625p 0
+ 3315.625p {vdd}  3603.125p {vdd}  3628.125p 0  3759.375p 0  3784.375p {vdd}  4384.375p {vdd}
+ 4409.375p 0  4540.625p 0  4565.625p {vdd}  4853.125p {vdd}  4878.125p 0  5321.875p 0
+ 5346.875p {vdd}  5634.375p {vdd}  5659.375p 0  5790.625p 0  5815.625p {vdd}  5946.875p {vdd}
+ 5971.875p 0  6259.375p 0  6284.375p {vdd}  6415.625p {vdd}  6440.625p 0  6571.875p 0
+ 6596.875p {vdd}  7040.625p {vdd}  7065.625p 0  7196.875p 0  7221.875p {vdd}
+ ) td={slicer_ps*1e-12}
Rso     so_src     so     100

* ---------------------------------------------------------------------------
* Deserialiser and its loads
* ---------------------------------------------------------------------------
* Each output feeds one data pin of the logic's first flip-flop rank
* (0.56 fF in the kit's typical library) and 0.5 fF of wire. rck feeds eight
* clock pins of that rank (0.47 fF each) and 2 fF of wire.

Xdes    se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd 0  des

Cq0     q0         0      {1.06f*cfac}
Cq1     q1         0      {1.06f*cfac}
Cq2     q2         0      {1.06f*cfac}
Cq3     q3         0      {1.06f*cfac}
Cq4     q4         0      {1.06f*cfac}
Cq5     q5         0      {1.06f*cfac}
Cq6     q6         0      {1.06f*cfac}
Cq7     q7         0      {1.06f*cfac}
Crck    rck        0      {5.76f*cfac}

* ---------------------------------------------------------------------------
* Divider start state
* ---------------------------------------------------------------------------
* The dividers have no reset. Each state sets the storage nodes of both
* latches of a divider to agree with whichever latch is transparent at t = 0
* (clk_e is low, and ck3_m follows the fast divider's master). The run starts
* from these values with no operating point (uic), because the operating
* point with the divider nodes held fails to converge at ff in some states.
* The clock pins and the fast divider's master outputs are set as well, so
* nothing that clocks a divider moves at t = 0.

.ic v(clk_e)                    = 0
.ic v(clk_o)                    = {vdd}
.ic v(xdes.xdiv_fast.slave_n)   = {vdd*fast_state}
.ic v(xdes.xdiv_fast.slave)     = {vdd*(1-fast_state)}
.ic v(xdes.xdiv_fast.master_n)  = {vdd*(1-fast_state)}
.ic v(xdes.xdiv_fast.master)    = {vdd*fast_state}
.ic v(xdes.xdiv_fast.master_b1) = {vdd*fast_state}
.ic v(xdes.xdiv_fast.master_b2) = {vdd*(1-fast_state)}
.ic v(xdes.xdiv_fast.master_b3) = {vdd*fast_state}
.ic v(xdes.ck3_m)               = {vdd*fast_state}
.ic v(xdes.ck3_mb)              = {vdd*(1-fast_state)}
.ic v(xdes.xdiv_slow.slave_n)   = {vdd*slow_state}
.ic v(xdes.xdiv_slow.slave)     = {vdd*(1-slow_state)}
.ic v(xdes.xdiv_slow.master_n)  = {vdd*(fast_state*slow_state+(1-fast_state)*(1-slow_state))}
.ic v(xdes.xdiv_slow.master)    = {vdd*(1-fast_state*slow_state-(1-fast_state)*(1-slow_state))}

* ---------------------------------------------------------------------------
* Runs and figures
* ---------------------------------------------------------------------------
* Two start states run with the slicer's 30 ps clock to output and two with
* 45 ps, its limit at ss, so each divider state meets both. Words are read
* at eight rising edges of rck from 1.5 ns. Stage margins are read from
* 2.5 ns, where the data edges repeat on their own bit grid, so the distance
* from a capture edge to the window ends is taken modulo the width.

.control
set fasts    = ( 0 0 1 1 )
set slows    = ( 0 1 0 1 )
set delays   = ( 30 45 45 30 )
set clocks   = ( xdes.xeven.ck xdes.xodd.ck xdes.xeven0.ck xdes.xodd0.ck xdes.xeven1.ck xdes.xodd1.ck )
set inputs   = ( se so xdes.even0 xdes.odd0 xdes.even1 xdes.odd1 )

let run = 0
while run lt 4
  let run = run + 1
  alterparam fast_state = $fasts[$&run]
  alterparam slow_state = $slows[$&run]
  alterparam slicer_ps  = $delays[$&run]
  reset
  let complete = 0
  let errors   = 64
  let margin   = 0
  let cin_e_ff = 0
  let cin_o_ff = 0
  let energy_fj = 0
  tran 2p 6.7n 0 2p uic

  * expected serial bits
  compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
  let vth = mean(v(vdd))/2
  let complete = time[length(time)-1] ge 6.69e-9

  * words at rck
  let received = vector(64)
  let word = 0
  while word lt 8
    let edge = word + 1
    meas tran tword when v(rck)=$&vth rise=$&edge td=1.5n > /dev/null
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(q$bit) at=$&tword > /dev/null
      let received[8*word+$bit] = level gt vth
    end
    let word = word + 1
  end

  * word boundary and errors
  let errors = 64
  let boundary = -1
  let start = 0
  while start le 32
    let stop = start + 63
    let mismatches = 64*mean(abs(received - bits[$&start,$&stop]))
    if mismatches lt errors
      let errors = mismatches
      let boundary = start
    end
    let start = start + 1
  end

  * stage margins
  meas tran tfirst when v(clk_e)=$&vth rise=5 > /dev/null
  meas tran tlast  when v(clk_e)=$&vth rise=35 > /dev/null
  let ui = (tlast - tfirst)/60
  compose spans values 2 2 4 4 4 4
  let margin = 1
  let stage = 0
  foreach clock $clocks
    let width = spans[stage]*ui
    let stage = stage + 1
    let captures = vector(4)
    let edges = vector(4)
    foreach n 1 2
      meas tran tcapture when v($clock)=$&vth rise=$n td=2.5n > /dev/null
      let slot = $n - 1
      let captures[slot] = tcapture
      meas tran tcapture when v($clock)=$&vth fall=$n td=2.5n > /dev/null
      let captures[slot+2] = tcapture
      meas tran tdata when v($inputs[$&stage])=$&vth rise=$n td=2.5n > /dev/null
      let edges[slot] = tdata
      meas tran tdata when v($inputs[$&stage])=$&vth fall=$n td=2.5n > /dev/null
      let edges[slot+2] = tdata
    end
    if captures[1] le captures[0] or captures[3] le captures[2] or edges[1] le edges[0] or edges[3] le edges[2]
      let complete = 0
    end
    let local = width
    foreach k 0 1 2 3
      let lag = captures[$k] - edges
      let phase = lag - width*floor(lag/width)
      if vecmin(phase) lt local
        let local = vecmin(phase)
      end
      if vecmin(width - phase) lt local
        let local = vecmin(width - phase)
      end
    end
    if local lt margin
      let margin = local
    end
    let local_ps = local*1e12
    echo "capture at $clock is $&local_ps ps from the nearer end of its window"
  end

  * clock pin charge over two rising edges, supply current
  meas tran charge_e1 integ i(vclk_e) from=3207.5p to=3257.5p > /dev/null
  meas tran charge_e2 integ i(vclk_e) from=3363.75p to=3413.75p > /dev/null
  meas tran charge_o1 integ i(vclk_o) from=3285.625p to=3335.625p > /dev/null
  meas tran charge_o2 integ i(vclk_o) from=3441.875p to=3491.875p > /dev/null

  meas tran supply avg i(vvdd) from=3n to=6.5n > /dev/null

  let cin_e_ff = -(charge_e1 + charge_e2)/(4*vth)*1e15
  let cin_o_ff = -(charge_o1 + charge_o2)/(4*vth)*1e15
  let energy_fj = -supply*2*vth*ui*1e15

  * a run that stopped early or lost an edge fails every figure
  if complete eq 0
    let errors   = 64
    let margin   = 0
    let cin_e_ff = 0
    let cin_o_ff = 0
    let energy_fj = 0
  end
  let margin_ps = margin*1e12
  echo "divider states $fasts[$&run] $slows[$&run], slicer delay $delays[$&run] ps, word starts at serial bit $&boundary"
  echo "bit_errors_des = $&errors"
  echo "bits_checked_des = 64"
  echo "margin_min_ps = $&margin_ps"
  echo "cin_clk_e_ff = $&cin_e_ff"
  echo "cin_clk_o_ff = $&cin_o_ff"
  echo "energy_fj_per_bit_des = $&energy_fj"
  destroy all
end
.endc

.end
