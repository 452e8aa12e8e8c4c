.subckt vi_converter VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IEXC IREF IBIAS_OTA IBIAS_CMP IBIAS_ISRC VDD VSS

* CORE OTA
* NMOS pair so that the output reaches the follower gate at VBG plus a body-affected
* V_GS (about 2.3 V at slow_cold and 3.0 V).
XMAP od VBG tail VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ weak inversion, gm about 15 uS at 0.5 uA
XMAN vg vr tail VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ as XMAP, matched pair
XMLD od od VDD VDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ load mirror, long for a low offset
XMLO vg od VDD VDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as XMLD
XMT tail m VSS VSS sg13_hv_nmos w=4u l=8u ng=2 as=1.52p ad=0.76p ps=9.52u pd=4.76u   $ tail, two 0.5 uA fingers of 2/8u
XCC vg VSS cap_cmim w=26u l=26u   $ 1 pF dominant pole, UGF near 2 MHz

* FOLLOWER
XMF y vg vr VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ wide, keeps V_GS low at 5 uA

* TRIMMED RESISTOR
* R_t = R0*(0.84 + 0.01*code) with R0 = 240 kohm. A set bit opens its bypass switch.
* Each switch is scaled with its segment, so R_on stays about 3 % of the segment it
* shorts and only scales the step. The smallest switch sits lowest, where V_GS is largest.
XRF1 vr rf1 VSS rppd w=0.5u l=98.4u   $ fixed 0.84*R0, less the closed switches at code 16
XRF2 rf1 rf2 VSS rppd w=0.5u l=98.4u   $ as XRF1
XRF3 rf2 rf3 VSS rppd w=0.5u l=98.4u   $ as XRF1
XRF4 rf3 r1 VSS rppd w=0.5u l=98.4u   $ as XRF1
XRS1 r1 r2 VSS rppd w=0.5u l=4.45u   $ 1 % of R0
XRS2 r2 r4 VSS rppd w=0.5u l=9.17u   $ 2 % of R0
XRS4 r4 r8 VSS rppd w=0.5u l=18.62u   $ 4 % of R0
XRS8 r8 r16 VSS rppd w=0.5u l=37.52u   $ 8 % of R0
XRS16 r16 VSS VSS rppd w=0.5u l=75.31u   $ 16 % of R0
XMS1 r1 bypass0 r2 VSS sg13_hv_nmos w=24u l=0.45u as=8.16p ad=8.16p ps=48.68u pd=48.68u   $ R_on about 66 ohm
XMS2 r2 bypass1 r4 VSS sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ R_on about 132 ohm
XMS4 r4 bypass2 r8 VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ R_on about 264 ohm
XMS8 r8 bypass3 r16 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ R_on about 528 ohm
XMS16 r16 bypass4 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ R_on about 1056 ohm

* TRIM INVERTERS
XMIP0 bypass0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ static, no current
XMIN0 bypass0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum logic
XMIP1 bypass1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XMIP0
XMIN1 bypass1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum logic
XMIP2 bypass2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XMIP0
XMIN2 bypass2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum logic
XMIP3 bypass3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XMIP0
XMIN3 bypass3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum logic
XMIP4 bypass4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XMIP0
XMIN4 bypass4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum logic

* PMOS MIRROR
* Every branch is built of 1 uA units: 5 in the core, 50 for IEXC and 1 for the NMOS
* side. The cascode gate y sits I_core*R_c below the mirror gate x, so the units
* see about 0.35 V of V_SD in every branch.
XRC x y VSS rppd w=0.5u l=117.8u   $ R_c 60 kohm, 0.3 V at 5 uA
XMCC x y pc VDD sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ core cascode, 5 uA
XMPC pc x VDD VDD sg13_hv_pmos w=15u l=4u ng=5 as=3.42p ad=3.42p ps=20.28u pd=20.28u   $ five 1 uA fingers of 3/4u, V_SG about 0.96 V at tt

* IEXC OUTPUT
XMCE IEXC y pe VDD sg13_hv_pmos w=200u l=1u as=68p ad=68p ps=400.7u pd=400.7u   $ ten core cascodes, same current density
XMPE pe x VDD VDD sg13_hv_pmos w=150u l=4u ng=50 as=29.64p ad=28.5p ps=175.76u pd=169.0u   $ fifty 1 uA fingers of 3/4u

* NMOS REFERENCE BRANCH
* One PMOS unit feeds two NMOS units through a self-biased cascode. The gate n sits
* I*R_n above m and biases every NMOS cascode.
XMCR n y pr VDD sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ cascode at the core density
XMPR pr x VDD VDD sg13_hv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ one 1 uA unit of 3/4u
XRN1 n nr VSS rppd w=0.5u l=216.3u   $ R_n 220 kohm, 0.22 V at 1 uA
XRN2 nr m VSS rppd w=0.5u l=216.3u   $ as XRN1
XMCN m n nd VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ cascode, weak inversion
XMND nd m VSS VSS sg13_hv_nmos w=4u l=8u ng=2 as=1.52p ad=0.76p ps=9.52u pd=4.76u   $ two 0.5 uA fingers of 2/8u, V_GS about 0.79 V at tt

* SUNK OUTPUTS
XMCREF IREF n nref VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 0.5 uA
XMNREF1 nref m VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.5 uA, one 2/8u unit
XMCOTA IBIAS_OTA n nota VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ 2 uA
XMNOTA nota m VSS VSS sg13_hv_nmos w=8u l=8u ng=4 as=2.28p ad=1.52p ps=14.28u pd=9.52u   $ four 0.5 uA fingers of 2/8u
XMCCMP IBIAS_CMP n ncmp VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 1 uA
XMNCMP ncmp m VSS VSS sg13_hv_nmos w=4u l=8u ng=2 as=1.52p ad=0.76p ps=9.52u pd=4.76u   $ two 0.5 uA fingers of 2/8u
XMCISRC IBIAS_ISRC n nisrc VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 1 uA
XMNISRC nisrc m VSS VSS sg13_hv_nmos w=4u l=8u ng=2 as=1.52p ad=0.76p ps=9.52u pd=4.76u   $ two 0.5 uA fingers of 2/8u

* START-UP
* An inverter supplied from VBG and driven by vr. While vr is low it pulls the mirror
* gate down and the mirrors wake. Once vr reaches VBG both devices are off, so the
* branch draws only leakage. The PMOS sits in its own well at VBG.
* The kick is drawn from x, never from y: through R_c it would drag the follower drain
* down to vr and hold the loop in a second stable state.
XMUP su vr VBG VBG sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ on only while vr is a threshold below VBG
XMUN su vr VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pulls su low once vr is up, no current
XMUS x su VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ a few uA of kick

* WIRE LOADS
XW1 vr VSS cparasitic C=5f
XW2 vg VSS cparasitic C=5f
XW3 x VSS cparasitic C=5f
XW4 y VSS cparasitic C=5f
XW5 n VSS cparasitic C=5f
XW6 m VSS cparasitic C=5f
XW7 IEXC VSS cparasitic C=5f
XW8 r1 VSS cparasitic C=5f

.ends
