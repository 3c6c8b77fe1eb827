* tintrim behavioural loop: XSPICE detector, B-source pump, real filter, osc_div

.param vdd=0.7 fref=250e6 ndiv=24 offset=-0.002 lag=100p
.param kvco=1.056e9 fosc={ndiv*fref*(1+offset)} vfix={vdd/2}
.param icp=45u rfilt=22k c1=5.2p c2=130f
.param tref=1n treset=40p tstop=1u

.include osc_div.sp

vdd vdd 0 {vdd}

* reference and divided clock with one edge shape, 1 fF wire each
Xref 0 ref vdd 0 osc_div f0={fref} kv=0 ndiv=1 phi0={-fref*tref} trise=20p
Xosc vctrl div vdd 0 osc_div f0={fosc} kv={kvco} k2=0 v0={vfix} ndiv={ndiv} phi0={-fosc/ndiv*(tref+lag)} trise=20p
Cwref ref 0 1f
Cwdiv div 0 1f

* detector: two flip-flops reset through an AND with treset
aadc [ref div] [dref ddiv] adc
apu dhi pullup
apd dlo pulldown
aup dhi dref dlo drst up upn dff
adn dhi ddiv dlo drst dn dnn dff
arst [up dn] drst reset
adac [up dn] [upa dna] dac
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=0)
.model pulldown d_pulldown(load=0)
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model reset d_and(rise_delay={treset} fall_delay=5p input_load=0)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=5p t_fall=5p)

* pump and filter
Bcp 0 vctrl I = icp * (v(upa) - v(dna)) / vdd
Rfilt vctrl c1top {rfilt}
C1 c1top 0 {c1}
C2 vctrl 0 {c2}

* adc_bridge sees an edge at the first time point past it: reltol 1e-4 puts
* points about 1.5 ps apart on the osc_div edges
.option reltol=1e-4
.ic v(vctrl)={vfix} v(c1top)={vfix}
.tran 5p {tstop} 0 20p uic

.control
set num_threads=1
option method=trap
run
wrdata behav.dat v(ref) v(div) v(vctrl)
echo tintrim-done
.endc
.end
