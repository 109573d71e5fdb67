ARTFUL phase generator testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/vref_phase.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Clocks and logic inputs through kit inverters. EN rises at 2.05 us and SEARCH falls at 5.05 us,
* both on a CLK fall as from the logic. EN falls again at 7.3 us, in the middle of evaluate.
Vrck rck_src 0 pulse({vdd} 0 0 1n 1n 99n 1u)
Vclk clk_src 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
Ven en_src 0 pwl(0 {vdd} 2.05u {vdd} 2.051u 0 7.3u 0 7.301u {vdd})
Vsearch search_src 0 pwl(0 0 5.05u 0 5.051u {vdd})
Xrck rck rck_src vdrive 0 sg13g2_inv_1
Xclk clk clk_src vdrive 0 sg13g2_inv_1
Xen en en_src vdrive 0 sg13g2_inv_1
Xsearch search search_src vdrive 0 sg13g2_inv_1

Xdut rck clk en search rec recb evl evlb hold holdb late lateb enb vdd 0 vref_phase

* switch gates and wire
Crec rec 0 300f
Crecb recb 0 300f
Cevl evl 0 300f
Cevlb evlb 0 300f
Chold hold 0 300f
Choldb holdb 0 300f
Clate late 0 300f
Clateb lateb 0 300f
Cenb enb 0 300f

* At -40 C the operating point fails gmin and source stepping once the loop through both delay
* lines is closed, and ngspice falls back to a transient start. The power-down levels are given
* as the starting guess.
.nodeset v(rec)={vdd} v(recb)=0 v(evl)=0 v(evlb)={vdd} v(hold)=0 v(holdb)={vdd}
.nodeset v(late)=0 v(lateb)={vdd} v(enb)={vdd}

.control
tran 0.1n 8u 0 1n

meas tran vsup find v(vdd) at=1u
let vmid = 0.5 * vsup
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup

* Edge times are taken at mid-supply. A failed measure keeps the old value, so each time is
* first set to -1 s if it ends a gap and to 1 s if it starts one. A missing edge then gives a
* large negative gap instead of a plausible one.

* recharge to evaluate, at 3.1 us (search) and 6.1 us (hold)
let dead_ns = 1e9
let dead_max_ns = -1e9
foreach start 3u 6u
  let rec_fall = 1
  let recb_rise = 1
  let evl_rise = -1
  let evlb_fall = -1
  meas tran rec_fall when v(rec)=$&vmid fall=1 td=$start
  meas tran recb_rise when v(recb)=$&vmid rise=1 td=$start
  meas tran evl_rise when v(evl)=$&vmid rise=1 td=$start
  meas tran evlb_fall when v(evlb)=$&vmid fall=1 td=$start
  let gaps = vector(2)
  let gaps[0] = evl_rise - rec_fall
  let gaps[1] = evlb_fall - recb_rise
  let dead_ns = min(dead_ns, 1e9 * vecmin(gaps))
  let dead_max_ns = max(dead_max_ns, 1e9 * vecmax(gaps))
end

* evaluate to recharge, at 4 us and 7 us, with the late enable ending first
let late_lead_ns = 1e9
foreach start 3.5u 6.5u
  let evl_fall = 1
  let evlb_rise = 1
  let late_fall = 1
  let lateb_rise = 1
  let rec_rise = -1
  let recb_fall = -1
  meas tran evl_fall when v(evl)=$&vmid fall=1 td=$start
  meas tran evlb_rise when v(evlb)=$&vmid rise=1 td=$start
  meas tran late_fall when v(late)=$&vmid fall=1 td=$start
  meas tran lateb_rise when v(lateb)=$&vmid rise=1 td=$start
  meas tran rec_rise when v(rec)=$&vmid rise=1 td=$start
  meas tran recb_fall when v(recb)=$&vmid fall=1 td=$start
  let gaps = vector(2)
  let gaps[0] = rec_rise - evl_fall
  let gaps[1] = recb_fall - evlb_rise
  let dead_ns = min(dead_ns, 1e9 * vecmin(gaps))
  let dead_max_ns = max(dead_max_ns, 1e9 * vecmax(gaps))
  let closing = min(rec_rise, recb_fall)
  let late_lead_ns = min(late_lead_ns, 1e9 * (closing - max(late_fall, lateb_rise)))
