* ARTFUL core switches: search string, amplifier sense, hold switch, C_hold and comparator leads
.subckt vref_hold VB TOP VO LB AMPP VOL TAPL VREF SEARCH SEARCHB HOLD HOLDB ENB VDD VSS

* branch B to VB in normal use, to the search string in search; 4 uA through 4 um gates costs under 10 mV
xnbn LB SEARCHB VB VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbp LB SEARCH VB VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsn LB SEARCH TOP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsp LB SEARCHB TOP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* amplifier (+) sense, carries no current, so it reads VB or TOP without the branch switch drop
xapn AMPP SEARCHB VB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xapp AMPP SEARCH VB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xasn AMPP SEARCH TOP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xasp AMPP SEARCHB TOP VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold switch, small for low injection into C_hold
xhn VO HOLD VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp VO HOLDB VREF VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* C_hold 0.3 pF: the hold window is only the last 300 ns of evaluate, and VREF must follow the
* core's return after the search within a period, so R3 (C_hold + 1 pF load) is kept near 0.2 us
xch VREF VSS cap_cmim w=14.1u l=14.1u

* power-down: VO and VREF to ground so a wake starts from an empty C_hold
xpdo VO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdr VREF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator leads see the same wire load
xwvo VOL VSS cparasitic c=10f
xwtp TAPL VSS cparasitic c=10f
* 0.2 pF on VO stands for the amplifier's input on TOP in search, so that VO and the tap
* recover from the recharge dip at one rate
xcvo VO VSS cap_cmim w=11.2u l=11.2u
xwvb VB VSS cparasitic c=10f
xwtop TOP VSS cparasitic c=10f
xwvr VREF VSS cparasitic c=20f
.ends vref_hold
