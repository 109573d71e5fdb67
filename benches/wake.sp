ARTFUL wake from power-down at 1 MHz, search and hand-back

.include ../netlist/vref_open.spice
.include vref_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramps up in 0.2 us from zero, with every node starting at zero, since the
* operating point of the powered-down macro does not converge reliably
vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks: RCK high 0 to 100 ns, CLK high 550 to 1050 ns, through kit inverters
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

* zero-volt probes between each mirror drain and its load
xdut rck clk en search searchb c5 c4 c3 c2 c1 c0 vref cmp
+ da la db lb do lo dt lt dp lp pds vdd 0 vref_open
va da la 0
vb db lb 0
vo do lo 0
vt dt lt 0
vp dp lp 0
vpd vdd pds 0

* the next stage's gate
cload vref 0 1p

.save v(rck) v(en) v(clk) v(search) v(ready) v(vref) i(vb) i(vo) i(vdd) i(vpd)
.save v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(la) v(xdut.xcore.vb)

.control
* The logic's d_cosim instance makes ngspice cut trtol from 7 to 1, which nearly doubles the
* run time; 7 moves VREF by 0.2 mV and the mirror error by 0.002 % at tt.
set xtrtol=7
tran 5n 30u uic
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
wrdata wake.dat v(rck) v(en) v(clk) v(search) v(ready) v(vref) i(vb) i(vo) i(vdd) i(vpd) v(la) v(xdut.xcore.vb)
* the code the search handed back, read at the end of the run
meas tran c5v find v(c5) at=29.9u
meas tran c4v find v(c4) at=29.9u
meas tran c3v find v(c3) at=29.9u
meas tran c2v find v(c2) at=29.9u
meas tran c1v find v(c1) at=29.9u
meas tran c0v find v(c0) at=29.9u
meas tran vddv max v(rck)
let half = vddv/2
let code = 32*(c5v gt half) + 16*(c4v gt half) + 8*(c3v gt half) + 4*(c2v gt half) + 2*(c1v gt half) + (c0v gt half)
echo "code = $&code"
.endc
.end
