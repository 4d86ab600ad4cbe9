* ---------------------------------------------------------------------------
* standin.sp         Behavioural bring-up stand-ins, bench only
* ---------------------------------------------------------------------------
* These replace transistor blocks while the lane bench is brought up. They
* are never part of the signed-off lane, which uses cells/ alone.

.model sb_adc adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=0.1p fall_delay=0.1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.model sb_ff  d_dff(clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model sb_tff d_tff(clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* ---------------------------------------------------------------------------
* 8:1 serialiser: clock levels select one of eight inputs
* ---------------------------------------------------------------------------
* Slot k of a 1.6 GHz cycle is (1-ck1g6)*4 + (1-ck3g2)*2 + (1-ck6g4).
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 q qb vdd vss
Bsel sel vss V = (v(ck1g6) < v(vdd)/2 ? 4 : 0) + (v(ck3g2) < v(vdd)/2 ? 2 : 0) + (v(ck6g4) < v(vdd)/2 ? 1 : 0)
Bmux raw vss V = v(sel) < 0.5 ? v(d0) : v(sel) < 1.5 ? v(d1) : v(sel) < 2.5 ? v(d2) : v(sel) < 3.5 ? v(d3) : v(sel) < 4.5 ? v(d4) : v(sel) < 5.5 ? v(d5) : v(sel) < 6.5 ? v(d6) : v(d7)
Bq  qi  vss V = v(raw) > v(vdd)/2 ? v(vdd) : 0
Rq  qi  q   1k
Cq  q   vss 5f
Bqb qbi vss V = v(vdd) - v(qi)
Rqb qbi qb  1k
Cqb qb  vss 5f
.ends ser8

* ---------------------------------------------------------------------------
* driver: switched 6.25 mA pull-down, no emphasis
* ---------------------------------------------------------------------------
.subckt drv d db emph_en ch c0 c1 c2 c3 c4 c5 c6 pad vdd vddq vss
Bon on vss V = v(d) < v(vdd)/2 ? 1 : 0
Ron on onf 1k
Con onf vss 10f
Gpd pad vss onf vss 6.25m
Cpad pad vss 150f
.ends drv

* ---------------------------------------------------------------------------
* vref: ratiometric taps picked by the codes
* ---------------------------------------------------------------------------
.subckt vref_dac ce0 ce1 ce2 ce3 ce4 ce5 co0 co1 co2 co3 co4 co5 vref_e vref_o vddq vdd vss
Be vref_e vss V = v(vddq) * (0.6 + 0.3/63 * ((v(ce0)>0.35?1:0) + (v(ce1)>0.35?2:0) + (v(ce2)>0.35?4:0) + (v(ce3)>0.35?8:0) + (v(ce4)>0.35?16:0) + (v(ce5)>0.35?32:0)))
Bo vref_o vss V = v(vddq) * (0.6 + 0.3/63 * ((v(co0)>0.35?1:0) + (v(co1)>0.35?2:0) + (v(co2)>0.35?4:0) + (v(co3)>0.35?8:0) + (v(co4)>0.35?16:0) + (v(co5)>0.35?32:0)))
.ends vref_dac

* ---------------------------------------------------------------------------
* slicer: comparator sampled on the rising clock
* ---------------------------------------------------------------------------
.subckt slicer in ref clk q qb vdd vss
Bcmp cmp vss V = v(in) > v(ref) ? v(vdd) : 0
Aadc [cmp clk] [dcmp dclk] sb_adc
Aff dcmp dclk NULL NULL dq dqb sb_ff
Adac [dq dqb] [q qb] sb_dac
.ends slicer

* ---------------------------------------------------------------------------
* strobe receiver and delay: comparator, then a delay of td + code steps
* ---------------------------------------------------------------------------
.subckt strobe_rx inp inn clk clkb vdd vss
Bc ci vss V = v(inp) > v(inn) ? v(vdd) : 0
Rc ci clk 1k
Cc clk vss 8f
Bb cbi vss V = v(vdd) - v(ci)
Rb cbi clkb 1k
Cb clkb vss 8f
.ends strobe_rx

.subckt strobe_dly clk clkb c0 c1 c2 c3 c4 c5 c6 ld clk_e clk_o vdd vss td=20p
Bde de vss V = v(clk)
Rde de dei 50
Te  dei vss eo vss z0=50 td={td}
Re  eo vss 50
Bdo do vss V = v(clkb)
Rdo do doi 50
To  doi vss oo vss z0=50 td={td}
Ro  oo vss 50
Be clk_e vss V = v(eo) > v(vdd)/4 ? v(vdd) : 0
Bo clk_o vss V = v(oo) > v(vdd)/4 ? v(vdd) : 0
.ends strobe_dly

.subckt clk_dist ie io clk_e clk_o vdd vss
Be bei vss V = v(ie) > v(vdd)/2 ? v(vdd) : 0
Re bei clk_e 1k
Ce clk_e vss 8f
Bo boi vss V = v(io) > v(vdd)/2 ? v(vdd) : 0
Ro boi clk_o 1k
Co clk_o vss 8f
.ends clk_dist

* ---------------------------------------------------------------------------
* deserialiser: even and odd shift registers, loaded every fourth clk_e
* ---------------------------------------------------------------------------
* se is captured on clk_o and so on clk_e, each half a period after it was
* launched. Within a word q0 is the earliest bit.
.subckt des se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd vss
Aadc [se so clk_e clk_o vdd] [dse dso dce dco dhi] sb_adc
Ae0 dse dco NULL NULL e0 e0b sb_ff
Ae1 e0  dco NULL NULL e1 e1b sb_ff
Ae2 e1  dco NULL NULL e2 e2b sb_ff
Ae3 e2  dco NULL NULL e3 e3b sb_ff
Ao0 dso dce NULL NULL o0 o0b sb_ff
Ao1 o0  dce NULL NULL o1 o1b sb_ff
Ao2 o1  dce NULL NULL o2 o2b sb_ff
Ao3 o2  dce NULL NULL o3 o3b sb_ff
Adiv1 dhi dce  NULL NULL half  halfb  sb_tff
Adiv2 dhi half NULL NULL quart quartb sb_tff
Aw0 e3 quart NULL NULL w0 w0b sb_ff
Aw1 o3 quart NULL NULL w1 w1b sb_ff
Aw2 e2 quart NULL NULL w2 w2b sb_ff
Aw3 o2 quart NULL NULL w3 w3b sb_ff
Aw4 e1 quart NULL NULL w4 w4b sb_ff
Aw5 o1 quart NULL NULL w5 w5b sb_ff
Aw6 e0 quart NULL NULL w6 w6b sb_ff
Aw7 o0 quart NULL NULL w7 w7b sb_ff
Adac [w0 w1 w2 w3 w4 w5 w6 w7 quartb] [q0 q1 q2 q3 q4 q5 q6 q7 rck] sb_dac
.ends des
