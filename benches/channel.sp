* ---------------------------------------------------------------------------
* channel.sp         Multidrop read bus and strobe channel models
* ---------------------------------------------------------------------------
* The bus is the bench's model and no part of the IP, so its passives are exact (no rfac or cfac).

* ---------------------------------------------------------------------------
* Line constants
* ---------------------------------------------------------------------------
* Every value below is per ps of unloaded delay d (high-frequency L and C).
*   series L         40 pH     40 ohm with 25 fF
*   shunt C          25 fF
*   series R         0.05 ohm  DC resistance
*   skin R || L      0.8 ohm, 25 pH       corner 5.1 GHz
*   dielectric R-C   1.6 kohm/d, 12.5 fF  corner 8.0 GHz
*   coupling         Cm = 0.053 C, k = 0.053 to each neighbour
* The skin and dielectric branches are sized together for -6.0 dB at 6.4 GHz.
* Below their corners they add internal inductance and capacitance, which
* leave the impedance near 40 ohm (41.6 ohm at low frequency) but slow the
* line. The trace is 18.75 ps at high frequency and about 29 ps at low
* frequency.

* ---------------------------------------------------------------------------
* Coupled section (ag1, dq, ag2)
* ---------------------------------------------------------------------------
.subckt bus_section ag1_a ag1_b dq_a dq_b ag2_a ag2_b vss params: d=0.5
Rag1    ag1_a  ag1_m  {0.05*d}
Lag1    ag1_m  ag1_n  {40p*d}
Rsag1   ag1_n  ag1_b  {0.8*d}
Lsag1   ag1_n  ag1_b  {25p*d}
Cag1    ag1_b  vss    {25f*d}
Rdag1   ag1_b  ag1_g  {1.6k/d}
Cdag1   ag1_g  vss    {12.5f*d}

Rdq     dq_a   dq_m   {0.05*d}
Ldq     dq_m   dq_n   {40p*d}
Rsdq    dq_n   dq_b   {0.8*d}
Lsdq    dq_n   dq_b   {25p*d}
Cdq     dq_b   vss    {25f*d}
Rddq    dq_b   dq_g   {1.6k/d}
Cddq    dq_g   vss    {12.5f*d}

Rag2    ag2_a  ag2_m  {0.05*d}
Lag2    ag2_m  ag2_n  {40p*d}
Rsag2   ag2_n  ag2_b  {0.8*d}
Lsag2   ag2_n  ag2_b  {25p*d}
Cag2    ag2_b  vss    {25f*d}
Rdag2   ag2_b  ag2_g  {1.6k/d}
Cdag2   ag2_g  vss    {12.5f*d}

* neighbour coupling
Cm1     ag1_b  dq_b   {0.053*25f*d}
Cm2     dq_b   ag2_b  {0.053*25f*d}
K1      Lag1   Ldq    0.053
K2      Ldq    Lag2   0.053

* ag1 and ag2 are not neighbours. The explicit zero completes the set so
* that ngspice's coupling check stays quiet.
K3      Lag1   Lag2   0
.ends bus_section

.subckt bus_segment ag1_a ag1_b dq_a dq_b ag2_a ag2_b vss params: length=1
X1 ag1_a  ag1_1  dq_a  dq_1  ag2_a  ag2_1  vss  bus_section  d={length/8}
X2 ag1_1  ag1_2  dq_1  dq_2  ag2_1  ag2_2  vss  bus_section  d={length/8}
X3 ag1_2  ag1_3  dq_2  dq_3  ag2_2  ag2_3  vss  bus_section  d={length/8}
X4 ag1_3  ag1_4  dq_3  dq_4  ag2_3  ag2_4  vss  bus_section  d={length/8}
X5 ag1_4  ag1_5  dq_4  dq_5  ag2_4  ag2_5  vss  bus_section  d={length/8}
X6 ag1_5  ag1_6  dq_5  dq_6  ag2_5  ag2_6  vss  bus_section  d={length/8}
X7 ag1_6  ag1_7  dq_6  dq_7  ag2_6  ag2_7  vss  bus_section  d={length/8}
X8 ag1_7  ag1_b  dq_7  dq_b  ag2_7  ag2_b  vss  bus_section  d={length/8}
.ends bus_segment

