des bench: PRBS7 data through both slicers to 1.6 GHz words at every divider phase
* ---------------------------------------------------------------------------
* des.sp             Deserialiser bit order and stage margins
* ---------------------------------------------------------------------------

.include cells/des.sp
.include cells/vref_dac.sp

.param v0         = {vddq * (126 + 46) / 210}
.param amp        = 125m
.param hi         = {v0 + amp}
.param lo         = {v0 - amp}
.param delay_ui   = 0

* ---------------------------------------------------------------------------
* Supply and clocks
* ---------------------------------------------------------------------------
* clk_e rises through half supply at 100 ps and every 156.25 ps after, and
* clk_o is its complement. The 25 ps ramps give 15 ps from 20 to 80%.

Vvdd    vdd        0      {vdd}
Vvddq   vddq       0      {vddq}

Vclk_e  clk_e_src  0      PWL(0 0  87.5p 0  112.5p {vdd}  165.625p {vdd}  190.625p 0  243.75p 0) r=87.5p
Rclk_e  clk_e_src  clk_e  100
Vclk_o  clk_o_src  0      PWL(0 {vdd}  87.5p {vdd}  112.5p 0  165.625p 0  190.625p {vdd}  243.75p {vdd}) r=87.5p
Rclk_o  clk_o_src  clk_o  100

* ---------------------------------------------------------------------------
* Pad and slicers
* ---------------------------------------------------------------------------
* Serial bit n of a PRBS7 sequence is centred on 100 ps + (n + delay_ui)
* UI, where the clk_e slicer samples one stream and the clk_o slicer the
* other. Each bit change is a 25 ps ramp centred on the bit boundary, amp
* either side of vref. The loaded bus drives dq_rx as about 25 ohm into the
* 200 fF pad.

Vpad    pad_src    0      PWL(
+ 0p {hi}  595.3125p {hi}  620.3125p {lo}  1064.0625p {lo}  1089.0625p {hi}
+ 1142.1875p {hi}  1167.1875p {lo}  1532.8125p {lo}  1557.8125p {hi}
+ 1689.0625p {hi}  1714.0625p {lo}  2001.5625p {lo}  2026.5625p {hi}
+ 2079.6875p {hi}  2104.6875p {lo}  2157.8125p {lo}  2182.8125p {hi}
+ 2235.9375p {hi}  2260.9375p {lo}  2470.3125p {lo}  2495.3125p {hi}
+ 2782.8125p {hi}  2807.8125p {lo}  2939.0625p {lo}  2964.0625p {hi}
+ 3017.1875p {hi}  3042.1875p {lo}  3251.5625p {lo}  3276.5625p {hi}
+ 3329.6875p {hi}  3354.6875p {lo}  3407.8125p {lo}  3432.8125p {hi}
+ 3564.0625p {hi}  3589.0625p {lo}  3720.3125p {lo}  3745.3125p {hi}
+ 3954.6875p {hi}  3979.6875p {lo}  4032.8125p {lo}  4057.8125p {hi}
+ 4110.9375p {hi}  4135.9375p {lo}  4189.0625p {lo}  4214.0625p {hi}
+ 4267.1875p {hi}  4292.1875p {lo}  4423.4375p {lo}  4448.4375p {hi}
+ 4814.0625p {hi}  4839.0625p {lo}  4892.1875p {lo}  4917.1875p {hi}
+ 4970.3125p {hi}  4995.3125p {lo}  5282.8125p {lo}  5307.8125p {hi}
+ 5517.1875p {hi}  5542.1875p {lo}  5751.5625p {lo}  5776.5625p {hi}
+ 5829.6875p {hi}  5854.6875p {lo}  5985.9375p {lo}  6010.9375p {hi}
+ 6064.0625p {hi}  6089.0625p {lo}  6220.3125p {lo}  6245.3125p {hi}
+ 6376.5625p {hi}  6401.5625p {lo}  6454.6875p {lo}  6479.6875p {hi}
+ 6610.9375p {hi}  6635.9375p {lo}  6689.0625p {lo}  6714.0625p {hi}
+ 6767.1875p {hi}  6792.1875p {lo}  6845.3125p {lo}  6870.3125p {hi}
+ 7001.5625p {hi}  7026.5625p {lo}  7079.6875p {lo}  7104.6875p {hi}
+ 7392.1875p {hi}  7417.1875p {lo}  7470.3125p {lo}  7495.3125p {hi}
+ ) td={delay_ui*78.125p}
Rpad    pad_src    dq_rx  25
Cpad    dq_rx      0      200f

* both slicers' vref at code 46, the tap that v0 names
Xvref   0 vdd vdd vdd 0 vdd 0 vdd vdd vdd 0 vdd vref_e vref_o vddq vdd 0  vref_dac

Xse     dq_rx      vref_e  clk_e  se  seb  vdd 0  slicer
Xso     dq_rx      vref_o  clk_o  so  sob  vdd 0  slicer

