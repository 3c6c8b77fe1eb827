* oscillator and divider on phase, divider output only
.subckt osc_div vctrl div vdd vss f0=6e9 kv=1e9 k2=0 v0=0.35 ndiv=24 phi0=0 trise=20p

* phase beyond f0/ndiv*time, in cycles of the output, on a 1 nF integrator
* The source is off at time 0, so an operating point without uic starts it at phi0.
* The frequency is floored at f0/5 to keep the integrator sane far outside the fit.
Bphase vss phase I = 1n/ndiv * (time > 0 ? max(kv*(v(vctrl,vss)-v0) + k2*(v(vctrl,vss)-v0)^2, -0.8*f0) : 0)
Cphase phase vss 1n
Rphase phase vss 1e15

* square wave with 10-90 % edges of trise
Bdiv div vss V = v(vdd,vss) * 0.5 * (1 + tanh(2.197*ndiv/(2*pi*f0*trise) * sin(2*pi*(f0/ndiv*time + v(phase,vss) + phi0))))

* ngspice sets its step by the charge error of capacitors only, and a B-source edge
* with nothing but fF on it is stepped over, so a 1 pF copy makes it resolve each edge.
Bedge edge vss V = v(div,vss)
Cedge edge vss 1p
.ends osc_div
