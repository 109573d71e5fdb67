* ARTFUL error amplifier
.subckt vref_amp INP INN VDRV X LT INT SEARCH SEARCHB EN ENB VDD VSS

* bias from the mirror's leg T, about 1 uA
xnd LT LT VSS VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* tails, 0.23 uA a side; the 1.4 MOhm between the sources is shorted outside search, and in
* search it drops gm by 5.6 to cancel the string's extra loop gain while the slew rate stays
xnta ta LT VSS VSS sg13_lv_nmos w=2.4u l=4u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xntb tb LT VSS VSS sg13_lv_nmos w=2.4u l=4u as=0.82p ad=0.82p ps=5.48u pd=5.48u
* integrate only while INT (late evaluate), so the recharge dip and the plate charge never reach the pair
xnia sa INT ta VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnib sb INT tb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdeg sa sb VSS rppd w=0.5u l=2700u b=0
xdn sa SEARCHB sb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp sa SEARCH sb VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, weak inversion, 20/2 um each: offset sigma 0.9 mV from the kit's matching
xn1 x INP sa VSS sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xn2 y INN sb VSS sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* mirror load, diode on the VA side so VDRV rises with VB - VA
xp1 x y VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 y y VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, 0.3/8 um so x sits near 0.6 V at 1 uA, well above the pair's tail: this NMOS sinks against the mirror's leg P (1 uA, sharing T's gate) and takes the
* plate charge at each evaluate start. A source biased from T would turn VDRV's bias loop positive
xno VDRV x VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* Miller capacitor, integrating node x
xcc VDRV x cap_cmim w=31.6u l=31.6u

* power-down: VDRV to VDD, so every mirror gate sits at VDD, and x and the bias to ground
xne2 x ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpe2 VDRV EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne1 LT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xwx x VSS cparasitic c=10f
.ends vref_amp