* wire loads of the slicer outputs
Cw_se   se         0      {0.15f*cfac}
Cw_seb  seb        0      {0.15f*cfac}
Cw_so   so         0      {0.15f*cfac}
Cw_sob  sob        0      {0.15f*cfac}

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
* Divider phase
* ---------------------------------------------------------------------------
* The dividers have no reset, and each run starts from the deck's operating
* point, where they hold one state. Each run delays the data by 0, 2, 4 or 6
* UI, which puts the data at each of the four phases of the two dividers, as
* their four start states would. Holding the divider nodes at the operating
* point does not converge at ff, and a start without an operating point
* (uic) leaves vref up to 29 mV low for several ns behind its 240 fF.

* ---------------------------------------------------------------------------
* Runs and figures
* ---------------------------------------------------------------------------
* Two divider phases run with the data 125 mV either side of vref, half the
* calibrated swing and the slicer's fastest decisions, and two with 2 mV, its
* slowest, so the divider states meet both ends of the slicer's clock to
* output. A run fails unless both vrefs hold their mean within half an LSB
* of v0 from 1.5 ns. Words are read at eight rising edges of rck from 1.5 ns.
* Stage margins are read from 2.5 ns, where the data edges repeat on their
* own bit grid, so the distance from a capture edge to the window ends is
* taken modulo the width.

* Only the vectors read below are stored. Storing every node gave the same
* figures and took 3 to 8% more CPU. A vector read below must be listed
* here, since a measure on a vector that was not stored fails.

.save v(clk_e) v(clk_o) v(rck) v(vdd) v(vddq) v(vref_e) v(vref_o)
.save v(se) v(so) v(xdes.even0) v(xdes.odd0) v(xdes.even1) v(xdes.odd1)
.save v(xdes.xeven.ck) v(xdes.xodd.ck) v(xdes.xeven0.ck) v(xdes.xodd0.ck)
.save v(xdes.xeven1.ck) v(xdes.xodd1.ck)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save i(vclk_e) i(vclk_o) i(vvdd)

.control
set delays   = ( 0 4 2 6 )
set amps     = ( 0.125 0.002 0.002 0.125 )
set clocks   = ( xdes.xeven.ck xdes.xodd.ck xdes.xeven0.ck xdes.xodd0.ck xdes.xeven1.ck xdes.xodd1.ck )
set inputs   = ( se so xdes.even0 xdes.odd0 xdes.even1 xdes.odd1 )

let run = 0
while run lt 4
  let run = run + 1
  alterparam delay_ui   = $delays[$&run]
  alterparam amp        = $amps[$&run]
  reset
  let complete = 0
  let errors   = 64
  let margin   = 0
  let cin_e_ff = 0
  let cin_o_ff = 0
  let energy_fj = 0
  let tcq_ps    = 0
  tran 2p 6.7n 0 2p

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

  * slicer clock to output, each output edge against the last clock edge
  let tcq = 0
  meas tran tfirst_o when v(clk_o)=$&vth rise=5 > /dev/null
  let origins = vector(2)
  let origins[0] = tfirst
  let origins[1] = tfirst_o
  let side = 0
  foreach out se so
    let origin = origins[side]
    let side = side + 1
    foreach n 1 2 3
      meas tran tout when v($out)=$&vth rise=$n td=2.5n > /dev/null
      let lag = tout - origin
      let lag = lag - 2*ui*floor(lag/(2*ui))
      if lag gt tcq
        let tcq = lag
      end
      meas tran tout when v($out)=$&vth fall=$n td=2.5n > /dev/null
      let lag = tout - origin
      let lag = lag - 2*ui*floor(lag/(2*ui))
      if lag gt tcq
        let tcq = lag
      end
    end
  end
  let tcq_ps = tcq*1e12

  * both thresholds settled within half an LSB in each half of the checked time
  meas tran vddq_level avg v(vddq) from=1.5n to=6.7n > /dev/null
  let v0_level = vddq_level*172/210
  meas tran vref_e_early avg v(vref_e) from=1.5n to=4.1n > /dev/null
  meas tran vref_e_late  avg v(vref_e) from=4.1n to=6.7n > /dev/null
  meas tran vref_o_early avg v(vref_o) from=1.5n to=4.1n > /dev/null
  meas tran vref_o_late  avg v(vref_o) from=4.1n to=6.7n > /dev/null
  let deviations = vector(4)
  let deviations[0] = vref_e_early - v0_level
  let deviations[1] = vref_e_late - v0_level
  let deviations[2] = vref_o_early - v0_level
  let deviations[3] = vref_o_late - v0_level
  let vref_error = vecmax(abs(deviations))
  let vref_error_mv = vref_error*1e3
  if vref_error gt vddq_level/420
    let complete = 0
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
    let tcq_ps    = 0
  end
  let margin_ps = margin*1e12
  echo "data delayed $delays[$&run] UI, $amps[$&run] V either side of vref, word starts at serial bit $&boundary"
  echo "vref_error_des_mv = $&vref_error_mv"
  echo "tcq_des_ps = $&tcq_ps"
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
