* Co-simulation shell of the search logic (vref_sar in Icarus through d_cosim)

* The model needs build/rtl/vref_sar.vvp from 'make rtl'. signoff replaces $ROOT
* with the project root, and a plain ngspice run must do the same. Hold EN low
* over at least one CLK fall after time zero, because Icarus sees no edge of en
* there and only a CLK fall with EN low resets the logic.
.model vref_sar_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_sar.vvp"] delay=200p

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt vref_logic EN CLK CMP LOAD CI5 CI4 CI3 CI2 CI1 CI0
+ SEARCH SEARCHB READY C5 C4 C3 C2 C1 C0 C5B C4B C3B C2B C1B C0B VDD VSS

* Inputs at mid-supply
* The digital nets carry a _d suffix because ngspice ignores case, and a net
* named like a port would tie the bridge to the analog node.
ainputs [%vd(EN VSS) %vd(CLK VSS) %vd(CMP VSS) %vd(LOAD VSS)
+ %vd(CI5 VSS) %vd(CI4 VSS) %vd(CI3 VSS) %vd(CI2 VSS) %vd(CI1 VSS) %vd(CI0 VSS)]
+ [en_d clk_d cmp_d load_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d] logic_in

* Search logic
asar [en_d clk_d cmp_d load_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d]
+ [search_d ready_d c5_d c4_d c3_d c2_d c1_d c0_d] vref_sar_icarus

* Both polarities of each output, one kit inverter each from the opposite bridge
aoutputs [~search_d search_d ~ready_d ~c5_d c5_d ~c4_d c4_d ~c3_d c3_d ~c2_d c2_d ~c1_d c1_d ~c0_d c0_d]
+ [%vd(searchb_drive VSS) %vd(search_drive VSS) %vd(readyb_drive VSS)
+ %vd(c5b_drive VSS) %vd(c5_drive VSS) %vd(c4b_drive VSS) %vd(c4_drive VSS)
+ %vd(c3b_drive VSS) %vd(c3_drive VSS) %vd(c2b_drive VSS) %vd(c2_drive VSS)
+ %vd(c1b_drive VSS) %vd(c1_drive VSS) %vd(c0b_drive VSS) %vd(c0_drive VSS)] logic_out

* Search and code bits switch gates across the macro, ready goes to one gate
xsearch SEARCH searchb_drive VDD VSS sg13g2_inv_4
xsearchb SEARCHB search_drive VDD VSS sg13g2_inv_4
xready READY readyb_drive VDD VSS sg13g2_inv_1
xc5 C5 c5b_drive VDD VSS sg13g2_inv_4
xc5b C5B c5_drive VDD VSS sg13g2_inv_4
xc4 C4 c4b_drive VDD VSS sg13g2_inv_4
xc4b C4B c4_drive VDD VSS sg13g2_inv_4
xc3 C3 c3b_drive VDD VSS sg13g2_inv_4
xc3b C3B c3_drive VDD VSS sg13g2_inv_4
xc2 C2 c2b_drive VDD VSS sg13g2_inv_4
xc2b C2B c2_drive VDD VSS sg13g2_inv_4
xc1 C1 c1b_drive VDD VSS sg13g2_inv_4
xc1b C1B c1_drive VDD VSS sg13g2_inv_4
xc0 C0 c0b_drive VDD VSS sg13g2_inv_4
xc0b C0B c0_drive VDD VSS sg13g2_inv_4
.ends
