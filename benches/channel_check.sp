ALDEP bus check: insertion loss, loaded flight time and crosstalk
* ---------------------------------------------------------------------------
* channel_check.sp   Loss, flight time and crosstalk of the bus
* ---------------------------------------------------------------------------
.include benches/channel.sp
.option noinit

Vq      vddq   0      {vddq}

* ---------------------------------------------------------------------------
* Victim driven
* ---------------------------------------------------------------------------
* 200 fF stands in for the driver's pad at every tx position.
Xv      v_tx v_rx v_ag1tx v_ag1rx v_ag2tx v_ag2rx vddq 0 bus
Cvtx    v_tx     0    200f
Cvag1   v_ag1tx  0    200f
Cvag2   v_ag2tx  0    200f

* 6.25 mA sink with a 10 ps ramp, midpoint at 20 ps
Iv      v_tx   0      dc 0 ac 1 pwl(0 0 15p 0 25p 6.25m)

* ---------------------------------------------------------------------------
* Aggressor 1 driven
* ---------------------------------------------------------------------------
Xa      a_tx a_rx a_ag1tx a_ag1rx a_ag2tx a_ag2rx vddq 0 bus
Catx    a_tx     0    200f
Caag1   a_ag1tx  0    200f
Caag2   a_ag2tx  0    200f
Ia      a_ag1tx  0    dc 0 ac 1

* ---------------------------------------------------------------------------
* Aggressor 2 driven
* ---------------------------------------------------------------------------
Xb      b_tx b_rx b_ag1tx b_ag1rx b_ag2tx b_ag2rx vddq 0 bus
Cbtx    b_tx     0    200f
Cbag1   b_ag1tx  0    200f
Cbag2   b_ag2tx  0    200f
Ib      b_ag2tx  0    dc 0 ac 1

.control

* transfer at DC and 6.4 GHz (index 64)
ac lin 65 0 6.4g
let z21 = mag(v(v_rx))
let il_db = db(z21[64] / z21[0])
print il_db

* victim over the driven aggressor, each neighbour
let victim = mag(v(a_rx))
let aggressor = mag(v(a_ag1rx))
let xt_db = db(victim[64] / aggressor[64])
print xt_db
let victim = mag(v(b_rx))
let aggressor = mag(v(b_ag2rx))
let xt_db = db(victim[64] / aggressor[64])
print xt_db

* step on a uniform 0.1 ps grid, index = time / 0.1 ps
tran 0.1p 150p
linearize
let drop_tx = v(vddq) - v(v_tx)
let drop_rx = v(vddq) - v(v_rx)
if length(drop_rx) < 1501
  echo "channel_check: transient incomplete"
  quit 1
end

* The pad holds its plateau until the return at twice the flight, and
* dq_rx holds its first arrival until the second one at three times it.
* Each level is the mean over a 40 ps window inside those spans, 20 to 60 ps
* and 60 to 100 ps after the current edge's midpoint.
let plateau_tx = mean(drop_tx[400,800])
let arrival_rx = mean(drop_rx[800,1200])

* 50% points, counted in samples because both edges rise once in their window
let below_tx = drop_tx[100,500] lt (plateau_tx / 2)
let below_rx = drop_rx[200,1200] lt (arrival_rx / 2)
let cross_tx = 10 + 0.1 * mean(below_tx) * length(below_tx)
let cross_rx = 20 + 0.1 * mean(below_rx) * length(below_rx)
let flight_ps = cross_rx - cross_tx
print flight_ps

.endc
.end
