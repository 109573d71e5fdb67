Search logic in ngspice through d_cosim, one enable-time search

.include vref_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Raw mirror error in LSB, positive when the output branch current is high.
* 5.25 LSB rounds to code 27.
.param raw_error=5.25

vsupply vdd 0 {vdd}

* Stimulus, each through a kit inverter, so the sources are inverted
* CLK is high from 550 ns to 1050 ns of every period. EN rises at 2.2 us, after
* two CLK falls: Icarus sees no edge of en at time zero, so only a CLK fall with
* EN low resets the logic.
vclock clk_source 0 pulse({vdd} 0 549.5n 1n 1n 499n 1u)
venable en_source 0 pwl(0 {vdd} 2199.5n {vdd} 2200.5n 0)
vload load_source 0 {vdd}
vcode5 ci5_source 0 0
vcode4 ci4_source 0 {vdd}
vcode3 ci3_source 0 0
vcode2 ci2_source 0 {vdd}
vcode1 ci1_source 0 0
vcode0 ci0_source 0 {vdd}

xclock clk clk_source vdd 0 sg13g2_inv_1
xenable en en_source vdd 0 sg13g2_inv_1
xload load load_source vdd 0 sg13g2_inv_1
xcode5 ci5 ci5_source vdd 0 sg13g2_inv_1
xcode4 ci4 ci4_source vdd 0 sg13g2_inv_1
xcode3 ci3 ci3_source vdd 0 sg13g2_inv_1
xcode2 ci2 ci2_source vdd 0 sg13g2_inv_1
xcode1 ci1 ci1_source vdd 0 sg13g2_inv_1
xcode0 ci0 ci0_source vdd 0 sg13g2_inv_1

* Comparator stand-in
* It reads the code from the shell outputs and answers at once. The logic only
* samples it half a period after the strobe, so no latch is needed here.
bcode code_value 0 v = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
bcomplement complement_value 0 v = (32*v(c5b) + 16*v(c4b) + 8*v(c3b) + 4*v(c2b) + 2*v(c1b) + v(c0b)) / {vdd}
bcompare cmp_source 0 v = {vdd} / 2 * (1 - tanh(20 * ({raw_error} + v(code_value) - 32 - 0.5)))
xcompare cmp cmp_source vdd 0 sg13g2_inv_1

xlogic en clk cmp load ci5 ci4 ci3 ci2 ci1 ci0
+ search searchb ready c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b vdd 0 vref_logic

* Loads, switch gates and wire
cload_search search 0 50f
cload_searchb searchb 0 50f
cload_ready ready 0 10f
cload_c5 c5 0 50f
cload_c5b c5b 0 50f
cload_c4 c4 0 50f
cload_c4b c4b 0 50f
cload_c3 c3 0 50f
cload_c3b c3b 0 50f
cload_c2 c2 0 50f
cload_c2b c2b 0 50f
cload_c1 c1 0 50f
cload_c1b c1b 0 50f
cload_c0 c0 0 50f
cload_c0b c0b 0 50f

.control
tran 1n 20u
let half_supply = v(vdd)[0] / 2
meas tran code find v(code_value) at=19.5u
meas tran complement_code find v(complement_value) at=19.5u
meas tran search_rise when v(search)=$&half_supply rise=1
meas tran search_fall when v(search)=$&half_supply fall=1
meas tran ready_rise when v(ready)=$&half_supply rise=1
let search_us = search_rise * 1e6
let search_end_us = search_fall * 1e6
let ready_us = ready_rise * 1e6
print search_us search_end_us ready_us
.endc

.end
