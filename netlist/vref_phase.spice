* ARTFUL phase generator
.subckt vref_phase RCK CLK EN SEARCH REC RECB EVL EVLB HOLD HOLDB LATE LATEB ENB VDD VSS

* enable
XNEN1 en_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u                 $ minimum, light input load
XPEN1 en_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ minimum, light input load
XNEN2 en_buf en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ fanout 3 to the driver
XPEN2 en_buf en_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u              $ fanout 3 to the driver
XNEN3 ENB en_buf VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 300 fF in 1.5 ns at ss_cold
XPEN3 ENB en_buf VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ 300 fF in 1.5 ns at ss_cold

* phase request
* With EN low the request stays at recharge, so REC is high and EVL, HOLD and LATE are low.
XNEVA evaluate RCK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ one gate load
XNEVB evaluate en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ one gate load
XPEVA evaluate_stack RCK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ series pair, twice the width
XPEVB evaluate en_n evaluate_stack VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair, twice the width
XNRQ recharge evaluate VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ one gate load
XPRQ recharge evaluate VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ one gate load

* non-overlap
* A phase starts only once the other output has fallen and its ramp, charged by a starved
* pull-up, has crossed the next threshold. That is about 10 ns at every corner, and the
* ramp resets within a gate delay so that a phase can end at once.
XNRCA rec_core evaluate VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ one gate load
XNRCB rec_core evl_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ one gate load
XPRCA rec_stack evaluate VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ series pair, twice the width
XPRCB rec_core evl_late rec_stack VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, twice the width
XNECA evl_core recharge VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ one gate load
XNECB evl_core rec_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ one gate load
XPECA evl_stack recharge VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ series pair, twice the width
XPECB evl_core rec_late evl_stack VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, twice the width
XPRD1 rec_ramp REC VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u               $ starved pull-up, sets the dead time
XNRD1 rec_ramp REC VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ quick reset of the ramp
XCRD1 VSS rec_ramp VSS VSS sg13_lv_nmos w=2u l=1.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ ramp capacitor, 2.4 um2 of gate
XNRD2 rec_late rec_ramp VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ minimum, one gate load
XPRD2 rec_late rec_ramp VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ minimum, one gate load
XPED1 evl_ramp EVL VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u               $ starved pull-up, sets the dead time
XNED1 evl_ramp EVL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ quick reset of the ramp
XCED1 VSS evl_ramp VSS VSS sg13_lv_nmos w=2u l=1.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ ramp capacitor, 2.4 um2 of gate
XNED2 evl_late evl_ramp VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ minimum, one gate load
XPED2 evl_late evl_ramp VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ minimum, one gate load

* hold start
* The hold switch closes about 125 ns after CLK's rise, not on it, because the branch currents
* are still recovering from the recharge at CLK's rise and C_hold would take that dip as a step.
* The ramp is reset within a gate delay of CLK's fall, and the delay is 118 to 128 ns over corners.
XNCK1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ minimum, light input load
XPCK1 clk_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u               $ minimum, light input load
XPHR1 hold_ramp clk_n VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ starved pull-up, sets the delay
XNHR1 hold_ramp clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ quick reset of the ramp
XCHR1 VSS hold_ramp VSS VSS sg13_lv_nmos w=4u l=1.9u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ ramp capacitor, 7.6 um2 of gate
XNHR2 hold_start_n hold_ramp VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ long, little crowbar current on the slow ramp
XPHR2 hold_start_n hold_ramp VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ long, little crowbar current on the slow ramp
XNHR3 hold_start hold_start_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the NAND3 pair
XPHR3 hold_start hold_start_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the NAND3 pair

* late cut in search
* In search LATE ends once a second ramp, started on CLK's rise, crosses its threshold. The ramp
* is fastest at ff and -40 C, where the search loop has the most gain and rang with m near -1 at
* 1.08 V, and it runs past RCK's rise at the slow and hot corners, where LATE keeps its full
* length. It is held at ground outside search, so it draws nothing in normal use. A smaller
* ramp that cut LATE about 380 ns after CLK's rise at ff, 85 C, 1.32 V stalled ngspice in
* npn13G2 there.
XPCT1 cut_feed search_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ minimum, off outside search
XPCT2 cut_ramp clk_n cut_feed VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ starved pull-up, same as the hold ramp's
XNCT1 cut_ramp clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ quick reset of the ramp
XNCT2 cut_ramp search_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ holds the ramp low outside search
XCCT1 VSS cut_ramp VSS VSS sg13_lv_nmos w=4u l=8.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ 34 um2 of gate, 329 ns at ff, -40 C, 1.08 V and past RCK at ff, 85 C, 1.32 V
XNCT3 cut_n cut_ramp VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u               $ long, little crowbar current on the slow ramp
XPCT3 cut_n cut_ramp VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ long, little crowbar current on the slow ramp
XNCT4 cut cut_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u                 $ minimum, one gate load
XPCT4 cut cut_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ minimum, one gate load
XNCT5 late_open_stack SEARCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ series pair, twice the width
XNCT6 late_open cut late_open_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ series pair, twice the width
XPCT5 late_open SEARCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ one gate load
XPCT6 late_open cut VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ one gate load

