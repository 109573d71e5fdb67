* ARTFUL analog top with every mirror drain and its load brought out as a pin pair
.include vref_core.spice
.subckt vref_open RCK CLK EN SEARCH SEARCHB C5 C4 C3 C2 C1 C0 VREF CMP
+ DA LA DB LB DO LO DT LT DP LP PDS VDD VSS

xph RCK CLK EN SEARCH rec recb evl evlb hold holdb late lateb enb VDD VSS vref_phase
xmir DA DB DO DT DP LP rec recb evl evlb VDD VSS bus pbias go vref_mirror
xarr go LP recb evl C5 C4 C3 C2 C1 C0 VDD VSS vref_array
xcore LA LB LO ampp vol tapl VREF SEARCH SEARCHB hold holdb enb VDD VSS vref_core
xamp ampp LA LP x LT late SEARCH SEARCHB EN enb VDD VSS lateb bus evl evlb pbias vref_amp
xst LA LP x late lateb enb PDS VDD VSS vref_startup
xcmp vol tapl CLK SEARCH CMP VDD VSS vref_comp
.ends vref_open
