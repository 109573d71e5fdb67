ARTFUL line regulation with the code held, VREF at {vdd}, at 1.08 V and at 1.32 V

.include ../netlist/vref_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

* One transient: VREF settles at the corner's own supply, then at 1.08 V and at 1.32 V, each
* held for 35 us after a 1 us supply step. The whole supply range is the row's, so the
* corner's supply is only the first of the three.
vdd vdd 0 pwl(0 0 0.2u {vdd} 35.5u {vdd} 36.5u 1.08 70.5u 1.08 71.5u 1.32)

* Every stimulus swings to 1.32 V at the inverter inputs, so the inverters keep a clean
* 0 V to supply output at all three supplies.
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
tran 5n 105.2u uic

* A transient that stops early leaves every later measure on its old value, so nothing is
* printed unless the run reached its end.
let finished = time[length(time) - 1] gt 105.1e-6
if finished = 0
  echo "line: the transient stopped before 105.1 us, so no figure is printed"
  quit 1
end

* VREF averaged over the last seven whole RCK periods of each supply. A window from
* 50 ns after one RCK rise to 50 ns after the next holds exactly one period.
* Seven periods span less than half a ring of the loop, so a spread of 0.1 mV bounds
* what is left of it to about 0.16 mV. A supply at which VREF has not settled that far
* gives no figure, so the row fails.
let settled = 1
let levels = vector(3)
let spreads = vector(3)
let supplies = vector(3)
let segment = 0
while segment < 3
  let finish = 35.05e-6*(segment + 1)
  let lowest = 10
  let highest = -10
  let period = 0
  while period < 7
    let start = finish - 1e-6*(period + 1)
    let stop = start + 1e-6
    meas tran period_avg avg v(vref) from=$&start to=$&stop
    if period_avg lt lowest
      let lowest = period_avg
    end
    if period_avg gt highest
      let highest = period_avg
    end
    if period = 0
      let levels[segment] = period_avg
    end
    let period = period + 1
  end
  let start = finish - 1e-6
  meas tran supply_avg avg v(vdd) from=$&start to=$&finish
  let supplies[segment] = supply_avg
  let spreads[segment] = 1000*(highest - lowest)
  if spreads[segment] ge 0.1
    let settled = 0
  end
  let segment = segment + 1
end

let vref_nominal_mv = 1000*levels[0]
let vref_low_mv = 1000*levels[1]
let vref_high_mv = 1000*levels[2]
let dvref_mv = 1000*(vecmax(levels) - vecmin(levels))
let spread_nominal_mv = spreads[0]
let spread_low_mv = spreads[1]
let spread_high_mv = spreads[2]
let supply_nominal_v = supplies[0]
let supply_low_v = supplies[1]
let supply_high_v = supplies[2]
if settled = 1
  echo "dvref_mv = $&dvref_mv"
  echo "vref_nominal_mv = $&vref_nominal_mv"
  echo "vref_low_mv = $&vref_low_mv"
  echo "vref_high_mv = $&vref_high_mv"
else
  echo "line: VREF has not settled to 0.1 mV at every supply, so no VREF figure is printed"
end
echo "spread_nominal_mv = $&spread_nominal_mv"
echo "spread_low_mv = $&spread_low_mv"
echo "spread_high_mv = $&spread_high_mv"
echo "supply_nominal_v = $&supply_nominal_v"
echo "supply_low_v = $&supply_low_v"
echo "supply_high_v = $&supply_high_v"
.endc
.end
