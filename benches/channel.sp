* ---------------------------------------------------------------------------
* channel.sp         Multidrop read bus and strobe channel models
* ---------------------------------------------------------------------------
* The bus is the bench's model and no part of the IP, so its passives are exact (no rfac or cfac).

* ---------------------------------------------------------------------------
* Line constants
* ---------------------------------------------------------------------------
* Every value below is per ps of high-frequency delay d.
*   series L         40 pH                  40 ohm with 25 fF
*   shunt C          25 fF                  self 21.75 fF and 2 x Cm
*   skin R || L      0.153 ohm, 81.2 pH     corner 0.3 GHz
*                    0.339 ohm, 20.0 pH     corner 2.7 GHz
*                    2.05 ohm,  18.1 pH     corner 18 GHz
*   dielectric R-C   1600 ohm^2 / R, L / 1600 ohm^2 for each skin branch
*   coupling         Cm = 0.065 x 25 fF, k = 0.065 to each neighbour
* Each dielectric branch is the dual of the skin branch with its corner, so
* series impedance over shunt admittance is (40 ohm)^2 at every frequency
* and the victim, its quiet neighbours' coupling capacitance included, is a
* 40 ohm line from DC up. Below their corners the branches add inductance and
* capacitance in equal proportion, which slows the line without moving its
* impedance. The three corners were fitted so that the trace's own loss
* follows sqrt(f) + f, the two terms equal at 6.4 GHz, within 2.5% from 1 to
* 20 GHz. The loss scale sets -6.0 dB at 6.4 GHz with the loads. No DC
* resistance is modelled, because no DC current flows beyond the driver and
* the stub's share would be 0.1 ohm. The trace is 16.25 ps at high frequency.

* ---------------------------------------------------------------------------
* Coupled section (ag1, dq, ag2)
* ---------------------------------------------------------------------------
.subckt bus_section ag1_a ag1_b dq_a dq_b ag2_a ag2_b vss params: d=0.5
Lag1    ag1_a  ag1_1  {40p*d}
Rsag11  ag1_1  ag1_2  {0.153*d}
Lsag11  ag1_1  ag1_2  {81.2p*d}
Rsag12  ag1_2  ag1_3  {0.339*d}
Lsag12  ag1_2  ag1_3  {20.0p*d}
Rsag13  ag1_3  ag1_b  {2.05*d}
Lsag13  ag1_3  ag1_b  {18.1p*d}
Cag1    ag1_b  vss    {21.75f*d}
Rdag11  ag1_b  ag1_g1 {1600/(0.153*d)}
Cdag11  ag1_g1 vss    {81.2p*d/1600}
Rdag12  ag1_b  ag1_g2 {1600/(0.339*d)}
Cdag12  ag1_g2 vss    {20.0p*d/1600}
Rdag13  ag1_b  ag1_g3 {1600/(2.05*d)}
Cdag13  ag1_g3 vss    {18.1p*d/1600}

Ldq     dq_a   dq_1   {40p*d}
Rsdq1   dq_1   dq_2   {0.153*d}
Lsdq1   dq_1   dq_2   {81.2p*d}
Rsdq2   dq_2   dq_3   {0.339*d}
Lsdq2   dq_2   dq_3   {20.0p*d}
Rsdq3   dq_3   dq_b   {2.05*d}
Lsdq3   dq_3   dq_b   {18.1p*d}
Cdq     dq_b   vss    {21.75f*d}
Rddq1   dq_b   dq_g1  {1600/(0.153*d)}
Cddq1   dq_g1  vss    {81.2p*d/1600}
Rddq2   dq_b   dq_g2  {1600/(0.339*d)}
Cddq2   dq_g2  vss    {20.0p*d/1600}
Rddq3   dq_b   dq_g3  {1600/(2.05*d)}
Cddq3   dq_g3  vss    {18.1p*d/1600}

Lag2    ag2_a  ag2_1  {40p*d}
Rsag21  ag2_1  ag2_2  {0.153*d}
Lsag21  ag2_1  ag2_2  {81.2p*d}
Rsag22  ag2_2  ag2_3  {0.339*d}
Lsag22  ag2_2  ag2_3  {20.0p*d}
Rsag23  ag2_3  ag2_b  {2.05*d}
Lsag23  ag2_3  ag2_b  {18.1p*d}
Cag2    ag2_b  vss    {21.75f*d}
Rdag21  ag2_b  ag2_g1 {1600/(0.153*d)}
Cdag21  ag2_g1 vss    {81.2p*d/1600}
Rdag22  ag2_b  ag2_g2 {1600/(0.339*d)}
Cdag22  ag2_g2 vss    {20.0p*d/1600}
Rdag23  ag2_b  ag2_g3 {1600/(2.05*d)}
Cdag23  ag2_g3 vss    {18.1p*d/1600}

* neighbour coupling
Cm1     ag1_b  dq_b   {0.065*25f*d}
Cm2     dq_b   ag2_b  {0.065*25f*d}
K1      Lag1   Ldq    0.065
K2      Ldq    Lag2   0.065

* ag1 and ag2 are not neighbours. The explicit zero completes the set so
* that ngspice's coupling check stays quiet.
K3      Lag1   Lag2   0
.ends bus_section

* The default length is the spacing of the loads.
.subckt bus_segment ag1_a ag1_b dq_a dq_b ag2_a ag2_b vss params: length=3.25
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
* line keeps the victim's loss, delay and impedance.
.subckt line_section a b vss params: d=0.5
L1      a      n1     {40p*d}
Rs1     n1     n2     {0.153*d}
Ls1     n1     n2     {81.2p*d}
Rs2     n2     n3     {0.339*d}
Ls2     n2     n3     {20.0p*d}
Rs3     n3     b      {2.05*d}
Ls3     n3     b      {18.1p*d}
C1      b      vss    {25f*d}
Rd1     b      g1     {1600/(0.153*d)}
Cd1     g1     vss    {81.2p*d/1600}
Rd2     b      g2     {1600/(0.339*d)}
Cd2     g2     vss    {20.0p*d/1600}
Rd3     b      g3     {1600/(2.05*d)}
Cd3     g3     vss    {18.1p*d/1600}
.ends line_section

.subckt line_segment a b vss params: length=3.25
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

* trace, one default segment between loads
Xs1     ag1_tx ag1_l1  dq_tx dq_l1  ag2_tx ag2_l1  vss  bus_segment
Xs2     ag1_l1 ag1_l2  dq_l1 dq_l2  ag2_l1 ag2_l2  vss  bus_segment
Xs3     ag1_l2 ag1_l3  dq_l2 dq_l3  ag2_l2 ag2_l3  vss  bus_segment
Xs4     ag1_l3 ag1_l4  dq_l3 dq_l4  ag2_l3 ag2_l4  vss  bus_segment
Xs5     ag1_l4 ag1_rx  dq_l4 dq_rx  ag2_l4 ag2_rx  vss  bus_segment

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
Xs1     tx     l1     vss  line_segment
Xs2     l1     l2     vss  line_segment
Xs3     l2     l3     vss  line_segment
Xs4     l3     l4     vss  line_segment
Xs5     l4     rx     vss  line_segment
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
