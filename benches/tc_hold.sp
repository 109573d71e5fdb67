ARTFUL tc, a stretch of a run at ${temperature} C with the code held at ${code}

.include ${cells}
.include ${state}

* The run picks up a saved state 0.3 us into an RCK period, with the supply up and EN high.
* The clocks are delayed to match, so RCK rises at 0.7 us and CLK at 0.25 us.
vdd vdd 0 {vdd}
vrck rck_n 0 pulse({vdd} 0 700n 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 250n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4
ven en_n 0 0
xien en en_n vdd 0 sg13g2_inv_1

* search off
vsearch search_n 0 {vdd}
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4

* code bits, each source at the complement of its bit
vc5 c5_n 0 ${c5_n}
vc4 c4_n 0 ${c4_n}
vc3 c3_n 0 ${c3_n}
vc2 c2_n 0 ${c2_n}
vc1 c1_n 0 ${c1_n}
vc0 c0_n 0 ${c0_n}
xic5 c5 c5_n vdd 0 sg13g2_inv_4
xic4 c4 c4_n vdd 0 sg13g2_inv_4
xic3 c3 c3_n vdd 0 sg13g2_inv_4
xic2 c2 c2_n vdd 0 sg13g2_inv_4
xic1 c1 c1_n vdd 0 sg13g2_inv_4
xic0 c0 c0_n vdd 0 sg13g2_inv_4

xdut rck clk en search searchb c5 c4 c3 c2 c1 c0 vref cmp vdd 0 vref_analog
cload vref 0 1p

.save v(rck) v(vref)

.control
option temp=${temperature}
* no uic: the operating point holds every node at its saved value
tran 5n ${stop}
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
wrdata ${name}.dat v(rck) v(vref)
wrnodev ${name}.ic
.endc
.end
