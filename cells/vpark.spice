.subckt vpark INP INN OUT IBIAS VDD VSS

* TAIL
XMT TAIL IBIAS VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ 1 uA, mirrors the isrc bias diode

* INPUT PAIR
* PMOS pair, so that the tail keeps 0.8 V at 3.0 V with the inputs at 1.2 V.
XMA NA INP TAIL VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u                   $ weak inversion, gm about 15 uS
XMB OUT INN TAIL VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 $ as XMA, matched pair

* LOAD MIRROR
XMLA NA NA VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ short, keeps the mirror pole far above the crossover
XMLB OUT NA VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ as XMLA

* OUTPUT
* The parked copy cell steps 0.5 uA into OUT in every down sub-period. The
* capacitor is the dominant pole and holds the step to a few mV.
XCL OUT VSS cap_cmim w=36.5u l=36.5u                                                              $ 2 pF

* WIRE LOADS
XW1 TAIL VSS cparasitic C=2f
XW2 NA VSS cparasitic C=2f
.ends vpark
