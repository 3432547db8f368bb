.subckt aru_ctrl pdc lpc g0c g1c pd lp g0 g1 vddd vdd vss

* CORE-LEVEL INVERTERS
* The lv NMOS leaks least at the shortest channel (its halo) and the lv PMOS at a long one, about 0.5 and
* 0.1 nA off at ff and 85 C.
XPDIN pdcb pdc vss vss sg13_lv_nmos w=0.3u l=0.13u
XPDIP pdcb pdc vddd vddd sg13_lv_pmos w=0.3u l=1u
XLPIN lpcb lpc vss vss sg13_lv_nmos w=0.3u l=0.13u
XLPIP lpcb lpc vddd vddd sg13_lv_pmos w=0.3u l=1u
XG0IN g0cb g0c vss vss sg13_lv_nmos w=0.3u l=0.13u
XG0IP g0cb g0c vddd vddd sg13_lv_pmos w=0.3u l=1u
XG1IN g1cb g1c vss vss sg13_lv_nmos w=0.3u l=0.13u
XG1IP g1cb g1c vddd vddd sg13_lv_pmos w=0.3u l=1u

* SHIFTER PD
* The pull-downs see 1.08 V of gate drive against a latch PMOS with the full supply on its gate,
* so the NMOS are wide and the PMOS long and narrow. The force NMOS also cuts the latch PMOS that
* would fight it. Once vddd is high enough, an input pull-down overrides the other latch PMOS while
* force is still high, so the output gate is forced as well. Its long channels limit the current
* while a latch node rests between the rails during a slow vddd ramp.
XPDNL pdl pdc vss vss sg13_hv_nmos w=4u l=0.6u
XPDNH pdh pdcb vss vss sg13_hv_nmos w=4u l=0.6u
XPDPL pdl pdh pdq vdd sg13_hv_pmos w=0.3u l=2u
XPDPG pdq force vdd vdd sg13_hv_pmos w=0.3u l=0.5u   ; off while forced
XPDPH pdh pdl vdd vdd sg13_hv_pmos w=0.3u l=2u
XPDF pdl force vss vss sg13_hv_nmos w=1u l=0.6u   ; safe state pd = 1
XPDON pd pdl pdn vss sg13_hv_nmos w=0.3u l=2u
XPDOR pdn ready vss vss sg13_hv_nmos w=0.3u l=2u
XPDOP pd pdl vdd vdd sg13_hv_pmos w=0.3u l=1u
XPDOS pd ready vdd vdd sg13_hv_pmos w=0.3u l=1u   ; pd = 1 while forced

* SHIFTER LP
XLPNL lpl lpc vss vss sg13_hv_nmos w=4u l=0.6u
XLPNH lph lpcb vss vss sg13_hv_nmos w=4u l=0.6u
XLPPL lpl lph vdd vdd sg13_hv_pmos w=0.3u l=2u
XLPPH lph lpl lpq vdd sg13_hv_pmos w=0.3u l=2u
XLPPG lpq force vdd vdd sg13_hv_pmos w=0.3u l=0.5u   ; off while forced
XLPF lph force vss vss sg13_hv_nmos w=1u l=0.6u   ; safe state lp = 0
XLPON lp lpl vss vss sg13_hv_nmos w=0.3u l=2u
XLPOS lp force vss vss sg13_hv_nmos w=0.3u l=2u   ; lp = 0 while forced
XLPOP lpp lpl vdd vdd sg13_hv_pmos w=0.3u l=1u
XLPOR lp force lpp vdd sg13_hv_pmos w=0.3u l=1u

* SHIFTER G0
XG0NL g0l g0c vss vss sg13_hv_nmos w=4u l=0.6u
XG0NH g0h g0cb vss vss sg13_hv_nmos w=4u l=0.6u
XG0PL g0l g0h vdd vdd sg13_hv_pmos w=0.3u l=2u
XG0PH g0h g0l g0q vdd sg13_hv_pmos w=0.3u l=2u
XG0PG g0q force vdd vdd sg13_hv_pmos w=0.3u l=0.5u   ; off while forced
XG0F g0h force vss vss sg13_hv_nmos w=1u l=0.6u   ; safe state g0 = 0
XG0ON g0 g0l vss vss sg13_hv_nmos w=0.3u l=2u
XG0OS g0 force vss vss sg13_hv_nmos w=0.3u l=2u   ; g0 = 0 while forced
XG0OP g0p g0l vdd vdd sg13_hv_pmos w=0.3u l=1u
XG0OR g0 force g0p vdd sg13_hv_pmos w=0.3u l=1u

* SHIFTER G1
XG1NL g1l g1c vss vss sg13_hv_nmos w=4u l=0.6u
XG1NH g1h g1cb vss vss sg13_hv_nmos w=4u l=0.6u
XG1PL g1l g1h vdd vdd sg13_hv_pmos w=0.3u l=2u
XG1PH g1h g1l g1q vdd sg13_hv_pmos w=0.3u l=2u
XG1PG g1q force vdd vdd sg13_hv_pmos w=0.3u l=0.5u   ; off while forced
XG1F g1h force vss vss sg13_hv_nmos w=1u l=0.6u   ; safe state g1 = 0
XG1ON g1 g1l vss vss sg13_hv_nmos w=0.3u l=2u
XG1OS g1 force vss vss sg13_hv_nmos w=0.3u l=2u   ; g1 = 0 while forced
XG1OP g1p g1l vdd vdd sg13_hv_pmos w=0.3u l=1u
XG1OR g1 force g1p vdd sg13_hv_pmos w=0.3u l=1u

* CORE SUPPLY DETECTOR
* sense is held high only by the leakage of XDP, whose gate is on its source. The stacked NMOS must leak
* less than XDP with vddd at 0 V, and a VDD ramp lifts sense through XDC before either leakage matters.
* XDC is 20 times the wiring on sense, so that the ramp lifts it to within about 5 % of VDD. Lower, the
* Schmitt inverter conducts until XDP has charged sense the rest of the way.
XDN1 sense vddd dn1 vss sg13_hv_nmos w=2u l=1u   ; stacked for low leakage
XDN2 dn1 vddd dn2 vss sg13_hv_nmos w=2u l=1u
XDN3 dn2 vddd vss vss sg13_hv_nmos w=2u l=1u
XDP sense vdd vdd vdd sg13_hv_pmos w=2u l=0.5u   ; off, its leakage is the pull-up
XDC vdd sense cap_cmim w=20u l=20u

* SCHMITT INVERTER
* sense crosses the thresholds slowly while vddd ramps, so long channels hold the current through the
* inverter to a few uA meanwhile. It drives only the force inverter.
XSP1 sp sense vdd vdd sg13_hv_pmos w=0.5u l=2u
XSP2 ready sense sp vdd sg13_hv_pmos w=0.5u l=2u
XSP3 sp ready vss vdd sg13_hv_pmos w=0.5u l=2u
XSN1 sn sense vss vss sg13_hv_nmos w=0.5u l=2u
XSN2 ready sense sn vss sg13_hv_nmos w=0.5u l=2u
XSN3 sn ready vdd vss sg13_hv_nmos w=0.5u l=2u

* FORCE DRIVER
* Long channels for the same reason as the Schmitt inverter's, because ready moves slowly.
XFN force ready vss vss sg13_hv_nmos w=0.5u l=2u
XFP force ready vdd vdd sg13_hv_pmos w=1u l=2u
.ends
