ALDEP bus pulse response with the ac transfer
* ---------------------------------------------------------------------------
* channel_pulse.sp   Bus pulse response and Z21 data files
* ---------------------------------------------------------------------------
.include benches/channel.sp
.option noinit

Vq      vddq   0      {vddq}

* 200 fF stands in for the driver's pad at every tx position.
Xp      p_tx p_rx p_ag1tx p_ag1rx p_ag2tx p_ag2rx vddq 0 bus
Cptx    p_tx     0    200f
Cpag1   p_ag1tx  0    200f
Cpag2   p_ag2tx  0    200f

* one UI of 6.25 mA, 15 ps edges with midpoints at 100 ps and 178.125 ps
Ip      p_tx   0      dc 0 ac 1 pwl(0 0 92.5p 0 107.5p 6.25m 170.625p 6.25m 185.625p 0)

.control

* Z21 in ohm, 0 to 250 GHz by 250 MHz
ac lin 1001 0 250g
let z21 = -v(p_rx)
wrdata channel_z21.txt z21

* Responses as drops below VDDQ in V, on a 0.1 ps grid. A sinking driver
* gives positive drops, so the pulse table is Z21 times the pulse current.
tran 0.1p 800p 0 0.1p
linearize
let pulse_tx = v(vddq) - v(p_tx)
let pulse_rx = v(vddq) - v(p_rx)
wrdata channel_pulse.txt pulse_tx pulse_rx

.endc
.end
