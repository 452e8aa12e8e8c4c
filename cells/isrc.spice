.subckt isrc D1 D2 D3 VCP VCN SW1 DU1 SW2 DU2 SW3 DU3 PRE NPR PRESETP PRESETN VDD VSS

* COPY CELL M2, SOURCES INTO VG
XR2 VDD S2 VSS rppd w=0.5u l=23.69u b=15                                                          $ 195 kohm, 0.1 V of degeneration, drawn as 16 segments
XM2 X2 G2 S2 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        $ moderate inversion, VSG 0.8 V
XC2 G2 VDD cap_cmim w=57.74u l=57.74u                                                             $ 5 pF hold, top plate on G2
XMC2 D2 VCP X2 VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ cascode, holds X2 near VDD - 0.4 V
XMH2 G2 SW2 D2 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u                    $ hold switch, small for little charge
XMHD2 G2 DU2 HD2 VDD sg13_hv_pmos w=0.4u l=0.4u as=0.14p ad=0.14p ps=1.48u pd=1.48u                $ dummy, sized by simulation to cancel the switch
XRHD2 HD2 G2 VSS rppd w=0.5u l=0.5u                                                               $ one square closes the dummy's channel
XMQ2 G2 NPR PRESETP VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ preset

* COPY CELL M3, HANDS I_REF TO M1
XR3 VDD S3 VSS rppd w=0.5u l=23.69u b=15                                                          $ as R2, the same 0.1 V of degeneration
XM3 X3 G3 S3 VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        $ as M2, so that their hold steps cancel
XC3 G3 VDD cap_cmim w=57.74u l=57.74u                                                             $ 5 pF hold as C2, top plate on G3
XMC3 D3 VCP X3 VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ as MC2, on the same VCP
XMH3 G3 SW3 D3 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u                   $ as MH2, so that its charge matches
XMHD3 G3 DU3 HD3 VDD sg13_hv_pmos w=0.4u l=0.4u as=0.14p ad=0.14p ps=1.48u pd=1.48u               $ as MHD2
XRHD3 HD3 G3 VSS rppd w=0.5u l=0.5u                                                               $ one square closes the dummy's channel
XMQ3 G3 NPR PRESETP VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ preset, as MQ2

* COPY CELL M1, SINKS FROM VG
XR1 S1 VSS VSS rppd w=0.5u l=23.69u b=15                                                          $ 195 kohm, 0.1 V of degeneration as on the PMOS cells
XM1 X1 G1 S1 VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        $ VGS 0.65 V
XC1 G1 VSS cap_cmim w=57.74u l=57.74u                                                             $ 5 pF hold, top plate on G1
XMC1 D1 VCN X1 VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ long cascode: D1 calibrates 0.45 V below its delivery potential
XMH1 G1 SW1 D1 VSS sg13_hv_nmos w=0.8u l=0.45u as=0.27p ad=0.27p ps=2.28u pd=2.28u                $ wider than its dummy at the minimum width
XMHD1 G1 DU1 HD1 VSS sg13_hv_nmos w=0.38u l=0.45u as=0.13p ad=0.13p ps=1.44u pd=1.44u             $ dummy at the minimum width, sized by simulation at tt
XRHD1 HD1 G1 VSS rppd w=0.5u l=0.5u                                                               $ one square closes the dummy's channel
XMQ1 G1 PRE PRESETN VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ preset to PRESETN, the size of MQ2
.ends isrc
