.subckt isrc IREF IBIAS VBG VG CAL1 DEL1 CAL2 DEL2 CAL3 PRE VDD VSS

* BIAS
XMB0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 1 uA, VSG 1.2 V sets VCP = VDD - 1.2 V
XCB0 IBIAS VDD cap_cmim w=25.82u l=25.82u                                                         $ 1 pF against switching kicks
XMB1 VCN IBIAS VDD VDD sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ 0.25 uA
XMNB VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ VCN near 1 V, NMOS cascode gate
XCNB VCN VSS cap_cmim w=25.82u l=25.82u                                                           $ 1 pF
XMB2 D1R IBIAS VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ 0.5 uA into the NMOS replica

* REPLICAS
* The PMOS replica takes I_ref whenever no cell calibrates, so the IREF line stays
* at the calibration potential, and its gate is the preset level of M2 and M3.
* The NMOS replica's gate is the preset level of M1.
XRRP VDD SRP VSS rppd w=0.5u l=390u                                                               $ 195 kohm, 0.1 V at 0.5 uA like the cells
XMRP XRP GRP SRP VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ copy of M2
XMRPC GRP IBIAS XRP VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ copy of its cascode, drain on the gate
XRRN S1R VSS VSS rppd w=0.5u l=390u
XMRN X1R D1R S1R VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ copy of M1
XMRNC D1R VCN X1R VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I_REF STEERING
* The replica stays on the line for 30 ns after a calibration starts, so the path
* brings the cell's drain to the calibration potential before its hold switch
* closes, and it returns at once when the calibration ends, while the cell's path
* is still closed, so the line is never left without a load. Each control acts
* through a parallel pair of its direct and its slow copy, and the two pairs are
* in series.
XMSR1 GRP CAL2 SR1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSR2 GRP CAL2H SR1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSR3 SR1 CAL3 IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSR4 SR1 CAL3H IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CONTROL COPIES
* N*: inverted at once. D*: RC-delayed by about 6 ns, for a path that must open
* after its hold switch. H*: about 30 ns, for a hold switch that must close after
* its drain has reached the calibration potential. DEL*D: about 15 ns, for a
* delivery that must close after every path has opened.
XIC2 CAL2 NC2 VDD VSS isrc_inv
XIC3 CAL3 NC3 VDD VSS isrc_inv
XIC1 CAL1 NC1 VDD VSS isrc_inv
XID2 DEL2 ND2 VDD VSS isrc_inv
XID1 DEL1 ND1 VDD VSS isrc_inv
XIPR PRE NPR VDD VSS isrc_inv
XRC2 NC2 NC2D VSS rppd w=0.5u l=115u                                                              $ 60 kohm
XCC2 NC2D VSS cap_cmim w=8.2u l=8.2u                                                              $ 100 fF, 6 ns
XRC3 NC3 NC3D VSS rppd w=0.5u l=115u
XCC3 NC3D VSS cap_cmim w=8.2u l=8.2u
XRC1 NC1 NC1D VSS rppd w=0.5u l=115u
XCC1 NC1D VSS cap_cmim w=8.2u l=8.2u
XRP1 CAL1 CAL1D VSS rppd w=0.5u l=115u
XCP1 CAL1D VSS cap_cmim w=8.2u l=8.2u
XRP2 CAL2 CAL2H VSS rppd w=0.5u l=577u                                                            $ 300 kohm
XCP2 CAL2H VSS cap_cmim w=8.2u l=8.2u                                                             $ 100 fF, 30 ns
XRP3 CAL3 CAL3H VSS rppd w=0.5u l=577u
XCP3 CAL3H VSS cap_cmim w=8.2u l=8.2u
XRH2 NC2 NC2H VSS rppd w=0.5u l=577u
XCH2 NC2H VSS cap_cmim w=8.2u l=8.2u
XRH3 NC3 NC3H VSS rppd w=0.5u l=577u
XCH3 NC3H VSS cap_cmim w=8.2u l=8.2u
XRH1 CAL1 CAL1H VSS rppd w=0.5u l=577u
XCH1 CAL1H VSS cap_cmim w=8.2u l=8.2u
XRN1 NC1 NC1H VSS rppd w=0.5u l=577u
XCN1 NC1H VSS cap_cmim w=8.2u l=8.2u
XRD2 DEL2 DEL2D VSS rppd w=0.5u l=288u                                                            $ 150 kohm
XCD2 DEL2D VSS cap_cmim w=8.2u l=8.2u                                                             $ 100 fF, 15 ns
XRD1 DEL1 DEL1D VSS rppd w=0.5u l=288u
XCD1 DEL1D VSS cap_cmim w=8.2u l=8.2u

