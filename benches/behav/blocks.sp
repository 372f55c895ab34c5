* Behavioural stand-ins of the leaf blocks

* digital bridges and gates
.model beh_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
.model beh_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model beh_buf d_buffer(rise_delay=1p fall_delay=1p)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p)

* pad, ideal 200 fF and 20 ohm
.subckt pad_esd pad core vdd vss
Cp pad vss 200f
Rs pad core 20
.ends pad_esd

* CTLE, gain 1.0 at DC and +3 dB above a 500 MHz zero
.subckt ctle in ref outp outn ibias vdd vss
Rb ibias vss 10k
Rr1 vdd ref 25k
Rr2 ref vss 75k
Cr ref vss 1p
Bx nx vss V = v(in) - v(ref)
R1 nx ny 410
C1 nx ny 0.78p
R2 ny vss 1k
Bp op vss V = 0.625*v(vdd) + 0.5*1.41*v(ny)
Bn on vss V = 0.625*v(vdd) - 0.5*1.41*v(ny)
Rop op outp 200
Ron on outn 200
Cop outp vss 50f
Con outn vss 50f
.ends ctle

* DAC, 4.6 mV a code
.subckt thdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd vss
Bc code vss V = u(v(d0)-0.5*v(vdd)) + 2*u(v(d1)-0.5*v(vdd)) + 4*u(v(d2)-0.5*v(vdd))
+ + 8*u(v(d3)-0.5*v(vdd)) + 16*u(v(d4)-0.5*v(vdd)) + 32*u(v(d5)-0.5*v(vdd)) + 64*u(v(d6)-0.5*v(vdd))
Bp thp vss V = 0.625*v(vdd) + 0.5*4.6e-3*(v(code)-64)
Bn thn vss V = 0.625*v(vdd) - 0.5*4.6e-3*(v(code)-64)
.ends thdac

* slicer, a flip-flop on the threshold's sign
.subckt slicer inp inn thp thn clk q qb vdd vss
Bd nd vss V = (v(inp) - v(inn) - v(thp) + v(thn)) > 0 ? v(vdd) : 0
Aadc [nd clk] [dd dclk] beh_adc
Aff dd dclk NULL NULL dq dqb beh_dff
Adac [dq dqb] [q qb] beh_dac
.ends slicer

* demultiplexer
.subckt demux4 d clk clk2 clk4 q0 q1 q2 q3 vdd vss
* Shift on the bank clock and load on clk4, leaving clk2 unused
Aadc [d clk clk4] [dd dclk dclk4] beh_adc
Ar dd dclk NULL NULL s0 NULL beh_dff
A1 s0 dclk NULL NULL s1 NULL beh_dff
A2 s1 dclk NULL NULL s2 NULL beh_dff
A3 s2 dclk NULL NULL s3 NULL beh_dff
A4 s3 dclk NULL NULL s4 NULL beh_dff
Ao0 s4 dclk4 NULL NULL o0 NULL beh_dff
Ao1 s3 dclk4 NULL NULL o1 NULL beh_dff
Ao2 s2 dclk4 NULL NULL o2 NULL beh_dff
Ao3 s1 dclk4 NULL NULL o3 NULL beh_dff
Adac [o0 o1 o2 o3] [q0 q1 q2 q3] beh_dac
.ends demux4

* clock receiver, a tanh comparator on I
.subckt clkrx in ip im qp qm vbn ibias vdd vss
Rb ibias vss 10k
Rv vbn vss 10k
Bi ip vss V = 0.5*v(vdd)*(1 + tanh((v(in) - 0.75*v(vdd))/0.02))
Bm im vss V = v(vdd) - v(ip)
Rq qp vss 10k
Rqm qm vss 10k
Ci ip vss 5f
Cm im vss 5f
.ends clkrx

* rotator, its phase delay set by the lane script
.subckt rotator ip im qp qm op om c0 c1 c2 c3 c4 c5 vbn vdd vss
.model beh_dly d_buffer(rise_delay={beh_phase_ps*1e-12} fall_delay={beh_phase_ps*1e-12})
Aadc [ip] [din] beh_adc
Ad din dout beh_dly
Adac [dout] [op] beh_dac
Bm om vss V = v(vdd) - v(op)
.ends rotator

* limiter, a buffer
.subckt limiter inp inm out sense vbn vdd vss
Aadc [inp] [din] beh_adc
Ab din dout beh_buf
Adac [dout] [out] beh_dac
.ends limiter

* vernier, a buffer
.subckt dline in out c0 c1 c2 vdd vss
Aadc [in] [din] beh_adc
Ab din dout beh_buf
Adac [dout] [out] beh_dac
.ends dline

* clock generator, bank clocks and dividers
.subckt clkgen in ck_e ck_o ck2_e ck2_o ck4 ck250 vdd vss
Aadc [in] [din] beh_adc
Ab din de beh_buf
Ai din do beh_inv
A2e t2e de NULL NULL c2e t2e beh_dff
A2o t2o do NULL NULL c2o t2o beh_dff
A4 t4 c2e NULL NULL c4 t4 beh_dff
Adac [de do c2e c2o c4 t4] [ck_e ck_o ck2_e ck2_o ck4 ck250] beh_dac
.ends clkgen
