* igualperiod top level: the analog blocks, C_int, the sequencer's bridges and the wire
* loads between blocks. Decks include this file and define the d_cosim model igp_sequencer.

.subckt igualperiod VDD VSS VDDL VBG EXC REFP REFN NTCP NTCN OUT RSTN
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE1 MODE0

* BIAS AND EXCITATION
* TRIM<4:0> are static VDD-domain inputs from the PMIC's trim register, so they need
* no shifters.
XVI VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EXC IREF IBOTA IBCMP IBISRC VDD VSS vi_converter

* REFERENCE BUS
* Each pedestal unit takes about 1 pC from VBG at every edge. The bus carries its
* own 5 pF, so the kick seen by the OTA and the comparator stays near 0.1 V.
XCVBG VBG VSS cap_cmim w=57.74u l=57.74u                                                          $ 5 pF

* MODULATOR
XSEL REFP REFN NTCP NTCN VBG VG HREFP HREFN HNTCP HNTCN HOA HOB VDD VSS selector
XOTA VBG VG VINT IBOTA VDD VSS integrator_ota
XCINT VG VINT cap_cmim w=81.65u l=81.65u                   $ C_int = 10 pF, as C_s, for a 1:1 packet swing
XSRC SRCD1 SRCD2 SRCD3 IBISRC SRCVCN SRCSW1 SRCDU1 SRCSW2 SRCDU2 SRCSW3 SRCDU3 HPRE SRCNPR
+ SRCPP SRCPN VDD VSS isrc
XSRCC IREF IBISRC VPARK VG HCAL1 HDEL1 HCAL2 HDEL2 HCAL3 HPRE SRCD1 SRCD2 SRCD3 SRCVCN
+ SRCSW1 SRCDU1 SRCSW2 SRCDU2 SRCSW3 SRCDU3 SRCNPR SRCPP SRCPN VDD VSS isrc_control
XPARK VBG VPARK VPARK IBISRC VDD VSS vpark                 $ idle copy cells park here, never on VBG
XCMP VINT VBG IBCMP CMPH WDH VDD VSS comparator

* SEQUENCER
* The sequencer runs in Icarus through d_cosim. Its inputs come through kit buffers on
* VDDL and its outputs leave through kit buffers, so the shifters see real edges.
XLDC CMPH CMPL VDDL VDD VSS ls_down
XLDW WDH WDL VDDL VDD VSS ls_down
XBI1 MODE1B MODE1 VDDL VSS sg13g2_buf_1
XBI0 MODE0B MODE0 VDDL VSS sg13g2_buf_1
XBIR RSTNB RSTN VDDL VSS sg13g2_buf_1
AIN [MODE1B MODE0B RSTNB WDL CMPL] [DM1 DM0 DRSTN DWD DCMP] igp_adc
AOUT [DM1 DM0 DRSTN DWD DCMP] [DREFP DREFN DNTCP DNTCN DOA DOB DCAL1 DDEL1 DCAL2 DDEL2 DCAL3 DPRE DOUT] igp_sequencer
AOB [DREFP DREFN DNTCP DNTCN DOA DOB DCAL1 DDEL1 DCAL2 DDEL2 DCAL3 DPRE DOUT]
+ [LREFP LREFN LNTCP LNTCN LOA LOB LCAL1 LDEL1 LCAL2 LDEL2 LCAL3 LPRE LOUT] igp_dac
.model igp_adc adc_bridge in_low={0.45*vlogic} in_high={0.55*vlogic} rise_delay=50p fall_delay=50p
.model igp_dac dac_bridge out_low=0 out_high={vlogic} t_rise=0.5n t_fall=0.5n

* OUTPUT BUFFERS ON VDDL
XBREFP BREFP LREFP VDDL VSS sg13g2_buf_1
XBREFN BREFN LREFN VDDL VSS sg13g2_buf_1
XBNTCP BNTCP LNTCP VDDL VSS sg13g2_buf_1
XBNTCN BNTCN LNTCN VDDL VSS sg13g2_buf_1
XBOA BOA LOA VDDL VSS sg13g2_buf_1
XBOB BOB LOB VDDL VSS sg13g2_buf_1
XBCAL1 BCAL1 LCAL1 VDDL VSS sg13g2_buf_1
XBDEL1 BDEL1 LDEL1 VDDL VSS sg13g2_buf_1
XBCAL2 BCAL2 LCAL2 VDDL VSS sg13g2_buf_1
XBDEL2 BDEL2 LDEL2 VDDL VSS sg13g2_buf_1
XBCAL3 BCAL3 LCAL3 VDDL VSS sg13g2_buf_1
XBPRE BPRE LPRE VDDL VSS sg13g2_buf_1
XBOUT OUT LOUT VDDL VSS sg13g2_buf_4                       $ drives the pin and the host's input

* UP SHIFTERS
XLREFP BREFP HREFP VDDL VDD VSS ls_up
XLREFN BREFN HREFN VDDL VDD VSS ls_up
XLNTCP BNTCP HNTCP VDDL VDD VSS ls_up
XLNTCN BNTCN HNTCN VDDL VDD VSS ls_up
XLOA BOA HOA VDDL VDD VSS ls_up
XLOB BOB HOB VDDL VDD VSS ls_up
XLCAL1 BCAL1 HCAL1 VDDL VDD VSS ls_up
XLDEL1 BDEL1 HDEL1 VDDL VDD VSS ls_up
XLCAL2 BCAL2 HCAL2 VDDL VDD VSS ls_up
XLDEL2 BDEL2 HDEL2 VDDL VDD VSS ls_up
XLCAL3 BCAL3 HCAL3 VDDL VDD VSS ls_up
XLPRE BPRE HPRE VDDL VDD VSS ls_up

* WIRE LOADS
XW1 VG VSS cparasitic C=30f                                   $ summing node: OTA, isrc, C_int
XW2 VINT VSS cparasitic C=30f                                 $ integrator to comparator
XW3 VBG VSS cparasitic C=80f                                 $ reference bus to four blocks
XW4 EXC VSS cparasitic C=40f                                  $ excitation route to its pad
XW5 IREF VSS cparasitic C=20f
XW6 CMPH VSS cparasitic C=10f
XW7 WDH VSS cparasitic C=10f
XW8 VPARK VSS cparasitic C=20f                                $ park line to the current source

* Routes from the logic's buffers to the shifters at the analog edge of the macro
XWBREFP BREFP VSS cparasitic C=30f
XWBREFN BREFN VSS cparasitic C=30f
XWBNTCP BNTCP VSS cparasitic C=30f
XWBNTCN BNTCN VSS cparasitic C=30f
XWBOA BOA VSS cparasitic C=30f
XWBOB BOB VSS cparasitic C=30f
XWBCAL1 BCAL1 VSS cparasitic C=30f
XWBDEL1 BDEL1 VSS cparasitic C=30f
XWBCAL2 BCAL2 VSS cparasitic C=30f
XWBDEL2 BDEL2 VSS cparasitic C=30f
XWBCAL3 BCAL3 VSS cparasitic C=30f
XWBPRE BPRE VSS cparasitic C=30f
.ends igualperiod