* COPY CELL M2, SOURCES INTO VG
XR2 VDD S2 VSS rppd w=0.5u l=390u                                                                 $ 195 kohm, 0.1 V of degeneration
XM2 X2 G2 S2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        $ moderate inversion, VSG 0.8 V
XC2 G2 VDD cap_cmim w=57.74u l=57.74u                                                             $ 5 pF hold
XMC2 D2 IBIAS X2 VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ cascode, holds X2 near VDD - 0.45 V
* The hold switch is a series pair: the fast half beside G2 opens first and
* isolates it, the slow half closes last, once the path has brought D2 to the
* calibration potential.
XMH2 G2 NC2 H2 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u                    $ hold switch, small for little charge
XMH2D H2 NC2H D2 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMHD2 G2 CAL2 HD2 VDD sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u                $ dummy, half width, opposite phase
XRHD2 HD2 G2 VSS rppd w=0.5u l=0.5u                                                               $ one square closes the dummy's channel
XMP2A D2 NC2 IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ path: parallel pair, opens late
XMP2B D2 NC2D IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2A D2 DEL2 DM2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ delivery: series pair, closes late
XMD2B DM2 DEL2D VG VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2A D2 NC2 K2A VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ park at VBG while idle
XMK2B K2A NC2D K2B VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMK2C K2B ND2 VBG VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMQ2 G2 NPR GRP VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ preset from the replica gate

* COPY CELL M3, HANDS I_REF TO M1
XR3 VDD S3 VSS rppd w=0.5u l=390u
XM3 X3 G3 S3 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        $ as M2
XC3 G3 VDD cap_cmim w=57.74u l=57.74u
XMC3 D3 IBIAS X3 VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH3 G3 NC3 H3 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMH3D H3 NC3H D3 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMHD3 G3 CAL3 HD3 VDD sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRHD3 HD3 G3 VSS rppd w=0.5u l=0.5u
XMP3A D3 NC3 IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B D3 NC3D IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3A D3 CAL1 D1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ into M1: its calibration path, opens late
XMT3B D3 CAL1D D1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK3A D3 NC3 K3A VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMK3B K3A NC3D K3B VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMK3C K3B NC1 K3C VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMK3D K3C NC1D VBG VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMQ3 G3 NPR GRP VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COPY CELL M1, SINKS FROM VG
XR1 S1 VSS VSS rppd w=0.5u l=390u
XM1 X1 G1 S1 VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        $ VGS 0.65 V
XC1 G1 VSS cap_cmim w=57.74u l=57.74u
XMC1 D1 VCN X1 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ cascode, holds X1 near 0.35 V
XMH1 G1 CAL1 H1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                 $ hold switch, series pair as in M2
XMH1D H1 CAL1H D1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* M3 and M1 carry about the same current, so nothing moves D1 from its delivery
* potential to its calibration potential. The NMOS replica pulls it there in the
* 30 ns before the hold switch closes.
XMPC1A D1 CAL1 PC1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u              $ pre-charge from the NMOS replica
XMPC1B PC1 NC1H D1R VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMHD1 G1 NC1 HD1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u                $ dummy
XRHD1 HD1 G1 VSS rppd w=0.5u l=0.5u
XMD1A D1 DEL1 DM1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1B DM1 DEL1D VG VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1A D1 NC1 K1A VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ parked only in reset
XMK1B K1A NC1D K1B VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMK1C K1B ND1 VBG VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMQ1 G1 PRE D1R VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ preset from the replica gate

* WIRE LOADS
* Every node between series devices carries its wire, so none floats.
XW1 VG VSS cparasitic C=10f
XW2 IREF VSS cparasitic C=20f                                                                     $ line to three cells
XW3 D1 VSS cparasitic C=10f                                                                       $ M3 to M1 route
XW4 D2 VSS cparasitic C=5f
XW5 D3 VSS cparasitic C=5f
XW6 DM2 VSS cparasitic C=2f
XW7 DM1 VSS cparasitic C=2f
XW8 K2A VSS cparasitic C=2f
XW9 K2B VSS cparasitic C=2f
XW10 K3A VSS cparasitic C=2f
XW11 K3B VSS cparasitic C=2f
XW12 K3C VSS cparasitic C=2f
XW13 K1A VSS cparasitic C=2f
XW14 K1B VSS cparasitic C=2f
XW15 SR1 VSS cparasitic C=2f
XW16 X1 VSS cparasitic C=2f
XW17 X2 VSS cparasitic C=2f
XW18 X3 VSS cparasitic C=2f
XW19 HD1 VSS cparasitic C=1f
XW20 HD2 VSS cparasitic C=1f
XW21 HD3 VSS cparasitic C=1f
XW22 H1 VSS cparasitic C=1f
XW23 H2 VSS cparasitic C=1f
XW24 H3 VSS cparasitic C=1f
XW25 PC1 VSS cparasitic C=1f
.ends isrc

.subckt isrc_inv A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ drives a few switch gates and an RC
XP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends isrc_inv
