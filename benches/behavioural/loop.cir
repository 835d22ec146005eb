Kaurel loop on behavioural blocks, for closing the loop before the transistors
* Development deck only: ideal sources stand for the IP's blocks here.
* tools/run_behavioural.py compiles the logic to ./loop_cosim and runs this deck.
.param vdd=1.8 fref=100e6 icp=100u rlf=3k c2=0.7p gm=0.67m iprop0=150u
.param ifix=0.718m lsb=1u kexp=0.9 tref0=0

* reference and constants
vref refa 0 pulse(0 {vdd} {tref0} 100p 100p {0.5/fref-100p} {1/fref})
vone one_a 0 {vdd}
vzero zero_a 0 0
abr [refa one_a zero_a] [dref one zero] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* detector: two flops and a reset gate of 100 ps
aup one dref zero rst up upn dff
adn one dfb zero rst dn dnn dff
.model dff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
arst [up dn] rst and_reset
.model and_reset d_and rise_delay=100p fall_delay=20p

* sign flop: set by a lone up, cleared by a lone dn
aset [up ~dn] sset and_fast
aclr [dn ~up] sclr and_fast
.model and_fast d_and rise_delay=10p fall_delay=10p
asr sset sclr one zero zero sign signn sign_latch
.model sign_latch d_srlatch sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* integral path and lock watch in d_cosim; vectors are listed MSB first
vrstb rstba 0 pwl(0 0 25n 0 25.1n {vdd})
abr2 [rstba] [rstb] to_logic
ahold zero hold hold_buffer
.model hold_buffer d_buffer rise_delay=1p fall_delay=1p
actl [dfb hold rstb sign dref] [done c7 c6 c5 c4 c3 c2 c1 c0] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim"] delay=10p
adac [c0 c1 c2 c3 c4 c5 c6 c7 up dn] [a0 a1 a2 a3 a4 a5 a6 a7 aup adn] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p

* pump, filter, transconductor, DAC
vcm vcm 0 0.9
bcp 0 vp i={icp*(v(aup)-v(adn))}
rlf vp vcm {rlf}
clf vp 0 {c2}
bgm 0 ictl i={max(0, min(2*iprop0, iprop0 + gm*(v(vp)-v(vcm))))}
bdac 0 ictl i={lsb*(v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)+64*v(a6)+128*v(a7))}
ifix 0 ictl {ifix}
vctl ictl 0 0

* ring as a phase integrator, f = 1 GHz (I / 1 mA)^kexp
bph 0 ph i={1e9*pwr(max(i(vctl),1e-6)/1e-3, kexp)}
cph ph 0 1 ic=0
bvco vco 0 v={vdd/2*(1+tanh(30*sin(2*pi*v(ph))))}
abr3 [vco] [dvco] to_logic
adiv dvco dfb divider
.model divider d_fdiv div_factor=10 high_cycles=5 i_count=0 rise_delay=30p fall_delay=30p
abr4 [dfb sign] [afb asign] to_analog
abr5 [done] [adone] to_analog

.option method=trap
.control
set num_threads=1
save vco refa afb aup adn asign adone vp a0 a1 a2 a3 a4 a5 a6 a7 i(vctl)
stop when v(adone) > 0.5
tran 5p 1.5u uic
set filetype=binary
write loop.raw
.endc
.end
