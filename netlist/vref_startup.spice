* ARTFUL start-up
.subckt vref_startup VA VDRV X LATE LATEB ENB PDS VDD VSS

* armed latch, set in power-down and released late in evaluate once VA clears the replica level
* act wins at power-up: its pull-up is the stronger one and actb carries the larger capacitance
xla act actb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlan act actb VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xlb actb act VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xlbn actb act VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcla VDD act VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclb VSS actb VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* arm: ENB pulls actb low against the 0.15/0.5 pull-up
xarm actb ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release: only while LATE, because every recharge looks like the zero-current state, and only
* in the second LATE that finds VA above the replica level, so the clamp has one more recharge
* to bring the gates onto its level and the loop starts from settled gates
xrl1 act LATE rs1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrl2 rs1 rel rs2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrl3 rs2 seen VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* first finding, taken in LATE and passed on once LATE falls
xfp found foundb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfn found foundb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xfbp foundb found VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xfbn foundb found VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfs1 foundb LATE fs VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfs2 fs rel VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfr found ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp seen seenb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsn seen seenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsbp seenb seen VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsbn seenb seen VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xss1 seenb LATEB ss VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xss2 ss found VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr seen ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* go: set by the first LATE after enable, so the clamp never starts inside a recharge
xgp go gon VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xgn go gon VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xgbp gon go VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xgbn gon go VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xgs gon LATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgr go ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* det = act and go and EN, so nothing runs in power-down. det and hold fall slowly at release
* (0.15/20 um pull-downs, about 30 ns), because a sharp release stalled ngspice in npn13G2
xdp1 dn1 actb VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdp2 dn2 gon dn1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdp3 det ENB dn2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn1 det actb VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdn2 det gon VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdn3 det ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* hold = act and EN: x goes onto its replica level from enable, ahead of the clamp, so the
* clamp's first fall of VDRV cannot pull x (and through the pair's gate the core) below ground
xhp1 hn1 actb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhp2 hold ENB hn1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn1 hold actb VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xhn2 hold ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xihp holdb hold VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xihn holdb hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid detb det VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xidn detb det VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* release level: a replica of Q1 (4 units, base on VA) against about 35 nA from PDS. Its
* collector falls once Q1 carries about 1/50 of its working current, which puts the level
* VT ln(50), about 100 mV at 27 C, below VBE1 and tracks VBE1 over temperature. Self-heating
* is off because the replica carries tens of nA and npn13G2's thermal node stalls ngspice there.
xrq0 nq VA ne VSS npn13G2 Nx=1 selft=0
xrq1 nq VA ne VSS npn13G2 Nx=1 selft=0
xrq2 nq VA ne VSS npn13G2 Nx=1 selft=0
xrq3 nq VA ne VSS npn13G2 Nx=1 selft=0
xre ne det VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reference, eight 0.15/20 um in series behind a header. The stack stays on and idles at VDD
* through xqh, so its channels need no charge when det rises and nq starts high
xrh ni0 detb PDS VDD sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri0 ni1 VSS ni0 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri1 ni2 VSS ni1 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri2 ni3 VSS ni2 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri3 ni4 VSS ni3 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri4 ni5 VSS ni4 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri5 ni6 VSS ni5 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri6 ni7 VSS ni6 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xri7 nq VSS ni7 VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* collector high while idle, so rel stays low
xqh nq det VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrp rel nq VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrn rel nq VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* VDRV clamp: while det, about 2 uA of sink pull VDRV down onto a replica of a branch device,
* so the next recharge hands every gate about its working voltage. The replica runs at about a
* third of a branch's current because the plates add k VSG to every gate in evaluate, and with
* a 0.3/5.5 um sink the gates carried 11 to 17 uA under the clamp. The header keeps the idle
* diode node off PDS, where it leaked 10 nA into VDRV through the open gate at ff_hot.
xph pc detb PDS VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc nc nc pc VDD sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xnc nc det VSS VSS sg13_lv_nmos w=0.3u l=22u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcn nc det VDRV VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp nc detb VDRV VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the amplifier's integrating node onto a replica of its output device, so the output stage
* holds VDRV there once the latch releases instead of starting from x = 0. The replica is fed
* through 50 kOhm, because leg P's own current is resistor-defined too. At 3.6/8 um it runs at
* 1.7 times the output device's current density and holds x about 40 mV above its working
* level at tt, -40 C. At 2.4/8 um x sat 95 mV high there, the core carried three times its
* final current under the clamp, and the faster output stage turned the amplifier's correction
* after the release into a drop below the level where 3 mV of input offset holds the core down.
* A fixed PMOS source left x up to 70 mV low at ss, 1.08 V, 85 C, and VDRV then rose at the
* release and dropped the core to a third of its current. The 13 uA also outrun the clamp's
* fall of VDRV, which the Miller capacitor copies onto x.
* two 2/0.5 um headers in series: one 1/0.13 um header leaked 4 nA into the replica at ff_hot
xpk0 nh holdb PDS VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpk1 nk holdb nh VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr nk nr VSS rppd w=0.5u l=98u b=0
xnx nr nr VSS VSS sg13_lv_nmos w=3.6u l=8u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xxn nr hold X VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xxp nr holdb X VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xwq nq VSS cparasitic c=5f
.ends vref_startup
