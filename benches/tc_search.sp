ARTFUL tc, the enable-time search at ${temperature} C with the code read back

.include ${cells}
.include ${logic}

vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks as in the wake bench
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* EN rises at 2.3 us, after two CLK falls with EN low have reset the logic
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xien en en_n vdd 0 sg13g2_inv_1
vload load_n 0 {vdd}
xiload load load_n vdd 0 sg13g2_inv_1
vci ci_n 0 {vdd}
xici ci ci_n vdd 0 sg13g2_inv_1

xlogic en clk cmp load ci ci ci ci ci ci search searchb ready c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b vdd 0 vref_logic
xdut rck clk en search searchb c5 c4 c3 c2 c1 c0 vref cmp vdd 0 vref_analog
cload vref 0 1p

.save v(rck) v(search) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

.control
* The corner's own temperature is overridden here, because the code is always found at 27 C.
option temp=${temperature}
* d_cosim makes ngspice cut trtol to 1, which nearly doubles the run time
set xtrtol=7
* The run must end 0.3 us into an RCK period, where the held-code runs pick up its state.
tran 5n ${stop} uic
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
wrdata ${name}.dat v(rck) v(search) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
wrnodev ${name}.ic
.endc
.end
