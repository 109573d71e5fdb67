ARTFUL line regulation with the code held, VREF at 1.08 V and at 1.32 V

.include ../netlist/vref_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* One transient: VREF settles at 1.08 V, the supply steps to 1.32 V at 45.5 us, and VREF
* settles again. The loop rings at 60 to 70 kHz after a power-up or a supply step, and
* VREF takes 30 to 40 us to come within 0.1 mV, so each supply is held for 45 us.
vdd vdd 0 pwl(0 0 0.2u 1.08 45.5u 1.08 46.5u 1.32)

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

.save v(rck) v(vref) v(vdd)

.control
tran 5n 92.2u uic
set wr_singlescale
set wr_vecnames
wrdata line.dat v(rck) v(vref) v(vdd)

* VREF averaged over the last seven whole RCK periods at each supply. A window from
* 50 ns after one RCK rise to 50 ns after the next holds exactly one period.
meas tran low1 avg v(vref) from=38.05u to=39.05u
meas tran low2 avg v(vref) from=39.05u to=40.05u
meas tran low3 avg v(vref) from=40.05u to=41.05u
meas tran low4 avg v(vref) from=41.05u to=42.05u
meas tran low5 avg v(vref) from=42.05u to=43.05u
meas tran low6 avg v(vref) from=43.05u to=44.05u
meas tran low7 avg v(vref) from=44.05u to=45.05u
meas tran high1 avg v(vref) from=85.05u to=86.05u
meas tran high2 avg v(vref) from=86.05u to=87.05u
meas tran high3 avg v(vref) from=87.05u to=88.05u
meas tran high4 avg v(vref) from=88.05u to=89.05u
meas tran high5 avg v(vref) from=89.05u to=90.05u
meas tran high6 avg v(vref) from=90.05u to=91.05u
meas tran high7 avg v(vref) from=91.05u to=92.05u
meas tran vdd_low avg v(vdd) from=44.05u to=45.05u
meas tran vdd_high avg v(vdd) from=91.05u to=92.05u

compose lows values $&low1 $&low2 $&low3 $&low4 $&low5 $&low6 $&low7
compose highs values $&high1 $&high2 $&high3 $&high4 $&high5 $&high6 $&high7
let vref_low_mv = 1000*low7
let vref_high_mv = 1000*high7
let dvref_mv = abs(vref_high_mv - vref_low_mv)
let spread_low_mv = 1000*(vecmax(lows) - vecmin(lows))
let spread_high_mv = 1000*(vecmax(highs) - vecmin(highs))

* Seven periods span less than half a ring, so a spread of 0.1 mV bounds the ring to
* about 0.16 mV. A run that has not settled that far prints no figure, so the row fails.
if spread_low_mv lt 0.1 & spread_high_mv lt 0.1
  echo "dvref_mv = $&dvref_mv"
else
  echo "line: VREF has not settled, spread $&spread_low_mv mV at 1.08 V and $&spread_high_mv mV at 1.32 V"
end
echo "vref_low_mv = $&vref_low_mv"
echo "vref_high_mv = $&vref_high_mv"
echo "spread_low_mv = $&spread_low_mv"
echo "spread_high_mv = $&spread_high_mv"
echo "supply_low_v = $&vdd_low"
echo "supply_high_v = $&vdd_high"
.endc
.end
