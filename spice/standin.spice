* =============================================================================
* standin.spice : behavioural stand-ins with the leaves' ports
* =============================================================================
* Used only by `bench/lane.py --standin` to prove the lane bench, the bit
* comparison and the measurements before the transistor leaves exist. The
* codes of the delay line, the deskew and the gate tap are read from the
* parameters standin_dqs_code, standin_dsk_code and standin_gf_code, because
* an ideal delay cannot follow a port voltage; the ports are still connected.

.param standin_dqs_code=64 standin_dsk_code=0 standin_gf_code=0

.model standin_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8e-12 t_fall=8e-12)
.model standin_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-13 fall_delay=1e-13)
.model standin_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model standin_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model standin_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model standin_latch d_dlatch(data_delay=2e-12 enable_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 rise_delay=1e-13 fall_delay=1e-13)
.model standin_gate_delay d_buffer(rise_delay=100e-12 fall_delay=100e-12)

* ---------------------------------------------------------------- analog ----
.subckt term pad vss
R1 pad vss {40*rscale}
C1 pad vss {150f*cscale}
.ends

.subckt bias pd_n vbp vbn vdd vss
Bp vbp vss V = V(pd_n) > V(vdd)/2 ? V(vdd) - 0.35 : V(vdd)
Bn vbn vss V = V(pd_n) > V(vdd)/2 ? 0.35 : 0
.ends

* gain 4, one pole at 8 GHz, common mode 0.2 V
.subckt rx_af inp inn outp outn vbp vbn pd_n vdd vss
Bg x vss V = V(pd_n) > V(vdd)/2 ? 4*(V(inp) - V(inn)) : 0
Rx x y 1k
Cx y vss 20f
Bp outp vss V = 0.2 + V(y)/2
Bn outn vss V = 0.2 - V(y)/2
.ends

.subckt d2c inp inn outp outn vbp vbn pd_n vdd vss
Bl x vss V = V(vdd)/2*(1 + tanh(40*(V(inp) - V(inn))))
Rx x y 1k
Cx y vss 6f
Bp outp vss V = V(y)
Bn outn vss V = V(vdd) - V(y)
.ends

* 40 ps fixed, 2.5 ps a deskew step
.subckt deskew inp inn dsk0 dsk1 dsk2 dsk3 outp outn vdd vss
Tp inp vss xp vss Z0=100 TD={40p + standin_dsk_code*2.5p}
Rp xp vss 100
Tn inn vss xn vss Z0=100 TD={40p + standin_dsk_code*2.5p}
Rn xn vss 100
Bp outp vss V = V(xp)
Bn outn vss V = V(xn)
.ends

* ---------------------------------------------------------------- timing ----
.subckt sampler clk inp inn q qb vdd vss
Bd d vss V = V(inp) > V(inn) ? V(vdd) : 0
Aadc [d clk] [dd cd] standin_adc
Aff dd cd nul1 nul2 qd qbd standin_dff
Adac [qd qbd] [q qb] standin_dac
.ends

* captures d on ckb, shifts four, presents them on div4
.subckt demux4 d ck ckb div2 div2b div4 div4b q0 q1 q2 q3 vdd vss
Aadc [d ckb div4] [dd cb d4] standin_adc
As0 dd cb nul1 nul2 s0 s0b standin_dff
As1 s0 cb nul1 nul2 s1 s1b standin_dff
As2 s1 cb nul1 nul2 s2 s2b standin_dff
As3 s2 cb nul1 nul2 s3 s3b standin_dff
Aq0 s3 d4 nul1 nul2 r0 r0b standin_dff
Aq1 s2 d4 nul1 nul2 r1 r1b standin_dff
Aq2 s1 d4 nul1 nul2 r2 r2b standin_dff
Aq3 s0 d4 nul1 nul2 r3 r3b standin_dff
Adac [r0 r1 r2 r3] [q0 q1 q2 q3] standin_dac
.ends

.subckt clkdiv clk clkb rstn div2 div2b div4 div4b vdd vss
Aadc [clk rstn] [cd rd] standin_adc
Ainv rd rst standin_inv
Ad2 d2b cd nul1 rst d2 d2b standin_dff
Ad4 d4b d2 nul1 rst d4 d4b standin_dff
Adac [d2 d2b d4 d4b] [div2 div2b div4 div4b] standin_dac
.ends

* gate_en through one 100 ps tap; opens while the strobe is low, closes
* after the div4 rising edge that follows the delayed gate_en falling
.subckt dqs_gate inp inn gate_en gf0 gf1 gf2 gf3 div4 pd_n out open rstn vdd vss
Aadc [inp gate_en div4 pd_n] [sd ge d4 pd] standin_adc
Adly ge ged standin_gate_delay
Apdn pd pdb standin_inv
Alow sd sdb standin_inv
Agn ged gnb standin_inv
Aclosing gnb d4 nul1 pdb closing closingb standin_dff
Ahold [ged opened] held standin_or
Aarm [held closingb] armed standin_and
Alatch armed sdb nul1 pdb opened openedb standin_latch
Aout [sd opened] outd standin_and
Adac [outd opened opened] [out open rstn] standin_dac
.ends

.subckt dly_coarse in c3 c4 c5 c6 out vdd vss
T1 in vss x vss Z0=100 TD={20p + floor(standin_dqs_code/8)*10p}
R1 x vss 100
B1 out vss V = V(x)
.ends

.subckt dly_fine in c0 c1 c2 out vdd vss
T1 in vss x vss Z0=100 TD={5p + (standin_dqs_code - 8*floor(standin_dqs_code/8))*1.25p}
R1 x vss 100
B1 out vss V = V(x)
.ends

.subckt clkbuf in pd_n clk clkb vdd vss
Bp clk vss V = V(pd_n) > V(vdd)/2 ? V(in) : 0
Bn clkb vss V = V(pd_n) > V(vdd)/2 ? V(vdd) - V(in) : V(vdd)
.ends
