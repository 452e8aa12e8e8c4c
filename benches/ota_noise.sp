Integrator OTA input noise with the summing-node loads
.include cells/integrator_ota.spice
.include cells/vi_converter.spice

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* The reference source resistance and the selector switches are noiseless here, because their noise
* belongs to the reference and kT/C terms of the resolution budget and not to the OTA.
vbg bg 0 dc 1.2 ac 1
rbg bg inp 2k noisy=0
xcbg inp 0 cparasitic c=0.5p

* BIAS
* IBIAS comes from the converter's own mirror at the mid trim code, so its noise reaches
* the OTA as in the macro. The excitation runs into the string at rth_ratio 0.55, and
* the other outputs into diode loads like the blocks they feed.
xvi inp vdd 0 0 0 0 exc iref ibias ibcmp ibisrc vdd 0 vi_converter
rref exc mid 4k noisy=0
rth mid 0 2.2k noisy=0
xlref iref iref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp ibcmp ibcmp vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlsrc ibisrc ibisrc vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbias ibias 0 cparasitic c=100f

* SUMMING NODE
xcs vg bs cap_cmim w=81.6u l=81.6u
rsws bs 0 1k noisy=0
xco1 vg bo1 cap_cmim w=23.05u l=23.05u
rswo1 bo1 0 1k noisy=0
xco2 vg bo2 cap_cmim w=23.05u l=23.05u
rswo2 bo2 0 1k noisy=0
xcdrain vg 0 cparasitic c=50f

* INTEGRATOR
xota inp vg vint ibias vdd 0 integrator_ota
xcint vg vint cap_cmim w=81.6u l=81.6u
xcmp vint 0 cparasitic c=30f

* DC PATH
* A capacitor-only integrator has no DC operating point. The inductor closes the loop at DC, so VINT
* settles at VBG, and is an open circuit (over 60 Tohm) from 10 Hz up.
lfb vint vg 1e12

.control
op
noise v(vint) vbg dec 10 10 1e4 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum

* contributions at 10 kHz, input-referred
let pair_nv = 1e9*onoise_n.xota.xmp2.nsg13_hv_pmos[30]/gain[30]
let fold_nv = 1e9*onoise_n.xota.xmn2.nsg13_hv_nmos[30]/gain[30]
let degen_nv = 1e9*onoise_n.xota.xrd2.nr1[30]/gain[30]
let mirror_nv = 1e9*onoise_n.xota.xmp4.nsg13_hv_pmos[30]/gain[30]
print pair_nv fold_nv degen_nv mirror_nv

let en_10_nv = 1e9*inoise_spectrum[0]
let en_10k_nv = 1e9*inoise_spectrum[30]
print en_10k_nv en_10_nv
.endc

.end