* late and hold enables
XNSN search_n SEARCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u          $ minimum, light input load
XPSN search_n SEARCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ minimum, light input load
XNLTA late_stack CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u          $ series three, three times the width
XNLTC late_stack2 late_open late_stack VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series three, three times the width
XNLTB late_core_n evaluate late_stack2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series three, three times the width
XPLTA late_core_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u          $ matches the NAND3 pull-down
XPLTB late_core_n evaluate VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ matches the NAND3 pull-down
XPLTC late_core_n late_open VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ matches the NAND3 pull-down
XNHDA hold_stack1 hold_start VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u         $ series three, three times the width
XNHDB hold_stack2 search_n hold_stack1 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series three, three times the width
XNHDC hold_core_n evaluate hold_stack2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series three, three times the width
XPHDA hold_core_n hold_start VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u          $ matches the NAND3 pull-down
XPHDB hold_core_n search_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ matches the NAND3 pull-down
XPHDC hold_core_n evaluate VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ matches the NAND3 pull-down

* recharge pair
XNRS1 rec_inv rec_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ fans out to two branches
XPRS1 rec_inv rec_core VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ fans out to two branches
XNRS2 rec_true rec_inv VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ matches the pass gate branch
XPRS2 rec_true rec_inv VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ matches the pass gate branch
XNRSG rec_inv VDD rec_pass VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ pass gate, one inverter delay
XPRSG rec_inv VSS rec_pass VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ pass gate, one inverter delay
XNRS3 rec_pre rec_true VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ predriver, fanout 2
XPRS3 rec_pre rec_true VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ predriver, fanout 2
XNRS4 recb_pre rec_pass VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ predriver, fanout 2
XPRS4 recb_pre rec_pass VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ predriver, fanout 2
XNRS5 REC rec_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ 300 fF in 1.5 ns at ss_cold
XPRS5 REC rec_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ 300 fF in 1.5 ns at ss_cold
XNRS6 RECB recb_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ 300 fF in 1.5 ns at ss_cold
XPRS6 RECB recb_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 300 fF in 1.5 ns at ss_cold

* evaluate pair
XNES1 evl_inv evl_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ fans out to two branches
XPES1 evl_inv evl_core VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ fans out to two branches
XNES2 evl_true evl_inv VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ matches the pass gate branch
XPES2 evl_true evl_inv VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ matches the pass gate branch
XNESG evl_inv VDD evl_pass VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ pass gate, one inverter delay
XPESG evl_inv VSS evl_pass VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ pass gate, one inverter delay
XNES3 evl_pre evl_true VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ predriver, fanout 2
XPES3 evl_pre evl_true VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ predriver, fanout 2
XNES4 evlb_pre evl_pass VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ predriver, fanout 2
XPES4 evlb_pre evl_pass VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ predriver, fanout 2
XNES5 EVL evl_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ 300 fF in 1.5 ns at ss_cold
XPES5 EVL evl_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ 300 fF in 1.5 ns at ss_cold
XNES6 EVLB evlb_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ 300 fF in 1.5 ns at ss_cold
XPES6 EVLB evlb_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 300 fF in 1.5 ns at ss_cold

* late pair
XNLS1 lateb_inv late_core_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ fans out to two branches
XPLS1 lateb_inv late_core_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ fans out to two branches
XNLS2 lateb_true lateb_inv VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ matches the pass gate branch
XPLS2 lateb_true lateb_inv VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ matches the pass gate branch
XNLSG lateb_inv VDD lateb_pass VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ pass gate, one inverter delay
XPLSG lateb_inv VSS lateb_pass VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ pass gate, one inverter delay
XNLS3 lateb_pre lateb_true VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ predriver, fanout 2
XPLS3 lateb_pre lateb_true VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ predriver, fanout 2
XNLS4 late_pre lateb_pass VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ predriver, fanout 2
XPLS4 late_pre lateb_pass VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ predriver, fanout 2
XNLS5 LATEB lateb_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ 300 fF in 1.5 ns at ss_cold
XPLS5 LATEB lateb_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 300 fF in 1.5 ns at ss_cold
XNLS6 LATE late_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ 300 fF in 1.5 ns at ss_cold
XPLS6 LATE late_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 300 fF in 1.5 ns at ss_cold

* hold pair
XNHS1 holdb_inv hold_core_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ fans out to two branches
XPHS1 holdb_inv hold_core_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ fans out to two branches
XNHS2 holdb_true holdb_inv VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ matches the pass gate branch
XPHS2 holdb_true holdb_inv VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ matches the pass gate branch
XNHSG holdb_inv VDD holdb_pass VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ pass gate, one inverter delay
XPHSG holdb_inv VSS holdb_pass VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ pass gate, one inverter delay
XNHS3 holdb_pre holdb_true VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ predriver, fanout 2
XPHS3 holdb_pre holdb_true VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ predriver, fanout 2
XNHS4 hold_pre holdb_pass VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ predriver, fanout 2
XPHS4 hold_pre holdb_pass VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ predriver, fanout 2
XNHS5 HOLDB holdb_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ 300 fF in 1.5 ns at ss_cold
XPHS5 HOLDB holdb_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 300 fF in 1.5 ns at ss_cold
XNHS6 HOLD hold_pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ 300 fF in 1.5 ns at ss_cold
XPHS6 HOLD hold_pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 300 fF in 1.5 ns at ss_cold

.ends vref_phase
