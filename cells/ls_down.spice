.subckt ls_down A Y VDDL VDD VSS

* Two inverters on VDDL. The first has hv gates, so it takes the 3.3 V input
* without stress; VDD is a port only to keep the shifters' pin order alike.
XMN1 YB A VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 3.3 V drive, small is enough
XMP1 YB A VDDL VDDL sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ off once A passes VDDL - |Vtp|
XMN2 Y YB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 1.08 V gate drive at slow_cold
XMP2 Y YB VDDL VDDL sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ balances the NMOS at 1.08 V

* WIRE LOADS
XW1 YB VSS cparasitic C=2f
XW2 Y VSS cparasitic C=10f                                                              $ route to the logic
.ends ls_down
