ARTFUL line regulation with the code held, VREF at 1.08 V and at 1.32 V

.include ../netlist/vref_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* One transient: the supply comes up to 1.08 V, VREF settles, then the supply moves to
* 1.32 V and VREF settles again. Two transients from power-up would each need about 28 us
* to settle within 0.1 mV, because the loop rings at about 70 kHz after a start.
vdd vdd 0 pwl(0 0 0.2u 1.08 30u 1.08 31u 1.32)

* Every stimulus swings to 1.32 V at the inverter inputs, so the inverters keep a clean
* 0 V to supply output at both supplies.
vrck rck_n 0 pulse(1.32 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse(1.32 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4
ven en_n 0 0
xien en en_n vdd 0 sg13g2_inv_1

* search off
vsearch search_n 0 1.32
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4

* Code 32 held. The figure is taken at the mid code, because the code moves the mirror
* ratio by a few percent and so changes the supply sensitivity only to second order.
vone one_n 0 0
vzero zero_n 0 1.32
xic5 c5 one_n vdd 0 sg13g2_inv_4
xic4 c4 zero_n vdd 0 sg13g2_inv_4
xic3 c3 zero_n vdd 0 sg13g2_inv_4
xic2 c2 zero_n vdd 0 sg13g2_inv_4
xic1 c1 zero_n vdd 0 sg13g2_inv_4
xic0 c0 zero_n vdd 0 sg13g2_inv_4

xdut rck clk en search searchb c5 c4 c3 c2 c1 c0 vref cmp vdd 0 vref_analog

* the next stage's gate
cload vref 0 1p

.save v(rck) v(vref)

.control
tran 5n 45.2u uic
set wr_singlescale
set wr_vecnames
wrdata line.dat v(rck) v(vref) v(vdd)

* last full RCK period at each supply
meas tran low_start when v(rck)=0.5 rise=1 td=28.9u
meas tran low_end when v(rck)=0.5 rise=1 td=29.9u
meas tran high_start when v(rck)=0.5 rise=1 td=43.9u
meas tran high_end when v(rck)=0.5 rise=1 td=44.9u
meas tran vref_low avg v(vref) from=$&low_start to=$&low_end
meas tran vref_high avg v(vref) from=$&high_start to=$&high_end

let vref_low_mv = 1000*vref_low
let vref_high_mv = 1000*vref_high
let dvref_mv = abs(vref_high_mv - vref_low_mv)
echo "dvref_mv = $&dvref_mv"
echo "vref_low_mv = $&vref_low_mv"
echo "vref_high_mv = $&vref_high_mv"
.endc
.end