end

* hold switch open before recharge at 7 us
let hold_fall = 1
let holdb_rise = 1
let rec_rise = -1
let recb_fall = -1
meas tran hold_fall when v(hold)=$&vmid fall=1 td=6.5u
meas tran holdb_rise when v(holdb)=$&vmid rise=1 td=6.5u
meas tran rec_rise when v(rec)=$&vmid rise=1 td=6.5u
meas tran recb_fall when v(recb)=$&vmid fall=1 td=6.5u
let hold_lead_ns = 1e9 * (min(rec_rise, recb_fall) - max(hold_fall, holdb_rise))

* output edges, 10 to 90 %
let edge_ns = 0
foreach node rec recb evl evlb hold holdb late lateb
  let rise_time = 1
  let fall_time = 1
  meas tran rise_time trig v($node) val=$&vlow rise=1 td=6u targ v($node) val=$&vhigh rise=1 td=6u
  meas tran fall_time trig v($node) val=$&vhigh fall=1 td=6u targ v($node) val=$&vlow fall=1 td=6u
  let edge_ns = max(edge_ns, 1e9 * max(rise_time, fall_time))
end
let rise_time = 1
let fall_time = 1
meas tran fall_time trig v(enb) val=$&vhigh fall=1 targ v(enb) val=$&vlow fall=1
meas tran rise_time trig v(enb) val=$&vlow rise=1 targ v(enb) val=$&vhigh rise=1
let edge_ns = max(edge_ns, 1e9 * max(rise_time, fall_time))

* skew within each complementary pair
let skew_ns = 0
foreach pair rec evl hold late
  let true_rise = 1
  let true_fall = 1
  let comp_rise = -1
  let comp_fall = -1
  meas tran true_rise when v($pair)=$&vmid rise=1 td=6u
  meas tran true_fall when v($pair)=$&vmid fall=1 td=6u
  meas tran comp_fall when v({$pair}b)=$&vmid fall=1 td=6u
  meas tran comp_rise when v({$pair}b)=$&vmid rise=1 td=6u
  let skew_ns = max(skew_ns, 1e9 * max(abs(true_rise - comp_fall), abs(true_fall - comp_rise)))
end

* Output levels against the truth table: power-down, both halves of a search period and of a
* hold period, and power-down again after enable falls in the middle of evaluate. The control
* language reads < and > as redirection, so the comparisons are written lt and gt.
compose check_times values 1.9u 3.07u 3.3u 3.8u 6.3u 6.8u 7.9u
compose rec_expect values 1 1 0 0 0 0 1
compose evl_expect values 0 0 1 1 1 1 0
compose hold_expect values 0 0 0 0 0 1 0
compose late_expect values 0 0 0 1 0 1 0
compose enb_expect values 1 0 0 0 0 0 1
let recb_expect = 1 - rec_expect
let evlb_expect = 1 - evl_expect
let holdb_expect = 1 - hold_expect
let lateb_expect = 1 - late_expect
let logic_errors = 0
foreach node rec recb evl evlb hold holdb late lateb enb
  let expect = {$node}_expect
  let index = 0
  while index lt length(check_times)
    let moment = check_times[index]
    let level = -1
    meas tran level find v($node) at=$&moment
    let high = expect[index]
    let right = high * (level gt vhigh) + (1 - high) * (level lt vlow) * (level gt -0.5)
    if right lt 0.5
      echo "wrong level on $node at $&moment s"
      let logic_errors = logic_errors + 1
    end
    let index = index + 1
  end
end

* supply current over one period with every output switching, and in power-down with the clocks running
meas tran idd_on avg i(vdd) from=6u to=7u
meas tran idd_off avg i(vdd) from=1u to=2u
let idd_na = -1e9 * idd_on
let idd_off_na = -1e9 * idd_off

print dead_ns dead_max_ns hold_lead_ns late_lead_ns edge_ns skew_ns idd_na idd_off_na logic_errors
.endc

.end