* ---------------------------------------------------------------------------
* Single section (strobe lines)
* ---------------------------------------------------------------------------
* The data line's two coupling capacitors go to vss here, so that a strobe
* line keeps the victim's loss and delay.
.subckt line_section a b vss params: d=0.5
R1      a      m      {0.05*d}
L1      m      n      {40p*d}
Rs1     n      b      {0.8*d}
Ls1     n      b      {25p*d}
C1      b      vss    {(1+2*0.053)*25f*d}
Rd1     b      g      {1.6k/d}
Cd1     g      vss    {12.5f*d}
.ends line_section

.subckt line_segment a b vss params: length=1
X1 a    n1   vss  line_section  d={length/8}
X2 n1   n2   vss  line_section  d={length/8}
X3 n2   n3   vss  line_section  d={length/8}
X4 n3   n4   vss  line_section  d={length/8}
X5 n4   n5   vss  line_section  d={length/8}
X6 n5   n6   vss  line_section  d={length/8}
X7 n6   n7   vss  line_section  d={length/8}
X8 n7   b    vss  line_section  d={length/8}
.ends line_segment

* ---------------------------------------------------------------------------
* Data bus with two aggressors
* ---------------------------------------------------------------------------
.subckt bus dq_tx dq_rx ag1_tx ag1_rx ag2_tx ag2_rx vddq vss

* termination and stub
Rtag1   vddq   ag1_t  40
Rtdq    vddq   dq_t   40
Rtag2   vddq   ag2_t  40
Xstub   ag1_t  ag1_tx  dq_t  dq_tx  ag2_t  ag2_tx  vss  bus_segment  length=2.4

* trace, 3.75 ps between loads
Xs1     ag1_tx ag1_l1  dq_tx dq_l1  ag2_tx ag2_l1  vss  bus_segment  length=3.75
Xs2     ag1_l1 ag1_l2  dq_l1 dq_l2  ag2_l1 ag2_l2  vss  bus_segment  length=3.75
Xs3     ag1_l2 ag1_l3  dq_l2 dq_l3  ag2_l2 ag2_l3  vss  bus_segment  length=3.75
Xs4     ag1_l3 ag1_l4  dq_l3 dq_l4  ag2_l3 ag2_l4  vss  bus_segment  length=3.75
Xs5     ag1_l4 ag1_rx  dq_l4 dq_rx  ag2_l4 ag2_rx  vss  bus_segment  length=3.75

* idle device loads
Cag1l1  ag1_l1 vss    200f
Cag1l2  ag1_l2 vss    200f
Cag1l3  ag1_l3 vss    200f
Cag1l4  ag1_l4 vss    200f
Cdql1   dq_l1  vss    200f
Cdql2   dq_l2  vss    200f
Cdql3   dq_l3  vss    200f
Cdql4   dq_l4  vss    200f
Cag2l1  ag2_l1 vss    200f
Cag2l2  ag2_l2 vss    200f
Cag2l3  ag2_l3 vss    200f
Cag2l4  ag2_l4 vss    200f

* controller pads, open end
Cag1rx  ag1_rx vss    200f
Cdqrx   dq_rx  vss    200f
Cag2rx  ag2_rx vss    200f
.ends bus

* ---------------------------------------------------------------------------
* Strobe channel
* ---------------------------------------------------------------------------
.subckt strobe_line tx rx vddq vss
Rt      vddq   t      40
Xstub   t      tx     vss  line_segment  length=2.4
Xs1     tx     l1     vss  line_segment  length=3.75
Xs2     l1     l2     vss  line_segment  length=3.75
Xs3     l2     l3     vss  line_segment  length=3.75
Xs4     l3     l4     vss  line_segment  length=3.75
Xs5     l4     rx     vss  line_segment  length=3.75
Cl1     l1     vss    200f
Cl2     l2     vss    200f
Cl3     l3     vss    200f
Cl4     l4     vss    200f
Crx     rx     vss    200f
.ends strobe_line

.subckt strobe_bus dqs_tx dqs_rx dqsb_tx dqsb_rx vddq vss
Xdqs    dqs_tx   dqs_rx   vddq  vss  strobe_line
Xdqsb   dqsb_tx  dqsb_rx  vddq  vss  strobe_line
.ends strobe_bus
