* tintrim integer-N clock PLL, top level
.subckt pll ref ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine0 fine1 kvco0 kvco1 kvco2 m0 m1 m2
+ hold vtap0 vtap1 cpen isel0 isel1 divrstb clk_en div vhi vlo clk vdd vss

* detector and pump
xpfd ref div cpen up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd vss cp
xbias ibias vbp vdd vss bias

* filter, hold and ladder
xlf vctrl vmid hold vtap0 vtap1 vdd vss vrefhi vreflo c1t lf

* tracking window on C1's top plate
xwin c1t vrefhi vreflo vhi vlo vdd vss vwin

* oscillator
xvco vctrl vmid ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine0 fine1 kvco0 kvco1 kvco2 vbp ringclk ringdiv
+ vdd vss vco

* tile clock, gated on whole ring cycles
xgate ringclk clk_en gclk vdd vss clkgate
xbuf gclk clk vdd vss clkbuf

* feedback divider, N = 2 (8 + m)
xdiv2 ringdiv divrstb half halfb vdd vss div2
xdivm half m0 m1 m2 divrstb div vdd vss divm

* wire loads between blocks; vctrl runs to three varbanks
Cw_vctrl vctrl vss {3f*wscale*cspread}
Cw_up up vss {1f*wscale*cspread}
Cw_upb upb vss {1f*wscale*cspread}
Cw_dn dn vss {1f*wscale*cspread}
Cw_dnb dnb vss {1f*wscale*cspread}
Cw_ibias ibias vss {1f*wscale*cspread}
Cw_vbp vbp vss {1f*wscale*cspread}
Cw_vmid vmid vss {1f*wscale*cspread}
Cw_vrefhi vrefhi vss {1f*wscale*cspread}
Cw_vreflo vreflo vss {1f*wscale*cspread}
Cw_c1t c1t vss {1f*wscale*cspread}
Cw_ringclk ringclk vss {1f*wscale*cspread}
Cw_gclk gclk vss {1f*wscale*cspread}
Cw_ringdiv ringdiv vss {1f*wscale*cspread}
Cw_half half vss {1f*wscale*cspread}
Cw_halfb halfb vss {1f*wscale*cspread}
Cw_div div vss {1f*wscale*cspread}
Cw_clk clk vss {1f*wscale*cspread}
.ends pll
