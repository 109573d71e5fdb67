* ARTFUL start-up
.subckt vref_startup VA VDRV X LATE LATEB ENB PDS VDD VSS

* detector: det can rise only late in evaluate, when VA sits below about 0.3 V, and then
* holds through the recharge until VA rises, so the clamp below also sets the gates
xpl d1 LATEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* load about 0.1 uA, and only while LATE
xpw det VSS d1 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xnd det VA VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr det ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid detb det VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xidn detb det VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* VDRV clamp: while det, a 4 to 8 uA sink pulls VDRV down onto a replica of a branch device,
* so the next recharge hands every gate about its working voltage
xpc nc nc PDS VDD sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xnc nc det VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcn nc det VDRV VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp nc detb VDRV VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the amplifier's integrating node onto a replica of its output device at about 1 uA, so the
* output stage holds VDRV there once det falls instead of starting from x = 0
xpk nk detb PDS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr nr VSS nk VDD sg13_lv_pmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnx nr nr VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xxn nr det X VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xxp nr detb X VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vref_startup
